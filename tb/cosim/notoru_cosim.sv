//   Input {i_high, i_low}             Output {o_high, o_low}
//   bit     signal                    bit     signal
//   55      rst_n                     41:34   rv[7:0], the logic's sampled count
//   54      fref (unused)             33:22   phase_error[11:0], UI, SQ4.7
//   53      ckr                       21      locked
//   52      q2                        20      dco_en
//   51      mon                       19:14   coarse[5:0]
//   50:48   s[2:0]                    13:7    medium[6:0]
//   47:0    t[47:0]                   6:0     fine[6:0]
//
// The d_cosim shim shifts a 32-bit int to reach a port bit, so no port may be
// wider than 32 bits. The inputs are split into i_high and i_low and the outputs
// into o_high and o_low, which vlnggen lists in that order. The deck lists the 56
// inputs as [rst_n fref ckr q2 mon s2 s1 s0 t47 ... t0] and the 42 outputs as
// [rv7 ... rv0 phase11 ... fine0], most significant bit first, as if each were
// one vector. The count of the edge caught at CKR rise k shows on rv after rise
// k + 1, the phase error that follows from it after rise k + 2 and the words after
// rise k + 3.
`timescale 1ps/1ps

module notoru_cosim (
    input  logic [23:0] i_high,
    input  logic [31:0] i_low,
    output logic [20:0] o_high,
    output logic [20:0] o_low
);

    `include "notoru_preset.svh"

    localparam logic [14:0] FCW_CODE         = 15'($rtoi(FCW * 128.0 + 0.5));
    localparam logic [14:0] INTEGRATOR_CODE  = 15'($rtoi(PRESET_INTEGRATOR * 256.0 + 0.5));
    localparam logic [10:0] TV_CODE          = 11'($rtoi(PRESET_TV * 16.0 + 0.5));
    localparam logic [15:0] RECIPROCAL_CODE  = 16'((1 << 22) / ((TV_CODE < 65) ? 65 : int'(TV_CODE)));
    localparam logic [15:0] FINE_GAIN_CODE   = 16'($rtoi(PRESET_FINE_GAIN * 16.0 + 0.5));
    localparam int          PHASE_CODE_INT   = (PRESET_PHASE < 0.0) ? -$rtoi(-PRESET_PHASE * 128.0 + 0.5)
                                                                    :  $rtoi(PRESET_PHASE * 128.0 + 0.5);
    localparam logic [11:0] PHASE_CODE       = 12'(PHASE_CODE_INT);

    logic [55:0] i;
    logic [41:0] o;
    logic        rst_n;
    logic        ckr;
    logic        q2;
    logic        mon;
    logic [2:0]  s;
    logic [47:0] t;

    assign i      = {i_high, i_low};
    assign o_high = o[41:21];
    assign o_low  = o[20:0];

    assign rst_n = i[55];
    assign ckr   = i[53];
    assign q2    = i[52];
    assign mon   = i[51];
    assign s     = i[50:48];
    assign t     = i[47:0];

    /* verilator lint_off UNUSEDSIGNAL */
    logic        fref_unused;
    logic        lock_lost;
    logic        cal_done;
    logic        cal_fail;
    logic        monitor_done;
    logic        monitor_fail;
    logic        monitor_phase;
    logic [1:0]  gear;
    logic [15:0] fine_gain;
    logic [10:0] tv;
    logic [15:0] monitor_count;
    logic        bank_busy;
    logic        bank_done;
    logic        bank_fail;
    logic [12:0] bank_failures;
    /* verilator lint_on UNUSEDSIGNAL */

    assign fref_unused = i[54];

    logic               dco_en;
    logic [5:0]         coarse_code;
    logic [6:0]         medium_code;
    logic [6:0]         fine_code;
    logic               locked;
    logic signed [11:0] phase_error;
    logic [7:0]         rv;

    notoru_loop #(.TAPS(48)) loop (
        .ckr              (ckr),
        .rst_n            (rst_n),
        .q2               (q2),
        .mon              (mon),
        .s                (s),
        .t                (t),
        .fcw              (FCW_CODE),
        .preset_start     (1'b1),
        .monitor_enable   (1'b0),
        .sleep            (1'b0),
        .bank_test        (1'b0),
        .recentre_enable  (1'b1),
        .dither_enable    (1'b0),
        .preset_coarse    (6'(PRESET_COARSE)),
        .preset_medium    (7'(PRESET_MEDIUM)),
        .preset_fine      (7'(PRESET_FINE)),
        .preset_integrator(INTEGRATOR_CODE),
        .preset_tv        (TV_CODE),
        .preset_reciprocal(RECIPROCAL_CODE),
        .preset_fine_gain (FINE_GAIN_CODE),
        .preset_phase     (PHASE_CODE),
        .coarse_gain      (16'd31),
        .medium_gain      (16'd1573),
        .monitor_window   (16'd256),
        .monitor_bound    (12'd64),
        .dco_en           (dco_en),
        .coarse_code      (coarse_code),
        .medium_code      (medium_code),
        .fine_code        (fine_code),
        .locked           (locked),
        .lock_lost        (lock_lost),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .monitor_done     (monitor_done),
        .monitor_fail     (monitor_fail),
        .monitor_phase    (monitor_phase),
        .gear             (gear),
        .phase_error      (phase_error),
        .fine_gain        (fine_gain),
        .tv               (tv),
        .monitor_count    (monitor_count),
        .bank_busy        (bank_busy),
        .bank_done        (bank_done),
        .bank_fail        (bank_fail),
        .bank_failures    (bank_failures),
        .bank_untested    ()
    );

    // SAMPLED COUNT
    // R_v is read from inside the core for the loop bench's count check.
    assign rv = loop.stage_rv;

    // RESET VALUES WITHOUT AN EDGE
    // At time 0 no falling edge of rst_n is seen when it starts low, so the
    // DCO controls are forced to their reset values here while rst_n is low.
    assign o = rst_n ? {rv, phase_error, locked, dco_en, coarse_code, medium_code, fine_code}
                     : {8'd0, 12'd0, 1'b0, 1'b1, 6'h3f, 7'h7f, 7'h7f};

endmodule
