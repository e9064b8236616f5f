// Start-up sequencer: design gains, Large, Middle with calibration, bank test, Small and re-acquisition.
module notoru_sequencer (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic [14:0]        fcw,                // UQ8.7
    input  logic               preset_start,
    input  logic               monitor_enable,
    input  logic               bank_test,
    input  logic [10:0]        preset_tv,          // taps, UQ7.4
    input  logic [11:0]        preset_phase,       // UI, SQ4.7
    input  logic [15:0]        coarse_gain,        // design F_ref / K_C at FCW 20, UQ12.4
    input  logic [15:0]        medium_gain,        // design F_ref / K_M at FCW 20, UQ12.4
    input  logic               stage_valid,
    input  logic signed [14:0] middle_phase,
    input  logic signed [15:0] unwrapped_next,
    input  logic               period_valid,
    input  logic [6:0]         period_sample,
    input  logic [10:0]        window_total,
    input  logic               window_short,
    input  logic [14:0]        large_magnitude,
    input  logic               large_end,
    input  logic               large_rail,
    input  logic [15:0]        average_total,
    input  logic [14:0]        tv_sum,
    input  logic [8:0]         tv_samples,
    input  logic               locked,
    input  logic               loss,
    input  logic               retry,
    input  logic               cal_fail,
    input  logic               out_of_range,
    input  logic               bank_busy,

    output logic               running,
    output logic [1:0]         gear,
    output logic [14:0]        fcw_active,
    output logic [10:0]        tv,
    output logic [15:0]        gain_coarse,        // design gains at this FCW, valid a few cycles after start
    output logic [15:0]        gain_medium,
    output logic signed [15:0] small_phase,
    output logic               phase_sample,       // a phase for the debug output this cycle
    output logic               small_gear,

    // PHASE DETECTOR
    output logic               advance,
    output logic               align,
    output logic [14:0]        align_target,
    output logic               unwrap,

    // FILTER
    output logic               large_start,
    output logic               window_clear,
    output logic               window_add,
    output logic               large_decide,
    output logic               large_apply,
    output logic [30:0]        large_product,
    output logic               middle_track,
    output logic               handover,
    output logic               small_track,
    output logic               reacquire,

    // CALIBRATION
    output logic               cal_preset,
    output logic               cal_restart,
    output logic               cal_rail,
    output logic               cal_clear,
    output logic               cal_accumulate,
    output logic               cal_sample_tv,
    output logic               cal_first_done,
    output logic               cal_finish,

    // MONITOR
    output logic               monitor_start,
    output logic               bank_start
);

    localparam logic [1:0] GEAR_INIT   = 2'd0;
    localparam logic [1:0] GEAR_LARGE  = 2'd1;
    localparam logic [1:0] GEAR_MIDDLE = 2'd2;
    localparam logic [1:0] GEAR_SMALL  = 2'd3;

    localparam int          LARGE_GAP      = 4;
    localparam int          LARGE_WINDOW   = 32;
    localparam int          SHORT_WINDOW   = 8;       // the first window of a search
    localparam int          MIDDLE_SETTLE  = 128;
    localparam int          MIDDLE_AVERAGE = 256;

    typedef enum logic [3:0] {
        STEP_GAP, STEP_COUNT, STEP_DECIDE, STEP_HANDOVER,
        STEP_SETTLE, STEP_AVERAGE, STEP_TRACK, STEP_BANK, STEP_RESUME,
        STEP_RESULT
    } step_t;

    typedef enum logic [2:0] {
        PRODUCT_NONE, PRODUCT_SQUARE, PRODUCT_COARSE, PRODUCT_MEDIUM,
        PRODUCT_ERROR, PRODUCT_SAMPLES, PRODUCT_COUNT
    } product_t;

    // FCW and the preset phase are settings, which change only while the core is held, so
    // the active FCW and the alignment target are kept as a choice rather than a copy.
    typedef enum logic [1:0] {
        FCW_NONE, FCW_SET, FCW_UP, FCW_DOWN
    } fcw_step_t;

    typedef enum logic [1:0] {
        DIVISION_RATIO, DIVISION_COUNT, DIVISION_AVERAGE
    } division_t;

    step_t       step;
    logic [7:0]  step_count;
    logic        second_pass;
    logic [16:0] hold;                  // (20 / FCW)^2 or the T_V sum, written before each product and division that reads it
    logic [12:0] decide_total;          // window count of the decision, written on the decision
    logic [11:0] period_sum;            // cleared on the last gap cycle
    logic [5:0]  period_samples;        // cleared on the last gap cycle
    logic        align_preset;          // Small aligns to the preset phase, not to zero
    fcw_step_t   fcw_step;
    logic        align_pending;
    logic        align_skip;
    logic        bank_finished;         // the bank test runs once a start
    logic        locked_previous;
    logic        cal_fail_previous;
    logic        average_end;
    logic        bank_pending;          // requested and not yet run in this start
    logic [1:0]  ratio_age;             // cycles since the quotient 20 / FCW, up to 2
    logic        count_ready;           // a window count may be taken
    logic        coarse_ready;          // gain_coarse holds the design gain at this FCW
    logic        medium_ready;
    logic        error_load;
    logic        tv_request;            // the window being decided gives a T_V estimate

    // SHARED DIVIDER
    // 20 / FCW at start, then T_V at the end of each Large window and of the first Middle
    // average. No quotient reaches 2^17 (T_V is at most about 2^14 before saturation). No
    // numerator reaches 2^29, because a window holds at most 31 period samples of 7 bits,
    // and the short one at most 7. No denominator reaches 2^17, because FCW is at most 24
    // and a window holds at most 31 samples. The divider reads the denominator register
    // on every step, and nothing writes it while a division runs.
    division_t   division;
    logic        divider_start;
    logic [28:0] divider_numerator;
    logic [16:0] divider_denominator;   // written on start before the first division
    logic        divider_busy;
    logic        divider_done;
    logic [28:0] divider_quotient;

    notoru_divider #(.WIDTH(29), .QUOTIENT_BITS(17), .DIVISOR_BITS(17), .HOLD_INPUTS(1'b0)) divider (
        .clk        (ckr),
        .rst_n      (rst_n),
        .start      (divider_start),
        .numerator  (divider_numerator),
        .denominator(29'(divider_denominator)),
        .busy       (divider_busy),
        .done       (divider_done),
        .quotient   (divider_quotient)
    );

    // SHARED MULTIPLIER
    // One product at a time: (20 / FCW)^2 and the coarse design gain, then on each Large
    // decision the gain times the count error and the two T_V products, which follow at once
    // because they read the window's sums. The medium design gain fills the first gap.
    // Six 3-bit digits, the first taken on the load cycle, make a product ready six cycles
    // after its load. The filter's ratio search is done one cycle before that and its period
    // law registered in that cycle, so a faster product needs a faster search and the law
    // register removed. No operand reaches 2^17, because FCW is at least 16. The product
    // stays in the multiplier until the next load, which is as long as any reader needs it,
    // and large_product is read only with large_apply.
    product_t    product;               // in the multiplier
    product_t    product_load;          // loaded on this cycle
    product_t    operand_select;
    logic [16:0] multiplier_a;
    logic [16:0] multiplier_b;
    logic        multiplier_busy;
    logic        multiplier_done;
    logic [33:0] multiplier_product;

    notoru_multiplier #(.A_BITS(17), .B_BITS(17), .DIGIT(3), .LOAD_DIGIT(1'b1), .HOLD_A(1'b0),
                        .HOLD_PRODUCT(1'b0)) shared_multiplier (
        .clk    (ckr),
        .rst_n  (rst_n),
        .start  (product_load != PRODUCT_NONE),
        .a      (multiplier_a),
        .b      (multiplier_b),
        .busy   (multiplier_busy),
        .done   (multiplier_done),
        .product(multiplier_product)
    );

    always_comb begin
        product_load = PRODUCT_NONE;
        if (divider_done && division == DIVISION_RATIO) begin
            product_load = PRODUCT_SQUARE;
        end else if (error_load) begin
            product_load = PRODUCT_ERROR;
        end else if (multiplier_done) begin
            case (product)
                PRODUCT_SQUARE:  product_load = PRODUCT_COARSE;
                PRODUCT_ERROR:   if (tv_request) product_load = PRODUCT_SAMPLES;
                PRODUCT_SAMPLES: product_load = PRODUCT_COUNT;
                default:         ;
            endcase
        end else if (product == PRODUCT_NONE && coarse_ready && !medium_ready) begin
            product_load = PRODUCT_MEDIUM;
        end
    end

    // One select a product, so each operand bit is a plain AND-OR. The first operand is
    // read on every step, so it is selected by the product in flight after its load. Each
    // of its sources holds until that product is done: the quotient and the decision's
    // count until the next division and decision, the coarse gain until the next start,
    // FCW within Large, and the design gains, which are settings.
    always_comb begin
        if (multiplier_busy) operand_select = product;
        else                 operand_select = product_load;
        multiplier_a = ({17{operand_select == PRODUCT_SQUARE}}  & divider_quotient[16:0]) |
                       ({17{operand_select == PRODUCT_COARSE}}  & 17'(coarse_gain)) |
                       ({17{operand_select == PRODUCT_MEDIUM}}  & 17'(medium_gain)) |
                       ({17{operand_select == PRODUCT_ERROR}}   & 17'(gain_coarse)) |
                       ({17{operand_select == PRODUCT_SAMPLES}} & 17'(fcw_active)) |
                       ({17{operand_select == PRODUCT_COUNT}}   & 17'(decide_total));
        multiplier_b = ({17{product_load == PRODUCT_SQUARE}}  & divider_quotient[16:0]) |
                       ({17{product_load == PRODUCT_COARSE}}  & multiplier_product[32:16]) |
                       ({17{product_load == PRODUCT_MEDIUM}}  & hold) |
                       ({17{product_load == PRODUCT_ERROR}}   & 17'(large_magnitude)) |
                       ({17{product_load == PRODUCT_SAMPLES}} & 17'(period_samples)) |
                       ({17{product_load == PRODUCT_COUNT}}   & 17'(period_sum));
    end

    assign large_product = multiplier_product[30:0];

    // The numerator is read when the divider loads, a cycle after divider_start, while the
    // multiplier still holds the T_V count product.
    always_comb begin
        case (division)
            DIVISION_COUNT:   divider_numerator = {multiplier_product[22:0], 6'd0};
            DIVISION_AVERAGE: divider_numerator = 29'({hold[14:0], 4'd0});
            default:          divider_numerator = 29'd2560 << 16;
        endcase
    end

    // COMMANDS
    // The first edge after reset leaves the initial gear for good
    assign running      = gear != GEAR_INIT;
    assign phase_sample = running && !reacquire && stage_valid;
    assign small_gear   = gear == GEAR_SMALL;
    // The Small phase is the start phase on the alignment cycle, then the unwrapped one.
    assign advance      = running && stage_valid;
    assign small_phase  = align_pending ? 16'($signed(align_target)) : unwrapped_next;
    assign average_end  = step_count == 8'(MIDDLE_AVERAGE - 1);
    assign align_target = align_preset ? 15'($signed(preset_phase)) : '0;

    // One adder for FCW and FCW +- 8/128
    assign fcw_active = {15{fcw_step != FCW_NONE}} &
                        {fcw[14:3] + {{11{fcw_step == FCW_DOWN}}, fcw_step != FCW_SET}, fcw[2:0]};
    assign bank_pending = bank_test && !bank_finished;

    // A calibration that ended on a rail still runs a requested bank test first, since a
    // dead bit can leave the target out of reach, and re-acquires after it.
    assign reacquire    = loss || retry || cal_finish && out_of_range && !bank_pending ||
                          advance && gear == GEAR_MIDDLE && step == STEP_RESUME && out_of_range;

    assign large_start  = !running && !preset_start || reacquire;
    assign window_clear = advance && gear == GEAR_LARGE && step == STEP_GAP;
    assign window_add   = advance && gear == GEAR_LARGE && step == STEP_COUNT;
    // The count of the first window of a start includes the step of the cycle it is taken on,
    // so that cycle is fixed three cycles after the quotient 20 / FCW, where the logic-bench
    // trajectories were set, and its gain product waits for the coarse gain. Every later
    // count is taken at its window's end.
    assign large_decide = advance && gear == GEAR_LARGE && step == STEP_DECIDE && count_ready;
    assign error_load   = advance && gear == GEAR_LARGE && (large_decide || step == STEP_RESULT) &&
                          coarse_ready && product == PRODUCT_NONE;
    assign large_apply  = advance && gear == GEAR_LARGE && step == STEP_RESULT && multiplier_done &&
                          product == PRODUCT_ERROR;
    assign middle_track = advance && gear == GEAR_MIDDLE && (step == STEP_SETTLE || step == STEP_AVERAGE);
    assign handover     = advance && gear == GEAR_MIDDLE && (step == STEP_HANDOVER || step == STEP_RESUME);
    assign cal_finish   = advance && gear == GEAR_MIDDLE && step == STEP_HANDOVER;
    assign small_track  = advance && gear == GEAR_SMALL && !align_skip;
    assign unwrap       = small_track;

    // Middle starts at phase zero without waiting for the last T_V quotient, which
    // arrives during the Middle settling.
    always_comb begin
        align = 1'b0;
        if (advance && gear == GEAR_LARGE && step == STEP_HANDOVER)
            align = 1'b1;
        else if (small_track)
            align = align_pending;
    end

    assign cal_preset     = !running && preset_start;
    assign cal_restart    = reacquire;
    assign cal_rail       = large_decide && large_rail;
    assign cal_clear      = advance && gear == GEAR_MIDDLE && step == STEP_SETTLE;
    assign cal_accumulate = advance && gear == GEAR_MIDDLE && step == STEP_AVERAGE;
    assign cal_sample_tv  = cal_accumulate && !second_pass;
    assign cal_first_done = cal_accumulate && !second_pass && average_end;

    // WINDOW SUMS AND OPERANDS
    // The design gains are read after their ready flags, and by the filter and calibration
    // only in Middle, which starts well after the medium gain product.
    always_ff @(posedge ckr) begin
        if (multiplier_done && product == PRODUCT_COARSE) gain_coarse <= multiplier_product[31:16];
        if (multiplier_done && product == PRODUCT_MEDIUM) gain_medium <= multiplier_product[31:16];
        if (multiplier_done && product == PRODUCT_SQUARE)  hold <= multiplier_product[32:16];
        if (multiplier_done && product == PRODUCT_SAMPLES) divider_denominator <= multiplier_product[16:0];

        if (!running) begin
            divider_denominator <= 17'(fcw);
        end else if (!reacquire && stage_valid) begin
            if (gear == GEAR_LARGE && step == STEP_GAP && step_count == 8'(LARGE_GAP - 1)) begin
                period_sum     <= '0;
                period_samples <= '0;
            end
            if (gear == GEAR_LARGE && step == STEP_COUNT && period_valid) begin
                period_sum     <= period_sum + {5'd0, period_sample};
                period_samples <= period_samples + 6'd1;
            end
            if (large_decide)
                decide_total <= 13'(window_total) << (window_short ? 2 : 0);
            if (gear == GEAR_MIDDLE && step == STEP_AVERAGE && average_end && !second_pass &&
                tv_samples >= 9'd32 && !divider_busy) begin
                divider_denominator <= 17'(tv_samples);
                hold                <= 17'(tv_sum);
            end
        end
    end

    // SEQUENCE
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            gear                <= GEAR_INIT;
            step                <= STEP_GAP;
            step_count          <= '0;
            second_pass         <= 1'b0;
            fcw_step            <= FCW_NONE;
            align_pending       <= 1'b0;
            align_skip          <= 1'b0;
            align_preset        <= 1'b0;
            tv                  <= 11'd320;
            division            <= DIVISION_RATIO;
            divider_start       <= 1'b0;
            product             <= PRODUCT_NONE;
            tv_request          <= 1'b0;
            monitor_start       <= 1'b0;
            bank_start          <= 1'b0;
            bank_finished       <= 1'b0;
            locked_previous     <= 1'b0;
            cal_fail_previous   <= 1'b0;
            ratio_age           <= '0;
            count_ready         <= 1'b0;
            coarse_ready        <= 1'b0;
            medium_ready        <= 1'b0;
        end else begin
            divider_start     <= 1'b0;
            monitor_start     <= 1'b0;
            bank_start        <= 1'b0;
            locked_previous   <= locked;
            cal_fail_previous <= cal_fail;
            if (monitor_enable && (locked && !locked_previous || cal_fail && !cal_fail_previous))
                monitor_start <= 1'b1;

            // T_V FROM THE DIVIDER
            if (divider_done && division != DIVISION_RATIO)
                tv <= (|divider_quotient[16:11]) ? 11'd2047 : divider_quotient[10:0];

            // PRODUCTS
            if (divider_done && division == DIVISION_RATIO) ratio_age <= 2'd1;
            else if (ratio_age == 2'd1)                     ratio_age <= 2'd2;
            if (ratio_age == 2'd2) count_ready <= 1'b1;

            if (multiplier_done || product_load != PRODUCT_NONE) product <= product_load;
            if (multiplier_done) begin
                case (product)
                    PRODUCT_COARSE: begin
                        coarse_ready <= 1'b1;
                    end
                    PRODUCT_MEDIUM: begin
                        medium_ready <= 1'b1;
                    end
                    PRODUCT_COUNT: begin
                        divider_start <= 1'b1;
                        division      <= DIVISION_COUNT;
                    end
                    default: ;
                endcase
            end

            // START
            if (!running) begin
                fcw_step            <= FCW_SET;
                divider_start       <= 1'b1;
                division            <= DIVISION_RATIO;
                if (preset_start) begin
                    gear          <= GEAR_SMALL;
                    step          <= STEP_TRACK;
                    tv            <= preset_tv;
                    align_pending <= 1'b1;
                    align_skip    <= 1'b1;
                    align_preset  <= 1'b1;
                end else begin
                    gear       <= GEAR_LARGE;
                    step       <= STEP_GAP;
                    step_count <= '0;
                end
            end

            // RE-ACQUISITION
            // Lock lost, the fine word railed before lock, or calibration ended with a
            // word on its rail: back to Large from the current band, then a new
            // calibration, because a drift that rails the medium word needs a coarse step.
            else if (reacquire) begin
                fcw_step      <= FCW_SET;
                gear          <= GEAR_LARGE;
                step          <= STEP_GAP;
                step_count    <= '0;
                align_pending <= 1'b0;
                align_skip    <= 1'b0;
            end

            // PER REFERENCE CYCLE
            else if (stage_valid) begin
                case (gear)

                    // LARGE: one coarse step per counted window
                    GEAR_LARGE: begin
                        case (step)
                            // The sums clear on the last gap cycle rather than the first, because
                            // the second T_V product loads them on that cycle.
                            STEP_GAP: begin
                                step_count <= step_count + 8'd1;
                                if (step_count == 8'(LARGE_GAP - 1)) begin
                                    step           <= STEP_COUNT;
                                    step_count     <= '0;
                                end
                            end
                            STEP_COUNT: begin
                                step_count <= step_count + 8'd1;
                                if (step_count == 8'((window_short ? SHORT_WINDOW : LARGE_WINDOW) - 2))
                                    step <= STEP_DECIDE;
                            end
                            // The short window launches a division too, with its count scaled to
                            // 32 cycles, so a Large that ends on the first long window hands
                            // Middle an estimate, not the reset T_V.
                            STEP_DECIDE: begin
                                if (large_decide) begin
                                    step         <= STEP_RESULT;
                                    tv_request   <= !divider_busy &&
                                                    period_samples >= (window_short ? 6'd4 : 6'd8);
                                end
                            end
                            STEP_RESULT: begin
                                if (large_apply) begin
                                    step_count <= '0;
                                    if (large_end) step <= STEP_HANDOVER;
                                    else           step <= STEP_GAP;
                                end
                            end
                            default: begin
                                gear        <= GEAR_MIDDLE;
                                step        <= STEP_SETTLE;
                                step_count  <= '0;
                                second_pass <= 1'b0;
                            end
                        endcase
                    end

                    // MIDDLE: settle and average, at FCW and then at FCW +- 8/128
                    GEAR_MIDDLE: begin
                        case (step)
                            STEP_SETTLE: begin
                                step_count <= step_count + 8'd1;
                                if (step_count == 8'(MIDDLE_SETTLE - 1)) begin
                                    step       <= STEP_AVERAGE;
                                    step_count <= '0;
                                end
                            end
                            STEP_AVERAGE: begin
                                step_count <= step_count + 8'd1;
                                if (average_end) begin
                                    step_count <= '0;
                                    if (!second_pass) begin
                                        second_pass <= 1'b1;
                                        step        <= STEP_SETTLE;
                                        if (average_total >= 16'(64 * MIDDLE_AVERAGE)) fcw_step <= FCW_UP;
                                        else                                            fcw_step <= FCW_DOWN;
                                        // T_V stays at the Large estimate without enough whole periods
                                        if (tv_samples >= 9'd32 && !divider_busy) begin
                                            divider_start       <= 1'b1;
                                            division            <= DIVISION_AVERAGE;
                                        end
                                    end else begin
                                        step <= STEP_HANDOVER;
                                    end
                                end
                            end

                            // The bank test runs with the calibrated gain, and the words are
                            // handed over again after it.
                            STEP_BANK: begin
                                if (!bank_start && !bank_busy) step <= STEP_RESUME;
                            end
                            default: begin
                                fcw_step <= FCW_SET;
                                if (step == STEP_HANDOVER && bank_pending) begin
                                    step          <= STEP_BANK;
                                    bank_start    <= 1'b1;
                                    bank_finished <= 1'b1;
                                end else begin
                                    gear          <= GEAR_SMALL;
                                    step          <= STEP_TRACK;
                                    align_pending <= 1'b1;
                                    align_skip    <= 1'b1;
                                    align_preset  <= 1'b0;
                                end
                            end
                        endcase
                    end

                    // SMALL: proportional and integral on the unwrapped phase
                    // The first sample after new words straddles the word change, so the
                    // phase is aligned on the sample after it.
                    GEAR_SMALL: begin
                        if (align_skip)    align_skip <= 1'b0;
                        else if (align)    align_pending <= 1'b0;
                    end

                    default: ;
                endcase

            end
        end
    end

endmodule
