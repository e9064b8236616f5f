`timescale 1ps/1fs
// Flash TDC model: FREF samples CKV delayed by tap 0 and each further tap, odd taps inverted.
module notoru_tdc_model #(
    parameter int  TAPS        = 48,
    parameter real TAP_PS      = 8.0,
    parameter real CLK_TO_Q_PS = 15.0,
    parameter real APERTURE_PS = 0.0,     // a tap this close to a CKV edge resolves at random
    parameter int  SEED        = 1
) (
    input  logic            ckv,
    input  logic            fref,
    output logic [TAPS-1:0] t
);

    import notoru_table_pkg::*;

    localparam int  HISTORY      = 32;
    localparam real TAP_LIMIT_PS = 200.0;  // tap0_ps beyond this is a garbled table

    real  tap_ps        = TAP_PS;
    real  tap0_ps       = 0.0;        // CKV to tap 0
    real  aperture_ps   = APERTURE_PS;
    int   seed          = SEED;
    int   bubble_errors = 0;          // codes with more than one wrong tap
    real  edge_time [HISTORY];
    logic edge_level [HISTORY];
    int   newest = 0;

    initial begin
        t = '0;
        for (int i = 0; i < HISTORY; i++) begin
            edge_time[i]  = -1.0e12;
            edge_level[i] = 1'b0;
        end
    end

    always @(ckv) begin
        newest             = (newest + 1) % HISTORY;
        edge_time[newest]  = $realtime;
        edge_level[newest] = ckv;
    end

    function automatic logic level_at(input real when);
        int index;
        level_at = 1'b0;
        for (int back = HISTORY - 1; back >= 0; back--) begin
            index = (newest - back + HISTORY) % HISTORY;
            if (edge_time[index] <= when) level_at = edge_level[index];
            if (edge_time[index] > when - aperture_ps && edge_time[index] < when + aperture_ps) begin
                seed     = seed * 1103515245 + 12345;
                level_at = seed[16];
            end
        end
    endfunction

    // THERMOMETER CHECK
    // Runs of one or two taps inside the chain are bubbles, since a CKV half period
    // spans several taps. One wrong tap is allowed, as the decoder's majority removes it.
    function automatic int bubbles(input logic [TAPS-1:0] code);
        logic [TAPS-1:0] level;
        int              run;
        int              wrong;
        for (int i = 0; i < TAPS; i++) level[i] = code[i] ^ i[0];
        wrong = 0;
        run   = 1;
        for (int i = 1; i < TAPS; i++) begin
            if (level[i] == level[i-1]) begin
                run = run + 1;
            end else begin
                if (run <= 2 && i - run > 0) wrong = wrong + run;
                run = 1;
            end
        end
        return wrong;
    endfunction

    task automatic load_table(input string path);
        string owner = "TDC model";

        tap_ps = table_real(owner, path, "tap_ps");
        if (tap_ps <= 0.0) $fatal(1, "TDC model: %s: garbled tap_ps", path);
        tap0_ps = table_real(owner, path, "tap0_ps");
        if (tap0_ps < -TAP_LIMIT_PS || tap0_ps > TAP_LIMIT_PS) $fatal(1, "TDC model: %s: garbled tap0_ps", path);
        if ($rtoi(table_real(owner, path, "taps")) != TAPS) $fatal(1, "TDC model: %s: garbled taps", path);
    endtask

    logic [TAPS-1:0] sample;
    real             sample_time;
    real             late_ps;

    // A negative tap0_ps means the latches close after the FREF rise and see CKV
    // edges that come after it, so the code is taken once that instant has passed.
    always @(posedge fref) begin
        sample_time = $realtime;
        late_ps     = (tap0_ps < 0.0) ? -tap0_ps : 0.0;
        #(late_ps);
        for (int i = 0; i < TAPS; i++) sample[i] = level_at(sample_time - tap0_ps - tap_ps * i) ^ i[0];
        if (bubbles(sample) > 1) begin
            bubble_errors = bubble_errors + 1;
            $display("TDC model: code %h is not a thermometer at %0t", sample, $time);
        end
        #((CLK_TO_Q_PS > late_ps) ? CLK_TO_Q_PS - late_ps : 0.0);
        t = sample;
    end

endmodule
