`timescale 1ps/1fs
// Flash TDC model: FREF samples CKV delayed by each tap, odd taps inverted.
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

    localparam int HISTORY = 32;

    real  tap_ps      = TAP_PS;
    real  aperture_ps = APERTURE_PS;
    int   seed        = SEED;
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

    logic [TAPS-1:0] sample;
    real             sample_time;

    always @(posedge fref) begin
        sample_time = $realtime;
        for (int i = 0; i < TAPS; i++) sample[i] = level_at(sample_time - tap_ps * i) ^ i[0];
        #(CLK_TO_Q_PS);
        t = sample;
    end

endmodule
