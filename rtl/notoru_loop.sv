// Loop core on CKR: phase detector, filter, calibration, sequencer, lock detector and monitor.
module notoru_loop #(
    parameter int TAPS = 48
) (
    input  logic               ckr,
    input  logic               rst_n,              // asynchronous, held low while the loop is held
    input  logic               q2,
    input  logic               mon,
    input  logic [2:0]         s,
    input  logic [TAPS-1:0]    t,

    // SETTINGS
    input  logic [14:0]        fcw,                // UQ8.7
    input  logic               preset_start,
    input  logic               monitor_enable,
    input  logic               sleep,
    input  logic               bank_test,
    input  logic               recentre_enable,
    input  logic               dither_enable,
    input  logic [5:0]         preset_coarse,
    input  logic [6:0]         preset_medium,
    input  logic [6:0]         preset_fine,
    input  logic [14:0]        preset_integrator,  // fine LSBs, UQ7.8
    input  logic [10:0]        preset_tv,          // taps, UQ7.4
    input  logic [15:0]        preset_reciprocal,  // 2^22 / preset T_V
    input  logic [15:0]        preset_fine_gain,   // F_ref / K_F, UQ12.4
    input  logic [11:0]        preset_phase,       // UI, SQ4.7
    input  logic [15:0]        coarse_gain,        // design F_ref / K_C at FCW 20, UQ12.4
    input  logic [15:0]        medium_gain,        // design F_ref / K_M at FCW 20, UQ12.4
    input  logic [15:0]        monitor_window,
    input  logic [11:0]        monitor_bound,      // UI, UQ4.7

    // DCO
    output logic               dco_en,
    output logic [5:0]         coarse_code,
    output logic [6:0]         medium_code,
    output logic [6:0]         fine_code,

    // STATUS
    output logic               locked,
    output logic               lock_lost,          // one cycle, lock just lost
    output logic               cal_done,
    output logic               cal_fail,
    output logic               monitor_done,
    output logic               monitor_fail,
    output logic               monitor_phase,
    output logic [1:0]         gear,
    output logic signed [11:0] phase_error,        // UI, SQ4.7, saturated
    output logic [15:0]        fine_gain,
    output logic [10:0]        tv,
    output logic [15:0]        monitor_count,
    output logic               bank_busy,
    output logic               bank_done,
    output logic               bank_fail,
    output logic [12:0]        bank_failures,      // medium 6:0 in 12:6, coarse 5:0 in 5:0
    output logic [12:0]        bank_untested
);

    logic rst_core_n;

    notoru_reset_sync reset_sync (
        .clk       (ckr),
        .rst_n     (rst_n),
        .rst_sync_n(rst_core_n)
    );

    // PHASE DETECTOR
    logic               running;
    logic [14:0]        fcw_active;
    logic               advance;
    logic               align;
    logic [14:0]        align_target;
    logic               unwrap;
    logic               stage_valid;
    logic [7:0]         stage_rv;
    logic signed [14:0] middle_phase;
    logic signed [15:0] unwrapped_next;
    logic signed [15:0] unwrapped;
    logic               period_valid;
    logic               period_full;
    logic [6:0]         period_sample;

    notoru_phase_detector #(.TAPS(TAPS)) phase_detector (
        .ckr           (ckr),
        .rst_n         (rst_core_n),
        .q2            (q2),
        .s             (s),
        .t             (t),
        .running       (running),
        .preset_start  (preset_start),
        .fcw           (fcw_active),
        .tv            (tv),
        .preset_reciprocal(preset_reciprocal),
        .advance       (advance),
        .align         (align),
        .align_target  (align_target),
        .unwrap        (unwrap),
        .stage_valid   (stage_valid),
        .stage_rv      (stage_rv),
        .middle_phase  (middle_phase),
        .unwrapped_next(unwrapped_next),
        .unwrapped     (unwrapped),
        .period_valid  (period_valid),
        .period_full   (period_full),
        .period_sample (period_sample)
    );

    // SEQUENCER
    logic [15:0]        gain_coarse;
    logic [15:0]        gain_medium;
    logic signed [15:0] small_phase;
    logic               large_start;
    logic               window_clear;
    logic               window_add;
    logic               large_decide;
    logic               large_apply;
    logic [30:0]        large_product;
    logic               middle_track;
    logic               handover;
    logic               small_track;
    logic               reacquire;
    logic               cal_preset;
    logic               cal_restart;
    logic               cal_rail;
    logic               cal_clear;
    logic               cal_accumulate;
    logic               cal_sample_tv;
    logic               cal_first_done;
    logic               cal_finish;
    logic               monitor_start;
    logic               bank_start;
    logic [10:0]        window_total;
    logic               window_short;
    logic [14:0]        large_magnitude;
    logic               large_end;
    logic               large_rail;
    logic               ckv_fast;
    logic [15:0]        average_total;
    logic [6:0]         first_medium;
    logic [14:0]        tv_sum;
    logic [8:0]         tv_samples;
    logic               loss;
    logic               retry;
    logic               out_of_range;

    logic               phase_sample;
    logic               small_gear;

    notoru_sequencer sequencer (
        .ckr           (ckr),
        .rst_n         (rst_core_n),
        .fcw           (fcw),
        .preset_start  (preset_start),
        .monitor_enable(monitor_enable),
        .bank_test     (bank_test),
        .preset_tv     (preset_tv),
        .preset_phase  (preset_phase),
        .coarse_gain   (coarse_gain),
        .medium_gain   (medium_gain),
        .stage_valid   (stage_valid),
        .middle_phase  (middle_phase),
        .unwrapped_next(unwrapped_next),
        .period_valid  (period_valid),
        .period_sample (period_sample),
        .window_total  (window_total),
        .window_short  (window_short),
        .large_magnitude(large_magnitude),
        .large_end     (large_end),
        .large_rail    (large_rail),
        .average_total (average_total),
        .tv_sum        (tv_sum),
        .tv_samples    (tv_samples),
        .locked        (locked),
        .loss          (loss),
        .retry         (retry),
        .cal_fail      (cal_fail),
        .out_of_range  (out_of_range),
        .bank_busy     (bank_busy),
        .running       (running),
        .gear          (gear),
        .fcw_active    (fcw_active),
        .tv            (tv),
        .gain_coarse   (gain_coarse),
        .gain_medium   (gain_medium),
        .small_phase   (small_phase),
        .phase_sample  (phase_sample),
        .small_gear    (small_gear),
        .advance       (advance),
        .align         (align),
        .align_target  (align_target),
        .unwrap        (unwrap),
        .large_start   (large_start),
        .window_clear  (window_clear),
        .window_add    (window_add),
        .large_decide  (large_decide),
        .large_apply   (large_apply),
        .large_product (large_product),
        .middle_track  (middle_track),
        .handover      (handover),
        .small_track   (small_track),
        .reacquire     (reacquire),
        .cal_preset    (cal_preset),
        .cal_restart   (cal_restart),
        .cal_rail      (cal_rail),
        .cal_clear     (cal_clear),
        .cal_accumulate(cal_accumulate),
        .cal_sample_tv (cal_sample_tv),
        .cal_first_done(cal_first_done),
        .cal_finish    (cal_finish),
        .monitor_start (monitor_start),
        .bank_start    (bank_start)
    );

    // PHASE PIPELINE
    // The phase and the gear commands that use it pass one register ahead of the
    // Middle and Small products and the lock detector, so the TDC normaliser never
    // shares a CKR cycle with them. The loop latency is three CKR cycles from the
    // FREF sample to the DCO word. One register holds the phase of the gear, since
    // each reader takes the Middle phase only after a Middle cycle and the Small
    // phase only after a Small one.
    logic signed [15:0] phase_held;            // read after a Middle or Small cycle, written on every edge
    logic               middle_track_held;
    logic               small_track_held;

    logic               phase_sample_held;
    logic signed [11:0] phase_error_kept;      // UI, SQ4.7, saturated

    always_ff @(posedge ckr) begin
        phase_held <= small_gear ? small_phase : 16'(middle_phase);
    end

    always_ff @(posedge ckr or negedge rst_core_n) begin
        if (!rst_core_n) begin
            middle_track_held <= 1'b0;
            small_track_held  <= 1'b0;
            phase_sample_held <= 1'b0;
            phase_error_kept  <= '0;
        end else begin
            phase_sample_held <= phase_sample;
            phase_error_kept  <= phase_error;
            // A re-acquisition cancels the command in flight, so the words that it
            // sets are not overwritten one cycle later.
            middle_track_held <= middle_track && !reacquire;
            small_track_held  <= small_track && !reacquire;
        end
    end

    // DEBUG PHASE OUTPUT
    // The port shows a sample's phase from the CKR rise after it, as the loop benches
    // expect. It is saturated after the pipeline register, so nothing is added to the
    // loop path.
    always_comb begin
        if (!phase_sample_held)           phase_error = phase_error_kept;
        else if (phase_held > 16'sd2047)  phase_error = 12'sd2047;
        else if (phase_held < -16'sd2048) phase_error = -12'sd2048;
        else                              phase_error = phase_held[11:0];
    end

    // FILTER
    logic [5:0] coarse_word;
    logic [6:0] medium_word;
    logic [6:0] fine_word;
    logic [5:0] bank_coarse;
    logic [6:0] bank_medium;
    logic [6:0] bank_fine;

    notoru_filter filter (
        .ckr              (ckr),
        .rst_n            (rst_n),
        .rst_sync_n       (rst_core_n),
        .hold             (!running),
        .preset_start     (preset_start),
        .preset_coarse    (preset_coarse),
        .preset_medium    (preset_medium),
        .preset_fine      (preset_fine),
        .preset_integrator(preset_integrator),
        .fcw              (fcw),
        .gain_medium      (gain_medium),
        .fine_gain        (fine_gain),
        .stage_rv         (stage_rv),
        .middle_phase     (phase_held[14:0]),
        .small_phase      (phase_held),
        .advance          (advance),
        .large_start      (large_start),
        .window_clear     (window_clear),
        .window_add       (window_add),
        .large_decide     (large_decide),
        .large_apply      (large_apply),
        .large_product    (large_product),
        .middle_track     (middle_track_held),
        .handover         (handover),
        .handover_medium  (first_medium),
        .small_track      (small_track_held),
        .reacquire        (reacquire),
        .locked           (locked),
        .recentre_enable  (recentre_enable),
        .dither_enable    (dither_enable),
        .override         (bank_busy),
        .override_coarse  (bank_coarse),
        .override_medium  (bank_medium),
        .override_fine    (bank_fine),
        .coarse_code      (coarse_word),
        .medium_code      (medium_word),
        .fine_code        (fine_word),
        .window_total     (window_total),
        .window_short     (window_short),
        .large_magnitude  (large_magnitude),
        .large_end        (large_end),
        .large_rail       (large_rail),
        .ckv_fast         (ckv_fast)
    );

    // CALIBRATION
    notoru_calibration calibration (
        .ckr             (ckr),
        .rst_n           (rst_core_n),
        .medium_code     (medium_word),
        .period_full     (period_full),
        .period_sample   (period_sample),
        .gain_medium     (gain_medium),
        .preset          (cal_preset),
        .preset_fine_gain(preset_fine_gain),
        .restart         (cal_restart),
        .rail            (cal_rail),
        .clear           (cal_clear),
        .accumulate      (cal_accumulate),
        .sample_tv       (cal_sample_tv),
        .first_done      (cal_first_done),
        .finish          (cal_finish),
        .medium_bad      (bank_done ? bank_failures[12:6] : 7'd0),
        .average_total   (average_total),
        .first_medium    (first_medium),
        .tv_sum          (tv_sum),
        .tv_samples      (tv_samples),
        .fine_gain       (fine_gain),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .out_of_range    (out_of_range)
    );

    // LOCK
    notoru_lock_detector lock_detector (
        .ckr         (ckr),
        .rst_n       (rst_core_n),
        .check       (small_track_held),
        .phase       (phase_held),
        .fine_code   (fine_word),
        .cal_fail    (cal_fail),
        .locked      (locked),
        .loss        (loss),
        .retry       (retry)
    );

    assign lock_lost = loss;

    // DCO ENABLE AND WORDS
    // While rst_n is low the DCO runs with every bank on. The enable and the words are
    // forced there as well as reset, so they hold before any CKR edge exists, even
    // when rst_n never had a falling edge.
    logic dco_enable_held;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) dco_enable_held <= 1'b1;
        else        dco_enable_held <= !sleep || !running;
    end

    assign dco_en      = !rst_n || dco_enable_held;
    assign coarse_code = rst_n ? coarse_word : '1;
    assign medium_code = rst_n ? medium_word : '1;
    assign fine_code   = rst_n ? fine_word : '1;

    // MONITOR
    notoru_monitor monitor (
        .ckr          (ckr),
        .rst_n        (rst_core_n),
        .mon          (mon),
        .start        (monitor_start),
        .window       (monitor_window),
        .fcw          (fcw),
        .phase_error  (unwrapped),
        .phase_bound  (monitor_bound),
        .bank_start   (bank_start),
        .ckv_fast     (ckv_fast),
        .done         (monitor_done),
        .fail         (monitor_fail),
        .phase_flag   (monitor_phase),
        .count        (monitor_count),
        .bank_busy    (bank_busy),
        .bank_done    (bank_done),
        .bank_fail    (bank_fail),
        .bank_failures(bank_failures),
        .bank_untested(bank_untested),
        .bank_coarse  (bank_coarse),
        .bank_medium  (bank_medium),
        .bank_fine    (bank_fine)
    );

endmodule
