// Notoru loop logic: register block on FREF and loop core on CKR.
module notoru_ctrl #(
    parameter int TAPS = 48
) (
    input  logic               rst_n,
    input  logic               fref,
    input  logic               write,
    input  logic               read,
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
    logic        bank_test;
    logic        fcw_refused;
    logic        loss_of_lock;
    logic        loss_toggle_fref;
    logic [14:0] fcw;
    logic [5:0]  preset_coarse;
    logic [6:0]  preset_medium;
    logic [6:0]  preset_fine;
    logic [14:0] preset_integrator;
    logic [10:0] preset_tv;
    logic        preset_tv_changed;
    logic [15:0] preset_fine_gain;
    logic [11:0] preset_phase;
    logic [15:0] coarse_gain;
    logic [15:0] medium_gain;
    logic [15:0] monitor_window;
    logic [11:0] monitor_bound;
    logic        recentre_enable;
    logic        dither_enable;

    logic [14:0] status_fref;
    logic [15:0] held_fine_gain;
    logic [10:0] held_tv;
    logic [12:0] held_words;
    logic [15:0] held_monitor_count;
    logic [12:0] held_bank_failures;
    logic [12:0] held_bank_untested;

    notoru_regs regs (
        .fref             (fref),
        .rst_n            (rst_n),
        .write            (write),
        .read             (read),
        .address          (address),
        .write_data       (write_data),
        .read_data        (read_data),
        .run              (run),
        .preset_start     (preset_start),
        .monitor_enable   (monitor_enable),
        .sleep            (sleep),
        .bank_test        (bank_test),
        .fcw_refused      (fcw_refused),
        .loss_toggle      (loss_toggle_fref),
        .loss_of_lock     (loss_of_lock),
        .fcw              (fcw),
        .preset_coarse    (preset_coarse),
        .preset_medium    (preset_medium),
        .preset_fine      (preset_fine),
        .preset_integrator(preset_integrator),
        .preset_tv        (preset_tv),
        .preset_tv_changed(preset_tv_changed),
        .preset_fine_gain (preset_fine_gain),
        .preset_phase     (preset_phase),
        .coarse_gain      (coarse_gain),
        .medium_gain      (medium_gain),
        .monitor_window   (monitor_window),
        .monitor_bound    (monitor_bound),
        .recentre_enable  (recentre_enable),
        .dither_enable    (dither_enable),
        .status           (status_fref),
        .fine_gain        (held_fine_gain),
        .tv               (held_tv),
        .words            (held_words),
        .monitor_count    (held_monitor_count),
        .bank_failures    (held_bank_failures),
        .bank_untested    (held_bank_untested)
    );

    // PRESET RECIPROCAL
    // The reciprocal of the preset T_V is worked out on FREF, eight reference cycles
    // after PRESET_TV is written, with the division of notoru_reciprocal. run reaches
    // the loop only once it is ready, so a preset start has it from its first cycle
    // and no setting moves after the start. The quotient stops shifting at the end
    // and is the reciprocal itself. It has no reset, because the division that the
    // reset starts ends before run can reach the loop.
    localparam logic [10:0] TV_LEAST        = 11'd65;
    localparam logic [10:0] REMAINDER_START = 11'd64;     // 2^22 / 2^16

    logic [15:0] preset_reciprocal;     // 2^22 / preset T_V, no reset
    logic [10:0] preset_remainder;      // no reset
    logic        preset_start_division; // preset T_V moved in the last cycle
    logic [2:0]  preset_remaining;      // iterations left after this one
    logic        preset_reciprocal_ready;
    logic        run_ready;

    logic [10:0] preset_divisor;
    logic [10:0] preset_partial [3];
    logic [1:0]  preset_digit;
    logic [12:0] preset_doubled;
    logic [12:0] preset_difference;

    assign preset_divisor = (preset_tv < TV_LEAST) ? TV_LEAST : preset_tv;

    // The borrow of the trial subtraction is the quotient digit.
    always_comb begin
        preset_partial[0] = preset_start_division ? REMAINDER_START : preset_remainder;
        for (int i = 0; i < 2; i++) begin
            preset_doubled      = {1'b0, preset_partial[i], 1'b0};
            preset_difference   = preset_doubled - {2'b0, preset_divisor};
            preset_digit[1 - i] = !preset_difference[12];
            preset_partial[i + 1] = preset_difference[12] ? preset_doubled[10:0] : preset_difference[10:0];
        end
    end

    always_ff @(posedge fref) begin
        preset_remainder <= preset_partial[2];
        if (!preset_reciprocal_ready) preset_reciprocal <= {preset_reciprocal[13:0], preset_digit};
    end

    // Reset starts a division, as the reset value of PRESET_TV is never the one taken.
    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            preset_start_division <= 1'b1;
            preset_remaining      <= '0;
        end else begin
            preset_start_division <= preset_tv_changed;
            if (preset_start_division)        preset_remaining <= 3'd7;
            else if (preset_remaining != '0) preset_remaining <= preset_remaining - 3'd1;
        end
    end

    assign preset_reciprocal_ready = !preset_start_division && preset_remaining == '0;

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) run_ready <= 1'b0;
        else        run_ready <= run && (run_ready || preset_reciprocal_ready);
    end

    // SETTINGS INTO CKR
    // CONTROL and OPTIONS can be written while the loop runs, so their bits are
    // synchronised one by one.
    logic dither_enable_ckr;
    logic recentre_enable_ckr;
    logic bank_test_ckr;
    logic preset_start_ckr;
    logic monitor_enable_ckr;
    logic sleep_ckr;

    notoru_sync #(.WIDTH(6)) settings_sync (
        .clk  (ckr),
        .rst_n(rst_n),
        .d    ({dither_enable, recentre_enable, bank_test, preset_start, monitor_enable, sleep}),
        .q    ({dither_enable_ckr, recentre_enable_ckr, bank_test_ckr, preset_start_ckr, monitor_enable_ckr, sleep_ckr})
    );

    // The words are read on CKR without a synchroniser. The register block drops a
    // write to them while run is set, and the core leaves reset at least one FREF
    // cycle and two CKR edges after run is set, so they are still at every CKR edge
    // the core takes them on.
    logic [14:0] fcw_ckr;
    logic [5:0]  preset_coarse_ckr;
    logic [6:0]  preset_medium_ckr;
    logic [6:0]  preset_fine_ckr;
    logic [14:0] preset_integrator_ckr;
    logic [10:0] preset_tv_ckr;
    logic [15:0] preset_reciprocal_ckr;
    logic [15:0] preset_fine_gain_ckr;
    logic [11:0] preset_phase_ckr;
    logic [15:0] coarse_gain_ckr;
    logic [15:0] medium_gain_ckr;
    logic [15:0] monitor_window_ckr;
    logic [11:0] monitor_bound_ckr;

    assign fcw_ckr               = fcw;
    assign preset_coarse_ckr     = preset_coarse;
    assign preset_medium_ckr     = preset_medium;
    assign preset_fine_ckr       = preset_fine;
    assign preset_integrator_ckr = preset_integrator;
    assign preset_tv_ckr         = preset_tv;
    assign preset_reciprocal_ckr = preset_reciprocal;
    assign preset_fine_gain_ckr  = preset_fine_gain;
    assign preset_phase_ckr      = preset_phase;
    assign coarse_gain_ckr       = coarse_gain;
    assign medium_gain_ckr       = medium_gain;
    assign monitor_window_ckr    = monitor_window;
    assign monitor_bound_ckr     = monitor_bound;

    // LOOP CORE
    logic        loop_rst_n;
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
    logic [12:0] bank_untested;
    logic        loop_dco_en;
    logic        loop_locked;
    logic        watchdog_enable;
    logic        watchdog_restart;
    logic        ckr_stopped;
    logic        lock_timeout;

    // Holding run low, or a watchdog restart, resets the core asynchronously. Its
    // release reaches the core through the synchroniser inside notoru_loop.
    assign loop_rst_n = rst_n & run_ready & !watchdog_restart;

    notoru_loop #(.TAPS(TAPS)) loop (
        .ckr              (ckr),
        .rst_n            (loop_rst_n),
        .q2               (q2),
        .mon              (mon),
        .s                (s),
        .t                (t),
        .fcw              (fcw_ckr),
        .preset_start     (preset_start_ckr),
        .monitor_enable   (monitor_enable_ckr),
        .sleep            (sleep_ckr),
        .bank_test        (bank_test_ckr),
        .recentre_enable  (recentre_enable_ckr),
        .dither_enable    (dither_enable_ckr),
        .preset_coarse    (preset_coarse_ckr),
        .preset_medium    (preset_medium_ckr),
        .preset_fine      (preset_fine_ckr),
        .preset_integrator(preset_integrator_ckr),
        .preset_tv        (preset_tv_ckr),
        .preset_reciprocal(preset_reciprocal_ckr),
        .preset_fine_gain (preset_fine_gain_ckr),
        .preset_phase     (preset_phase_ckr),
        .coarse_gain      (coarse_gain_ckr),
        .medium_gain      (medium_gain_ckr),
        .monitor_window   (monitor_window_ckr),
        .monitor_bound    (monitor_bound_ckr),
        .dco_en           (loop_dco_en),
        .coarse_code           (coarse_code),
        .medium_code           (medium_code),
        .fine_code             (fine_code),
        .locked           (loop_locked),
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
        .bank_untested    (bank_untested)
    );

    assign locked = loop_locked;

    // WATCHDOG AND DCO ENABLE ON FREF
    notoru_watchdog watchdog (
        .fref        (fref),
        .rst_n       (rst_n),
        .ckr         (ckr),
        .run         (run),
        .sleep       (sleep),
        .locked      (status_fref[0]),
        .testing     (status_fref[14]),
        .dco_enable  (watchdog_enable),
        .restart     (watchdog_restart),
        .ckr_stopped (ckr_stopped),
        .lock_timeout(lock_timeout)
    );

    assign dco_en = watchdog_enable & loop_dco_en;

    // LOSS OF LOCK TOGGLE
    // Only the pin reset clears the toggle, so a core reset by run or the watchdog
    // does not read as a loss of lock on FREF.
    logic loss_toggle;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)         loss_toggle <= 1'b0;
        else if (lock_lost) loss_toggle <= !loss_toggle;
    end

    // STATUS INTO FREF
    assign status_fref[10] = ckr_stopped;
    assign status_fref[11] = lock_timeout;
    assign status_fref[9]  = fcw_refused;
    assign status_fref[1]  = loss_of_lock;

    notoru_sync #(.WIDTH(12)) status_sync (
        .clk  (fref),
        .rst_n(rst_n),
        .d    ({bank_busy, bank_fail, bank_done, gear, monitor_phase, monitor_fail, monitor_done, cal_fail,
                cal_done, loss_toggle, loop_locked}),
        .q    ({status_fref[14:12], status_fref[8:2], loss_toggle_fref, status_fref[0]})
    );

    // STATUS WORDS INTO FREF
    // The words cross whole, one at a time in turn. On each request CKR takes the next
    // word into a staging register and returns the acknowledge, and FREF copies the
    // staging register into that word once the acknowledge is through its synchroniser,
    // then requests the next. The staging register is still from at least two FREF
    // cycles before the copy until the request after it reaches CKR.
    localparam logic [2:0] LAST_WORD = 3'd5;

    logic        request;
    logic        request_ckr;
    logic        acknowledge;
    logic        acknowledge_fref;
    logic [2:0]  word_ckr;            // word that the next request takes
    logic [2:0]  word_fref;           // word that the next acknowledge brings
    logic [15:0] word_now;
    logic [15:0] word_staged;         // no reset, copied only after the acknowledge written with it

    notoru_sync request_sync (
        .clk  (ckr),
        .rst_n(rst_n),
        .d    (request),
        .q    (request_ckr)
    );

    always_comb begin
        case (word_ckr)
            3'd0:    word_now = fine_gain;
            3'd1:    word_now = {5'd0, tv};
            3'd2:    word_now = {3'd0, coarse_code, medium_code};
            3'd3:    word_now = monitor_count;
            3'd4:    word_now = {3'd0, bank_failures};
            default: word_now = {3'd0, bank_untested};
        endcase
    end

    always_ff @(posedge ckr) begin
        if (request_ckr != acknowledge) word_staged <= word_now;
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            acknowledge <= 1'b0;
            word_ckr    <= '0;
        end else if (request_ckr != acknowledge) begin
            acknowledge <= request_ckr;
            word_ckr    <= (word_ckr == LAST_WORD) ? 3'd0 : word_ckr + 3'd1;
        end
    end

    notoru_sync acknowledge_sync (
        .clk  (fref),
        .rst_n(rst_n),
        .d    (acknowledge),
        .q    (acknowledge_fref)
    );

    // The request starts high, so the first word is taken straight after reset.
    logic word_arrived;

    assign word_arrived = acknowledge_fref == request;

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            request   <= 1'b1;
            word_fref <= '0;
        end else if (word_arrived) begin
            request   <= !request;
            word_fref <= (word_fref == LAST_WORD) ? 3'd0 : word_fref + 3'd1;
        end
    end

    // The copies read zero after reset until their first turn, which for the last
    // of them ends 40.5 FREF cycles after the release.
    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            held_fine_gain     <= '0;
            held_tv            <= '0;
            held_words         <= '0;
            held_monitor_count <= '0;
            held_bank_failures <= '0;
            held_bank_untested <= '0;
        end else if (word_arrived) begin
            case (word_fref)
                3'd0:    held_fine_gain     <= word_staged;
                3'd1:    held_tv            <= word_staged[10:0];
                3'd2:    held_words         <= word_staged[12:0];
                3'd3:    held_monitor_count <= word_staged;
                3'd4:    held_bank_failures <= word_staged[12:0];
                default: held_bank_untested <= word_staged[12:0];
            endcase
        end
    end

endmodule
