// Notoru loop logic: register block on FREF and loop core on CKR.
module notoru_ctrl #(
    parameter int TAPS = 48
) (
    input  logic               rst_n,
    input  logic               fref,
    input  logic               write,
    input  logic [4:0]         address,
    input  logic [15:0]        write_data,
    output logic [15:0]        read_data,

    input  logic               ckr,
    input  logic               q2,
    input  logic               mon,
    input  logic [2:0]         s,
    input  logic [TAPS-1:0]    t,

    output logic               dco_en,
    output logic [5:0]         coarse_code,
    output logic [6:0]         medium_code,
    output logic [6:0]         fine_code,
    output logic               locked,
    output logic signed [11:0] phase_error
);

    // SETTINGS ON FREF
    logic        run;
    logic        preset_start;
    logic        monitor_enable;
    logic        sleep;
    logic [14:0] fcw;
    logic [5:0]  preset_coarse;
    logic [6:0]  preset_medium;
    logic [6:0]  preset_fine;
    logic [14:0] preset_integrator;
    logic [10:0] preset_tv;
    logic [15:0] preset_fine_gain;
    logic [11:0] preset_phase;
    logic [15:0] coarse_gain;
    logic [15:0] medium_gain;
    logic [15:0] monitor_window;
    logic [11:0] monitor_bound;

    logic [9:0]  status_fref;
    logic [15:0] fine_gain_fref;
    logic [10:0] tv_fref;
    logic [12:0] words_fref;
    logic [15:0] monitor_count_fref;

    notoru_regs regs (
        .fref             (fref),
        .rst_n            (rst_n),
        .write            (write),
        .address          (address),
        .write_data       (write_data),
        .read_data        (read_data),
        .run              (run),
        .preset_start     (preset_start),
        .monitor_enable   (monitor_enable),
        .sleep            (sleep),
        .fcw              (fcw),
        .preset_coarse    (preset_coarse),
        .preset_medium    (preset_medium),
        .preset_fine      (preset_fine),
        .preset_integrator(preset_integrator),
        .preset_tv        (preset_tv),
        .preset_fine_gain (preset_fine_gain),
        .preset_phase     (preset_phase),
        .coarse_gain      (coarse_gain),
        .medium_gain      (medium_gain),
        .monitor_window   (monitor_window),
        .monitor_bound    (monitor_bound),
        .status           (status_fref),
        .fine_gain        (fine_gain_fref),
        .tv               (tv_fref),
        .words            (words_fref),
        .monitor_count    (monitor_count_fref)
    );

    // SETTINGS INTO CKR
    // Settings change only while run is low, so each bit is synchronised on its own.
    localparam int SETTING_BITS = 3 + 15 + 6 + 7 + 7 + 15 + 11 + 16 + 12 + 16 + 16 + 16 + 12;

    logic [SETTING_BITS-1:0] settings_fref;
    logic [SETTING_BITS-1:0] settings_ckr;

    assign settings_fref = {preset_start, monitor_enable, sleep, fcw, preset_coarse, preset_medium,
                            preset_fine, preset_integrator, preset_tv, preset_fine_gain, preset_phase,
                            coarse_gain, medium_gain, monitor_window, monitor_bound};

    notoru_sync #(.WIDTH(SETTING_BITS)) settings_sync (
        .clk  (ckr),
        .rst_n(rst_n),
        .d    (settings_fref),
        .q    (settings_ckr)
    );

    // LOOP CORE
    logic        loop_rst_n;
    logic        loss_of_lock;
    logic        cal_done;
    logic        cal_fail;
    logic        monitor_done;
    logic        monitor_fail;
    logic        monitor_phase;
    logic [1:0]  gear;
    logic [15:0] fine_gain;
    logic [10:0] tv;
    logic [15:0] monitor_count;

    // Holding run low resets the core asynchronously. Its release reaches the core
    // through the synchroniser inside notoru_loop.
    assign loop_rst_n = rst_n & run;

    notoru_loop #(.TAPS(TAPS)) loop (
        .ckr              (ckr),
        .rst_n            (loop_rst_n),
        .q2               (q2),
        .mon              (mon),
        .s                (s),
        .t                (t),
        .fcw              (settings_ckr[SETTING_BITS-4 -: 15]),
        .preset_start     (settings_ckr[SETTING_BITS-1]),
        .monitor_enable   (settings_ckr[SETTING_BITS-2]),
        .sleep            (settings_ckr[SETTING_BITS-3]),
        .preset_coarse    (settings_ckr[SETTING_BITS-19 -: 6]),
        .preset_medium    (settings_ckr[SETTING_BITS-25 -: 7]),
        .preset_fine      (settings_ckr[SETTING_BITS-32 -: 7]),
        .preset_integrator(settings_ckr[SETTING_BITS-39 -: 15]),
        .preset_tv        (settings_ckr[SETTING_BITS-54 -: 11]),
        .preset_fine_gain (settings_ckr[SETTING_BITS-65 -: 16]),
        .preset_phase     (settings_ckr[SETTING_BITS-81 -: 12]),
        .coarse_gain      (settings_ckr[SETTING_BITS-93 -: 16]),
        .medium_gain      (settings_ckr[SETTING_BITS-109 -: 16]),
        .monitor_window   (settings_ckr[SETTING_BITS-125 -: 16]),
        .monitor_bound    (settings_ckr[11:0]),
        .dco_en           (dco_en),
        .coarse_code           (coarse_code),
        .medium_code           (medium_code),
        .fine_code             (fine_code),
        .locked           (locked),
        .loss_of_lock     (loss_of_lock),
        .cal_done         (cal_done),
        .cal_fail         (cal_fail),
        .monitor_done     (monitor_done),
        .monitor_fail     (monitor_fail),
        .monitor_phase    (monitor_phase),
        .gear             (gear),
        .phase_error      (phase_error),
        .fine_gain        (fine_gain),
        .tv               (tv),
        .monitor_count    (monitor_count)
    );

    // STATUS INTO FREF
    assign status_fref[9] = 1'b0;

    notoru_sync #(.WIDTH(9 + 16 + 11 + 13 + 16)) status_sync (
        .clk  (fref),
        .rst_n(rst_n),
        .d    ({gear, monitor_phase, monitor_fail, monitor_done, cal_fail, cal_done, loss_of_lock, locked,
                fine_gain, tv, coarse_code, medium_code, monitor_count}),
        .q    ({status_fref[8:0], fine_gain_fref, tv_fref, words_fref, monitor_count_fref})
    );

endmodule
