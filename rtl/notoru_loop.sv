// Loop core on CKR: phase detector, three-gear filter, calibration, lock and monitor.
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
    input  logic [5:0]         preset_coarse,
    input  logic [6:0]         preset_medium,
    input  logic [6:0]         preset_fine,
    input  logic [14:0]        preset_integrator,  // fine LSBs, UQ7.8
    input  logic [10:0]        preset_tv,          // taps, UQ7.4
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
    output logic               loss_of_lock,
    output logic               cal_done,
    output logic               cal_fail,
    output logic               monitor_done,
    output logic               monitor_fail,
    output logic               monitor_phase,
    output logic [1:0]         gear,
    output logic signed [11:0] phase_error,        // UI, SQ4.7, saturated
    output logic [15:0]        fine_gain,
    output logic [10:0]        tv,
    output logic [15:0]        monitor_count
);

    localparam logic [1:0] GEAR_INIT   = 2'd0;
    localparam logic [1:0] GEAR_LARGE  = 2'd1;
    localparam logic [1:0] GEAR_MIDDLE = 2'd2;
    localparam logic [1:0] GEAR_SMALL  = 2'd3;

    localparam int LARGE_GAP       = 4;
    localparam int LARGE_WINDOW    = 32;
    localparam int MIDDLE_SETTLE   = 128;
    localparam int MIDDLE_AVERAGE  = 256;
    localparam logic [14:0] CAL_STEP = 15'd8;          // 8/128
    localparam logic [10:0] OVERSPEED_COUNT = 11'd819; // 6.4 GHz over 32 cycles

    logic rst_core_n;

    notoru_reset_sync reset_sync (
        .clk       (ckr),
        .rst_n     (rst_n),
        .rst_sync_n(rst_core_n)
    );

    // CAPTURE ON CKR FALL
    // The counter block updates s just after the CKR pin rises, which would race
    // the clock tree of a rising-edge capture, so s and t are taken on the fall.
    logic [2:0]      s_capture;
    logic [TAPS-1:0] t_capture;

    always_ff @(negedge ckr or negedge rst_core_n) begin
        if (!rst_core_n) begin
            s_capture <= '0;
            t_capture <= '0;
        end else begin
            s_capture <= s;
            t_capture <= t;
        end
    end

    // VARIABLE PHASE
    logic [4:0] upper;

    notoru_upper_counter upper_counter (
        .q2   (q2),
        .ckr  (ckr),
        .rst_n(rst_core_n),
        .s    (s_capture),
        .upper(upper)
    );

    // TDC DECODE
    logic [TAPS-1:0] level;
    logic            rise_found;
    logic [6:0]      rise_half;
    logic            fall_found;
    logic [6:0]      fall_half;

    notoru_tdc_decode #(.TAPS(TAPS)) tdc_decode (
        .taps      (t_capture),
        .level     (level),
        .rise_found(rise_found),
        .rise_half (rise_half),
        .fall_found(fall_found),
        .fall_half (fall_half)
    );

    // STAGE 1
    logic            running;
    logic            stage_valid;
    logic [7:0]      stage_rv;
    logic [14:0]     stage_rr;
    logic            stage_rise_found;
    logic [6:0]      stage_rise_half;
    logic            stage_fall_found;
    logic [6:0]      stage_fall_half;
    logic [TAPS-1:0] stage_level;
    logic [14:0]     rr;
    logic [14:0]     fcw_active;

    always_ff @(posedge ckr or negedge rst_core_n) begin
        if (!rst_core_n) begin
            stage_valid      <= 1'b0;
            stage_rv         <= '0;
            stage_rr         <= '0;
            stage_rise_found <= 1'b0;
            stage_rise_half  <= '0;
            stage_fall_found <= 1'b0;
            stage_fall_half  <= '0;
            stage_level      <= '0;
            rr               <= '0;
        end else begin
            stage_valid      <= running;
            stage_rv         <= {upper, s_capture};
            stage_rr         <= rr;
            stage_rise_found <= rise_found;
            stage_rise_half  <= rise_half;
            stage_fall_found <= fall_found;
            stage_fall_half  <= fall_half;
            stage_level      <= level;
            rr               <= rr + fcw_active;
        end
    end

    // NORMALISED FRACTION
    // epsilon = 1 - dt_r / T_V. Without a rise in the chain the last fall plus half a
    // period stands in for it.
    logic [10:0] tv_safe;
    logic [11:0] delay_q4;          // dt_r in taps, UQ8.4
    logic [18:0] ratio_wide;
    logic [8:0]  ratio;
    logic signed [9:0] epsilon;     // UI, SQ2.7

    assign tv_safe = (tv == '0) ? 11'd1 : tv;

    always_comb begin
        if (stage_rise_found)      delay_q4 = {2'd0, stage_rise_half, 3'd0};
        else if (stage_fall_found) delay_q4 = {2'd0, stage_fall_half, 3'd0} + {2'd0, tv_safe[10:1]};
        else                       delay_q4 = {2'd0, tv_safe[10:1]};
        ratio_wide = {delay_q4, 7'd0} / {8'd0, tv_safe};
        ratio      = (ratio_wide > 19'd255) ? 9'd255 : ratio_wide[8:0];
        epsilon    = 10'sd128 - $signed({1'b0, ratio});
    end

    // PHASE ERROR
    logic [14:0]        phase_offset;
    logic signed [14:0] raw_phase;       // UI, SQ7.7, wraps at 128 UI
    logic signed [14:0] raw_previous;
    logic signed [14:0] raw_step;
    logic signed [15:0] unwrapped;       // UI, SQ8.7
    logic signed [15:0] unwrapped_next;
    logic signed [16:0] unwrapped_sum;
    logic               align_pending;
    logic               align_skip;
    logic [14:0]        align_target;      // UI, SQ7.7

    assign raw_phase = $signed(stage_rr - {stage_rv, 7'd0} + 15'($signed(epsilon)) + phase_offset);
    assign raw_step  = raw_phase - raw_previous;

    always_comb begin
        unwrapped_sum = 17'(unwrapped) + 17'($signed(raw_step[6:0]));
        if (unwrapped_sum > 17'sd32767)       unwrapped_next = 16'sh7fff;
        else if (unwrapped_sum < -17'sd32768) unwrapped_next = 16'sh8000;
        else                                  unwrapped_next = unwrapped_sum[15:0];
    end

    // MIDDLE STEP FILTER
    // A one-cycle jump of about 1 UI is the retimer and TDC disagreeing on an edge
    // next to FREF. The previous value is used for that cycle only.
    logic               step_held;
    logic               step_is_glitch;
    logic signed [14:0] middle_phase;
    logic [14:0]        raw_step_magnitude;

    assign raw_step_magnitude = raw_step[14] ? 15'(-raw_step) : 15'(raw_step);
    assign step_is_glitch     = !step_held && raw_step_magnitude >= 15'd64 && raw_step_magnitude <= 15'd192;
    assign middle_phase       = step_is_glitch ? raw_previous : raw_phase;

    // SHARED DIVIDER
    // 20 / FCW at start, then T_V at the end of each Large window and of the first Middle average
    logic               divider_start;
    logic [31:0]        divider_numerator;
    logic [31:0]        divider_denominator;
    logic               divider_busy;
    logic               divider_done;
    logic [31:0]        divider_quotient;

    notoru_divider #(.WIDTH(32)) divider (
        .clk        (ckr),
        .rst_n      (rst_core_n),
        .start      (divider_start),
        .numerator  (divider_numerator),
        .denominator(divider_denominator),
        .busy       (divider_busy),
        .done       (divider_done),
        .quotient   (divider_quotient)
    );

    // MEDIUM WORD FROM PHASE
    // A positive phase error means a slow DCO, and a lower code is a faster one.
    logic [15:0]        gain_coarse_design;
    logic [15:0]        gain_medium_design;
    logic signed [31:0] medium_product;
    logic signed [31:0] medium_offset;
    logic signed [31:0] medium_sum;
    logic [6:0]         medium_next;

    always_comb begin
        medium_product = $signed({1'b0, gain_medium_design}) * middle_phase;
        medium_offset  = (medium_product + 32'sd8192) >>> 14;
        medium_sum     = 32'sd64 - medium_offset;
        if (medium_sum < 0)         medium_next = 7'd0;
        else if (medium_sum > 127)  medium_next = 7'd127;
        else                        medium_next = medium_sum[6:0];
    end

    // FINE WORD FROM PHASE
    // On the alignment cycle the filter sees the start phase instead of the unwrapped one.
    localparam int FRACTION = 22;
    localparam logic signed [41:0] INTEGRATOR_MAX = 42'sd128 <<< FRACTION;

    logic signed [15:0] filter_phase;
    logic signed [33:0] integrator;
    logic signed [41:0] fine_product;
    logic signed [41:0] integrator_sum;
    logic signed [33:0] integrator_next;
    logic signed [41:0] fine_sum;
    logic signed [41:0] fine_rounded;
    logic [6:0]         fine_next;

    assign filter_phase = align_pending ? 16'($signed(align_target)) : unwrapped_next;

    always_comb begin
        fine_product   = 42'($signed({1'b0, fine_gain}) * filter_phase);
        integrator_sum = 42'(integrator) - fine_product;
        if (integrator_sum < 0)                    integrator_next = '0;
        else if (integrator_sum >= INTEGRATOR_MAX) integrator_next = 34'(INTEGRATOR_MAX - 1);
        else                                       integrator_next = integrator_sum[33:0];
        fine_sum     = 42'(integrator) - 5 * (fine_product <<< 5);
        fine_rounded = (fine_sum + (42'sd1 <<< (FRACTION - 1))) >>> FRACTION;
        if (fine_rounded < 0)        fine_next = 7'd0;
        else if (fine_rounded > 127) fine_next = 7'd127;
        else                         fine_next = fine_rounded[6:0];
    end

    // LARGE SEARCH ARITHMETIC
    logic [7:0]         rv_previous;
    logic [7:0]         rv_step;
    logic [10:0]        window_count;
    logic [10:0]        window_total;
    logic               period_valid;
    logic [6:0]         period_sample;
    logic [11:0]        period_sum;
    logic [5:0]         period_samples;
    logic signed [22:0] count_error;        // counts, 7 fraction bits
    logic signed [22:0] previous_error;
    logic signed [39:0] coarse_product;
    logic signed [39:0] coarse_step;
    logic signed [39:0] coarse_target;
    logic [5:0]         coarse_next;
    logic [5:0]         previous_coarse;
    logic               first_window;

    notoru_tdc_period #(.TAPS(TAPS)) tdc_period (
        .level (stage_level),
        .valid (period_valid),
        .period(period_sample)
    );

    assign rv_step      = stage_rv - rv_previous;
    assign window_total = window_count + {3'd0, rv_step};

    always_comb begin
        count_error    = $signed({3'd0, fcw, 5'd0}) - $signed({5'd0, window_total, 7'd0});
        coarse_product = $signed({1'b0, gain_coarse_design}) * count_error;
        coarse_step    = (coarse_product + 40'sd65536) >>> 17;
        // Keep stepping while the error is above a quarter band, so a DCO with a smaller
        // band than the design one still ends within a band of the target.
        if (coarse_step == 0 && coarse_product >= 40'sd32768)  coarse_step = 40'sd1;
        if (coarse_step == 0 && coarse_product <= -40'sd32768) coarse_step = -40'sd1;
        if (window_total > OVERSPEED_COUNT && coarse_step > -1) coarse_step = -40'sd1;
        coarse_target  = $signed({34'd0, coarse_code}) - coarse_step;
        if (coarse_target < 0)       coarse_next = 6'd0;
        else if (coarse_target > 63) coarse_next = 6'd63;
        else                         coarse_next = coarse_target[5:0];
    end

    // CALIBRATION ARITHMETIC
    logic [15:0]        medium_total;
    logic [15:0]        first_total;
    logic [16:0]        medium_change;
    logic [14:0]        tv_sum;
    logic [8:0]         tv_samples;

    assign medium_change = (medium_total > first_total) ? 17'(medium_total - first_total)
                                                        : 17'(first_total - medium_total);

    // SEQUENCER AND FILTER
    typedef enum logic [3:0] {
        STEP_SCALE_START, STEP_SCALE_WAIT, STEP_SCALE_SQUARE, STEP_SCALE_GAINS,
        STEP_GAP, STEP_COUNT, STEP_DECIDE, STEP_HANDOVER,
        STEP_SETTLE, STEP_AVERAGE, STEP_TRACK
    } step_t;

    step_t       step;
    logic [8:0]  step_count;
    logic        second_pass;
    logic [16:0] ratio_fcw;             // 20 / FCW, UQ1.16
    logic [17:0] ratio_square;          // UQ2.16
    logic        tv_divide;             // divider result goes to T_V

    logic [5:0]  lock_count;
    logic [2:0]  unlock_count;
    logic [4:0]  rail_count;
    logic [15:0] unwrapped_magnitude;
    logic        monitor_start;
    logic        locked_previous;
    logic        cal_fail_previous;
    logic        out_of_range;       // a band or word on its rail during the search or the averages

    assign unwrapped_magnitude = filter_phase[15] ? 16'(-filter_phase) : 16'(filter_phase);

    // DCO WORDS
    // These reset on rst_n itself, not on the synchronised reset, because the DCO must
    // run (every bank on) before any CKR edge exists.
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            dco_en <= 1'b1;
            coarse_code <= '1;
            medium_code <= '1;
            fine_code   <= '1;
        end else begin
            dco_en <= !sleep || !running;

            if (!running) begin
                if (preset_start) begin
                    coarse_code <= preset_coarse;
                    medium_code <= preset_medium;
                    fine_code   <= preset_fine;
                end else begin
                    medium_code <= 7'd64;
                    fine_code   <= 7'd64;
                end
            end else if (stage_valid) begin
                case (gear)
                    GEAR_LARGE: begin
                        if (step == STEP_DECIDE) begin
                            if (!first_window && (count_error[22] != previous_error[22]) && count_error != 0) begin
                                if ((count_error[22] ? -count_error : count_error) >
                                    (previous_error[22] ? -previous_error : previous_error))
                                    coarse_code <= previous_coarse;
                            end else begin
                                coarse_code <= coarse_next;
                            end
                        end
                    end
                    GEAR_MIDDLE: begin
                        if (step == STEP_HANDOVER) medium_code <= 7'((first_total + 16'd128) >> 8);
                        else                       medium_code <= medium_next;
                    end
                    GEAR_SMALL: if (!align_skip) fine_code <= fine_next;
                    default: ;
                endcase
            end
        end
    end

    // SEQUENCE
    always_ff @(posedge ckr or negedge rst_core_n) begin
        if (!rst_core_n) begin
            running            <= 1'b0;
            gear               <= GEAR_INIT;
            step               <= STEP_SCALE_START;
            step_count         <= '0;
            second_pass        <= 1'b0;
            fcw_active         <= '0;
            phase_offset       <= '0;
            raw_previous       <= '0;
            unwrapped          <= '0;
            step_held          <= 1'b0;
            align_pending      <= 1'b0;
            align_skip         <= 1'b0;
            align_target       <= '0;
            integrator         <= '0;
            fine_gain          <= '0;
            tv                 <= 11'd320;
            gain_coarse_design <= '0;
            gain_medium_design <= '0;
            ratio_fcw          <= '0;
            ratio_square       <= '0;
            divider_start      <= 1'b0;
            divider_numerator  <= '0;
            divider_denominator <= '0;
            tv_divide          <= 1'b0;
            rv_previous        <= '0;
            window_count       <= '0;
            period_sum         <= '0;
            period_samples     <= '0;
            previous_error     <= '0;
            previous_coarse    <= '0;
            first_window       <= 1'b1;
            medium_total       <= '0;
            first_total        <= '0;
            tv_sum             <= '0;
            tv_samples         <= '0;
            cal_done           <= 1'b0;
            cal_fail           <= 1'b0;
            locked             <= 1'b0;
            loss_of_lock       <= 1'b0;
            lock_count         <= '0;
            unlock_count       <= '0;
            rail_count         <= '0;
            phase_error        <= '0;
            monitor_start      <= 1'b0;
            locked_previous    <= 1'b0;
            cal_fail_previous  <= 1'b0;
            out_of_range       <= 1'b0;
        end else begin
            running         <= 1'b1;
            divider_start   <= 1'b0;
            monitor_start   <= 1'b0;
            locked_previous   <= locked;
            cal_fail_previous <= cal_fail;
            if (monitor_enable && (locked && !locked_previous || cal_fail && !cal_fail_previous))
                monitor_start <= 1'b1;

            // T_V from the divider
            if (divider_done && tv_divide) begin
                tv        <= (divider_quotient > 32'd2047) ? 11'd2047 : divider_quotient[10:0];
                tv_divide <= 1'b0;
            end

            // START
            if (!running) begin
                fcw_active <= fcw;
                if (preset_start) begin
                    gear          <= GEAR_SMALL;
                    step          <= STEP_TRACK;
                    integrator    <= 34'($unsigned(preset_integrator)) <<< (FRACTION - 8);
                    fine_gain     <= preset_fine_gain;
                    tv            <= preset_tv;
                    align_pending <= 1'b1;
                    align_skip    <= 1'b1;
                    align_target  <= 15'($signed(preset_phase));
                    cal_done      <= 1'b1;
                end else begin
                    gear <= GEAR_INIT;
                    step <= STEP_SCALE_START;
                end
            end

            // DESIGN GAINS AT THIS FCW
            else if (gear == GEAR_INIT) begin
                case (step)
                    STEP_SCALE_START: begin
                        divider_start       <= 1'b1;
                        divider_numerator   <= 32'd2560 << 16;
                        divider_denominator <= {17'd0, fcw};
                        step                <= STEP_SCALE_WAIT;
                    end
                    STEP_SCALE_WAIT: begin
                        if (divider_done) begin
                            ratio_fcw <= divider_quotient[16:0];
                            step      <= STEP_SCALE_SQUARE;
                        end
                    end
                    STEP_SCALE_SQUARE: begin
                        ratio_square <= 18'((34'(ratio_fcw) * 34'(ratio_fcw)) >> 16);
                        step         <= STEP_SCALE_GAINS;
                    end
                    default: begin
                        gain_coarse_design <= 16'((34'(coarse_gain) * 34'(ratio_square)) >> 16);
                        gain_medium_design <= 16'((34'(medium_gain) * 34'(ratio_square)) >> 16);
                        gear               <= GEAR_LARGE;
                        step               <= STEP_GAP;
                        step_count         <= '0;
                        first_window       <= 1'b1;
                    end
                endcase
            end

            // PER REFERENCE CYCLE
            else if (stage_valid) begin
                rv_previous  <= stage_rv;
                raw_previous <= raw_phase;
                step_held    <= step_is_glitch;

                case (gear)

                    // LARGE: one coarse_code step per counted window
                    GEAR_LARGE: begin
                        case (step)
                            STEP_GAP: begin
                                step_count     <= step_count + 9'd1;
                                window_count   <= '0;
                                period_sum     <= '0;
                                period_samples <= '0;
                                if (step_count == 9'(LARGE_GAP - 1)) begin
                                    step       <= STEP_COUNT;
                                    step_count <= '0;
                                end
                            end
                            STEP_COUNT: begin
                                step_count   <= step_count + 9'd1;
                                window_count <= window_total;
                                if (period_valid) begin
                                    period_sum     <= period_sum + {5'd0, period_sample};
                                    period_samples <= period_samples + 6'd1;
                                end
                                if (step_count == 9'(LARGE_WINDOW - 2)) step <= STEP_DECIDE;
                            end
                            STEP_DECIDE: begin
                                step_count <= '0;
                                if (!divider_busy && period_samples >= 6'd8) begin
                                    divider_start       <= 1'b1;
                                    divider_numerator   <= (32'(period_sum) * 32'(window_total)) << 6;
                                    divider_denominator <= 32'(period_samples) * 32'(fcw_active);
                                    tv_divide           <= 1'b1;
                                end
                                previous_error  <= count_error;
                                previous_coarse <= coarse_code;
                                first_window    <= 1'b0;
                                if (coarse_code == 6'd0 && !count_error[22] && count_error != 0 ||
                                    coarse_code == 6'd63 && count_error[22] && window_total <= OVERSPEED_COUNT)
                                    out_of_range <= 1'b1;
                                if (!first_window && (count_error[22] != previous_error[22]) && count_error != 0)
                                    step <= STEP_HANDOVER;
                                else if (coarse_next == coarse_code)
                                    step <= STEP_HANDOVER;
                                else
                                    step <= STEP_GAP;
                            end
                            default: begin
                                // wait for the last T_V, then start Middle at phase zero
                                if (!divider_busy && !divider_start && !tv_divide) begin
                                    gear         <= GEAR_MIDDLE;
                                    step         <= STEP_SETTLE;
                                    step_count   <= '0;
                                    second_pass  <= 1'b0;
                                    phase_offset <= phase_offset - raw_phase;
                                    raw_previous <= '0;
                                    step_held    <= 1'b0;
                                end
                            end
                        endcase
                    end

                    // MIDDLE: settle and average, at FCW and then at FCW +- 8/128
                    GEAR_MIDDLE: begin
                        case (step)
                            STEP_SETTLE: begin
                                step_count   <= step_count + 9'd1;
                                medium_total <= '0;
                                tv_sum       <= '0;
                                tv_samples   <= '0;
                                if (step_count == 9'(MIDDLE_SETTLE - 1)) begin
                                    step       <= STEP_AVERAGE;
                                    step_count <= '0;
                                end
                            end
                            STEP_AVERAGE: begin
                                step_count   <= step_count + 9'd1;
                                medium_total <= medium_total + {9'd0, medium_code};
                                if (medium_code == 7'd0 || medium_code == 7'd127) out_of_range <= 1'b1;
                                if (period_valid && !second_pass) begin
                                    tv_sum     <= tv_sum + {8'd0, period_sample};
                                    tv_samples <= tv_samples + 9'd1;
                                end
                                if (step_count == 9'(MIDDLE_AVERAGE - 1)) begin
                                    step_count <= '0;
                                    if (!second_pass) begin
                                        first_total  <= medium_total + {9'd0, medium_code};
                                        second_pass  <= 1'b1;
                                        step         <= STEP_SETTLE;
                                        fcw_active   <= ((medium_total + {9'd0, medium_code}) >= 16'(64 * MIDDLE_AVERAGE))
                                                        ? fcw + CAL_STEP : fcw - CAL_STEP;
                                        if (tv_samples >= 9'd32 && !divider_busy) begin
                                            divider_start       <= 1'b1;
                                            divider_numerator   <= 32'(tv_sum) << 4;
                                            divider_denominator <= 32'(tv_samples);
                                            tv_divide           <= 1'b1;
                                        end
                                    end else begin
                                        medium_total <= medium_total + {9'd0, medium_code};
                                        step         <= STEP_HANDOVER;
                                    end
                                end
                            end
                            default: begin
                                // K_F = K_M / 8, so F_ref / K_F is 128 |dOTW_M|, 16 |delta total| / 256 in UQ12.4
                                fcw_active   <= fcw;
                                cal_done     <= 1'b1;
                                if (out_of_range || medium_change < 17'd256 || first_total < 16'(MIDDLE_AVERAGE) ||
                                    first_total > 16'(126 * MIDDLE_AVERAGE) ||
                                    medium_total < 16'(MIDDLE_AVERAGE) || medium_total > 16'(126 * MIDDLE_AVERAGE)) begin
                                    cal_fail  <= 1'b1;
                                    fine_gain <= {gain_medium_design[12:0], 3'd0};
                                end else begin
                                    fine_gain <= (medium_change > 17'd8191) ? 16'hffff : 16'(medium_change << 3);
                                end
                                gear          <= GEAR_SMALL;
                                step          <= STEP_TRACK;
                                integrator    <= 34'sd64 <<< FRACTION;
                                align_pending <= 1'b1;
                                align_skip    <= 1'b1;
                                align_target  <= '0;
                            end
                        endcase
                    end

                    // SMALL: proportional and integral on the unwrapped phase
                    // The first sample after new words straddles the word change, so the
                    // phase is aligned on the sample after it.
                    GEAR_SMALL: if (align_skip) begin
                        align_skip <= 1'b0;
                    end else begin
                        if (align_pending) begin
                            align_pending <= 1'b0;
                            phase_offset  <= phase_offset + align_target - raw_phase;
                            raw_previous  <= $signed(align_target);
                        end
                        unwrapped  <= filter_phase;
                        integrator <= integrator_next;
                    end

                    default: ;
                endcase

                // LOCK AND LOSS OF LOCK
                if (gear == GEAR_SMALL && !align_skip) begin
                    if (unwrapped_magnitude < 16'd16) begin
                        if (lock_count != 6'd32) lock_count <= lock_count + 6'd1;
                        // The unwrapped phase can settle on a whole-cycle alias of the reference
                        // when calibration failed, so lock is never declared then.
                        if (lock_count == 6'd31 && !cal_fail) locked <= 1'b1;
                    end else begin
                        lock_count <= '0;
                    end
                    unlock_count <= (unwrapped_magnitude > 16'd64) ? unlock_count + 3'd1 : '0;
                    rail_count   <= (fine_code == 7'd0 || fine_code == 7'd127) ? rail_count + 5'd1 : '0;
                    if (locked && (unlock_count == 3'd3 && unwrapped_magnitude > 16'd64 ||
                                   rail_count == 5'd15 && (fine_code == 7'd0 || fine_code == 7'd127))) begin
                        locked       <= 1'b0;
                        loss_of_lock <= 1'b1;
                        lock_count   <= '0;
                    end
                end

                // DEBUG PHASE OUTPUT
                if (gear == GEAR_SMALL) phase_error <= saturate_phase(filter_phase);
                else                    phase_error <= saturate_phase(16'(middle_phase));
            end
        end
    end

    function automatic logic signed [11:0] saturate_phase(input logic signed [15:0] value);
        if (value > 16'sd2047)       return 12'sd2047;
        else if (value < -16'sd2048) return -12'sd2048;
        else                         return value[11:0];
    endfunction

    // MONITOR
    notoru_monitor monitor (
        .ckr        (ckr),
        .rst_n      (rst_core_n),
        .mon        (mon),
        .start      (monitor_start),
        .window     (monitor_window),
        .fcw        (fcw),
        .phase_error(unwrapped),
        .phase_bound(monitor_bound),
        .done       (monitor_done),
        .fail       (monitor_fail),
        .phase_flag (monitor_phase),
        .count      (monitor_count)
    );

endmodule
