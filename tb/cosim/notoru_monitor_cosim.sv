// Frequency monitor alone for d_cosim, with its settings fixed at build time.
`timescale 1ps/1ps

module notoru_monitor_cosim #(
    parameter int FCW_CODE    = 2048,  // UQ8.7
    parameter int WINDOW      = 32,
    parameter int START_CYCLE = 2      // at most 6
) (
    input  logic [2:0]  i,  // {rst_n, ckr, mon}
    output logic [17:0] o   // {done, fail, count[15:0]}
);

    logic        rst_n;
    logic        ckr;
    logic        mon;
    logic        start;
    logic [2:0]  cycles;
    logic        done;
    logic        fail;
    logic [15:0] count;

    /* verilator lint_off UNUSEDSIGNAL */
    logic        phase_flag;
    /* verilator lint_on UNUSEDSIGNAL */

    assign rst_n = i[2];
    assign ckr   = i[1];
    assign mon   = i[0];

    // START PULSE
    // The window opens a few CKR cycles after reset release, so the Gray
    // synchroniser holds a count of the running MON before the first sample.
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            start  <= 1'b0;
        end else begin
            if (cycles != 3'd7) cycles <= cycles + 3'd1;
            start <= (cycles == 3'(START_CYCLE));
        end
    end

    notoru_monitor monitor (
        .ckr          (ckr),
        .rst_n        (rst_n),
        .mon          (mon),
        .start        (start),
        .window       (16'(WINDOW)),
        .fcw          (15'(FCW_CODE)),
        .phase_error  (16'sd0),
        .phase_bound  (12'hfff),
        .bank_start   (1'b0),
        .ckv_fast     (1'b0),
        .done         (done),
        .fail         (fail),
        .phase_flag   (phase_flag),
        .count        (count),
        .bank_busy    (),
        .bank_done    (),
        .bank_fail    (),
        .bank_failures(),
        .bank_untested(),
        .bank_coarse  (),
        .bank_medium  (),
        .bank_fine    ()
    );

    assign o = {done, fail, count};

endmodule
