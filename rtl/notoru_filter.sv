// Three-gear filter: coarse search on the CKV count, medium on the raw phase, fine with an integrator.
module notoru_filter (
    input  logic               ckr,
    input  logic               rst_n,              // DCO words only, straight from the pin
    input  logic               rst_sync_n,
    input  logic               hold,               // loop not yet running
    input  logic               preset_start,
    input  logic [5:0]         preset_coarse,
    input  logic [6:0]         preset_medium,
    input  logic [6:0]         preset_fine,
    input  logic [14:0]        preset_integrator,  // fine LSBs, UQ7.8
    input  logic [14:0]        fcw,                // UQ8.7
    input  logic [15:0]        gain_medium,        // F_ref / K_M at this FCW, UQ12.4
    input  logic [15:0]        fine_gain,          // F_ref / K_F, UQ12.4
    input  logic [7:0]         stage_rv,
    input  logic signed [14:0] middle_phase,
    input  logic signed [15:0] small_phase,

    // COMMANDS, EACH ON A REFERENCE CYCLE
    input  logic               advance,
    input  logic               large_start,
    input  logic               window_clear,
    input  logic               window_add,
    input  logic               large_decide,
    input  logic               large_apply,        // the gain product is ready, six or more cycles on
    input  logic [30:0]        large_product,      // gain_coarse times large_magnitude
    input  logic               middle_track,
    input  logic               handover,
    input  logic [6:0]         handover_medium,
    input  logic               small_track,
    input  logic               reacquire,
    input  logic               locked,
    input  logic               recentre_enable,
    input  logic               dither_enable,
    input  logic               override,           // words from the bank test, loop open
    input  logic [5:0]         override_coarse,
    input  logic [6:0]         override_medium,
    input  logic [6:0]         override_fine,

    output logic [5:0]         coarse_code,
    output logic [6:0]         medium_code,
    output logic [6:0]         fine_code,
    output logic [10:0]        window_total,       // CKV cycles counted in this window
    output logic               window_short,       // this is the short first window of a search
    output logic [14:0]        large_magnitude,    // |count error| / 32 of the window being decided
    output logic               large_end,          // the decision ends Large, on large_apply
    output logic               large_rail,         // the decision wants a band beyond the bank
    output logic               ckv_fast            // CKV above 6.4 GHz over the last cycles
);

    localparam logic [10:0] OVERSPEED_COUNT = 11'd819;   // 6.4 GHz over 32 cycles
    // A CKR cycle holds the CKV count of 4 ns to within one cycle, so 53 over two cycles
    // means above 6.5 GHz and 104 over four above 6.44 GHz, while a base at 6.39 GHz
    // (every bank on less coarse bit 5 at ff) never reaches either.
    localparam logic [9:0]  OVERSPEED_PAIR  = 10'd53;
    localparam logic [9:0]  OVERSPEED_FOUR  = 10'd104;
    localparam int          FRACTION        = 22;
    localparam logic signed [32:0] INTEGRATOR_MAX = 33'sd128 <<< FRACTION;

    // LARGE: COUNT OVER A WINDOW
    // Count errors are 32 FCW less the count, in quarter counts. They are kept as a sign
    // and a magnitude, since every later step reads the magnitude.
    logic [7:0]         rv_previous;
    logic [7:0]         rv_step;
    logic [7:0]         rv_step_last;
    logic [7:0]         rv_step_second;
    logic [7:0]         rv_step_third;
    logic [10:0]        window_count;
    logic [10:0]        window_scaled;      // as if counted over 32 cycles
    logic signed [15:0] count_error;
    logic               count_negative;
    logic [14:0]        count_size;
    logic               decide_negative;    // the window being decided
    logic [14:0]        decide_size;
    logic               decide_fast;        // that window counted above 6.4 GHz
    logic               previous_negative;
    logic [14:0]        previous_size;
    logic [5:0]         law_eighths;        // f_target / f_count, floored, in eighths
    logic [3:0]         law_factor;         // law_eighths times 3 or 4 is law_factor << law_shift
    logic [2:0]         law_shift;
    logic [26:0]        factor_base;
    logic [26:0]        factor_addend;
    logic               factor_subtract;
    logic [27:0]        factor_sum;
    logic [33:0]        coarse_product;     // |coarse step| in 2^-17 bands
    logic               product_overflow;
    logic               product_sticky;     // coarse_product[15:0] is not zero
    logic [6:0]         step_magnitude;     // saturated at 127, before rounding
    logic               step_round;
    logic               step_none;
    logic               step_up;            // the coarse word rises
    logic               coarse_up;
    logic               coarse_carry;
    logic [6:0]         coarse_offset;
    logic [7:0]         coarse_moved;
    logic [5:0]         previous_coarse;
    logic [5:0]         band;               // coarse word kept through the bank test
    logic               first_window;
    logic               sign_change;
    logic               bracketed;          // a sign change has been seen in this search
    logic [5:0]         other_coarse;       // the band on the far side of the target
    logic [14:0]        other_size;
    logic               bracket_now;
    logic [5:0]         far_coarse;
    logic [14:0]        far_size;
    logic               far_above;
    logic [6:0]         far_difference;
    logic [5:0]         span;
    logic [15:0]        error_sum;
    logic [10:0]        move_product;       // span times the quotient bits so far
    logic [5:0]         move;
    logic [5:0]         coarse_choice;
    logic               medium_railed;      // the medium word reached a rail in this Middle gear

    assign rv_step       = stage_rv - rv_previous;
    assign window_total  = window_count + {3'd0, rv_step};
    assign window_short  = first_window;
    assign window_scaled = !first_window        ? window_total :
                           window_total > 11'd511 ? 11'd2047 : window_total << 2;
    assign ckv_fast      = 10'(rv_step) + 10'(rv_step_last) >= OVERSPEED_PAIR ||
                           10'(rv_step) + 10'(rv_step_last) + 10'(rv_step_second) + 10'(rv_step_third) >=
                           OVERSPEED_FOUR;

    assign count_error    = $signed({1'b0, fcw}) - $signed({3'd0, window_scaled, 2'd0});
    assign count_negative = count_error[15];
    assign count_size     = count_negative ? 15'(-count_error) : count_error[14:0];

    // The decision takes six cycles or more. The decide cycle only holds its window's
    // error and hands its magnitude to the sequencer's gain product. The ratio search
    // runs on the held error in the four cycles after it, so the live count never
    // reaches the search in the same cycle, and the product is ready after it.
    assign large_magnitude = large_decide ? count_size : decide_size;
    assign sign_change     = !first_window && decide_negative != previous_negative && decide_size != 0;

    // BRACKET
    // Once the target lies between two bands, the next band is interpolated between them on
    // the two counts, because a band step larger than the design one can put the first
    // crossing many bands past the target. The search ends when the two bands are neighbours.
    assign bracket_now    = bracketed || sign_change;
    assign far_coarse     = sign_change ? previous_coarse : other_coarse;
    assign far_size       = sign_change ? previous_size : other_size;
    assign far_difference = {1'b0, far_coarse} - {1'b0, coarse_code};
    assign far_above      = !far_difference[6] && far_difference != 0;
    assign span           = far_difference[6] ? 6'(-far_difference) : far_difference[5:0];
    assign error_sum      = 16'(decide_size) + 16'(far_size);

    // RATIO SEARCH
    // One restoring division serves both branches, a step a cycle. On the period law it
    // takes four steps to min(15, floor(|error| / count)). In the bracket the error over the
    // sum of the two errors is wanted in sixteenths, rounded, which is half of
    // floor(32 |error| / sum) plus one. Five steps give that quotient, so the numerator needs
    // no adder. Each step compares the remainder with eight divisors, so the subtraction
    // leaves out its three low bits.
    logic [20:0] ratio_start;
    logic [16:0] ratio_start_divisor;
    logic [21:0] ratio_remainder;
    logic [10:0] ratio_count;           // the count held for the period law
    logic [21:0] ratio_operand;
    logic [16:0] ratio_operand_divisor;
    logic [19:0] ratio_difference;
    logic        ratio_bit;
    logic [3:0]  ratio_quotient;
    logic        ratio_first;           // the cycle after the decide cycle
    logic [2:0]  ratio_steps;           // steps left after the first
    logic        ratio_last;            // the fifth step of a bracket
    logic        far_nearer;            // the held error is the larger, in the bracket

    always_comb begin
        if (bracket_now) begin
            ratio_start         = {1'b0, decide_size, 5'd0};
            ratio_start_divisor = {error_sum, 1'b0};
        end else begin
            ratio_start         = decide_negative ? '0 : 21'(decide_size);
            ratio_start_divisor = 17'(ratio_first ? window_scaled : ratio_count);
        end
    end

    assign ratio_last            = bracket_now && ratio_steps == 3'd1;
    assign ratio_operand         = ratio_first ? 22'(ratio_start) : ratio_remainder;
    assign ratio_operand_divisor = ratio_start_divisor;
    assign ratio_difference      = {1'b0, ratio_operand[21:3]} - {3'd0, ratio_operand_divisor};
    assign ratio_bit             = !ratio_difference[19];

    // The bracket's divisor is formed again on every step from registers that hold still
    // until the apply, and twice the span times the rounded quotient is built a bit a step,
    // since the span holds still too. The fifth step adds twice the span for the rounding,
    // or nothing where the quotient saturates at 15. A restart in between sets first_window,
    // which masks the result until the next search writes it again. No reset: the remainder,
    // count, quotient, move product and far_nearer are written on the first step, and
    // decide_fast on the decide cycle, and they are read only by an apply six cycles or more
    // after the decide cycle, or by a masked large_end.
    always_ff @(posedge ckr) begin
        if (ratio_first) ratio_count <= window_scaled;
        if (ratio_first || ratio_steps != 0) begin
            ratio_remainder <= (ratio_bit ? {ratio_difference[18:0], ratio_operand[2:0]} : ratio_operand) << 1;
            ratio_quotient  <= {ratio_quotient[2:0], ratio_bit};
            move_product    <= (ratio_first ? 11'd0 : move_product << 1) +
                               (!ratio_bit ? 11'd0 : !ratio_last ? 11'(span) :
                                ratio_quotient == 4'hf ? 11'd0 : 11'(span) << 1);
        end
        if (large_decide) decide_fast <= window_scaled > OVERSPEED_COUNT;
        if (ratio_first) far_nearer <= ratio_bit && ratio_difference != 0;
    end

    // held error and step count
    always_ff @(posedge ckr or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            decide_negative <= 1'b0;
            decide_size     <= '0;
            ratio_first     <= 1'b0;
            ratio_steps     <= '0;
        end else begin
            ratio_first <= large_decide;
            if (large_decide) begin
                decide_negative <= count_negative;
                decide_size     <= count_size;
            end
            if (ratio_first)            ratio_steps <= bracket_now ? 3'd4 : 3'd3;
            else if (ratio_steps != 0)  ratio_steps <= ratio_steps - 3'd1;
        end
    end

    // PERIOD LAW
    // A band step moves the period by a fixed amount, so below the target the linear step
    // is scaled by f_target / f_count, floored to a few values to keep the decision short.
    // The error over the count is four times that ratio less one, so its floor picks the value.
    always_comb begin
        if      (ratio_quotient >= 4'd12) law_eighths = 6'd32;
        else if (ratio_quotient >= 4'd8)  law_eighths = 6'd24;
        else if (ratio_quotient >= 4'd6)  law_eighths = 6'd20;
        else if (ratio_quotient >= 4'd4)  law_eighths = 6'd16;
        else if (ratio_quotient >= 4'd2)  law_eighths = 6'd12;
        else if (ratio_quotient == 4'd1)  law_eighths = 6'd10;
        else                              law_eighths = 6'd8;
    end

    // The law is registered. The quotient is final four cycles after the decide cycle,
    // the register takes it in the fifth and the gain product arrives with large_apply
    // in the sixth at the earliest, so a faster product needs this register removed. The
    // bracket takes its fifth step in that fifth cycle too.
    // It is rewritten on every cycle and read only by an apply or a masked large_end.
    logic [3:0] law_factor_next;
    logic [2:0] law_shift_next;

    always_ff @(posedge ckr) begin
        law_factor <= law_factor_next;
        law_shift  <= law_shift_next;
    end

    // The first step aims at 3/8 of the way, not 1/2, so a band step up to 2.6 times the
    // design one still lands below the target and well under 6.4 GHz.
    always_comb begin
        case ({first_window, law_eighths})
            {1'b1, 6'd8}:  {law_factor_next, law_shift_next} = {4'd3,  3'd3};     // 24
            {1'b1, 6'd10}: {law_factor_next, law_shift_next} = {4'd15, 3'd1};     // 30
            {1'b1, 6'd12}: {law_factor_next, law_shift_next} = {4'd9,  3'd2};     // 36
            {1'b1, 6'd16}: {law_factor_next, law_shift_next} = {4'd3,  3'd4};     // 48
            {1'b1, 6'd20}: {law_factor_next, law_shift_next} = {4'd15, 3'd2};     // 60
            {1'b1, 6'd24}: {law_factor_next, law_shift_next} = {4'd9,  3'd3};     // 72
            {1'b1, 6'd32}: {law_factor_next, law_shift_next} = {4'd3,  3'd5};     // 96
            {1'b0, 6'd8}:  {law_factor_next, law_shift_next} = {4'd1,  3'd5};     // 32
            {1'b0, 6'd10}: {law_factor_next, law_shift_next} = {4'd5,  3'd3};     // 40
            {1'b0, 6'd12}: {law_factor_next, law_shift_next} = {4'd3,  3'd4};     // 48
            {1'b0, 6'd16}: {law_factor_next, law_shift_next} = {4'd1,  3'd6};     // 64
            {1'b0, 6'd20}: {law_factor_next, law_shift_next} = {4'd5,  3'd4};     // 80
            {1'b0, 6'd24}: {law_factor_next, law_shift_next} = {4'd3,  3'd5};     // 96
            default:       {law_factor_next, law_shift_next} = {4'd1,  3'd7};     // 128
        endcase
    end

    // COARSE STEP
    // large_product is gain_coarse times |count error| / 32, so the product below is the
    // linear step times law_eighths, times 3 or 4, in units of 2^-17 bands. A gain product
    // past 2^23 is beyond any band, so the step saturates. Every factor is odd, so the
    // product's bits below the rounding bit are zero only where large_product's are.
    always_comb begin
        factor_subtract = law_factor == 4'd15;
        factor_base     = factor_subtract ? 27'(large_product[22:0]) << 4 : 27'(large_product[22:0]);
        case (law_factor)
            4'd3:    factor_addend = 27'(large_product[22:0]) << 1;
            4'd5:    factor_addend = 27'(large_product[22:0]) << 2;
            4'd9:    factor_addend = 27'(large_product[22:0]) << 3;
            4'd15:   factor_addend = ~27'(large_product[22:0]);
            default: factor_addend = '0;
        endcase
        factor_sum       = {factor_base, factor_subtract} + {factor_addend, factor_subtract};
        coarse_product   = 34'(factor_sum[27:1]) << law_shift;
        product_overflow = |large_product[30:23] || |coarse_product[33:24];
        product_sticky   = |(large_product[15:0] & (16'hffff >> law_shift));

        // Rounded half up on the signed step, so a negative step rounds its magnitude down
        // at exactly one half. The rounding bit is the carry of the coarse adder below. Under
        // one band the step stays at one while the error is above a quarter band, so a DCO
        // with a smaller band than the design one still ends within a band of the target.
        step_magnitude = product_overflow ? 7'd127 : coarse_product[23:17];
        step_round     = step_magnitude == 0 ? |coarse_product[16:15] :
                         coarse_product[16] && (!decide_negative || product_sticky) && step_magnitude != 7'd127;
        step_up        = decide_negative;
        if (decide_fast && (step_magnitude == 0 && !step_round || !step_up)) begin
            step_magnitude = 7'd0;
            step_round     = 1'b1;
            step_up        = 1'b1;
        end
        step_none = step_magnitude == 0 && !step_round;
    end

    // One adder moves the coarse word for both branches. A bracketed step lands between
    // the two bands, so only the linear step reaches the clamps.
    always_comb begin
        move         = 6'((move_product + 11'd16) >> 5);
        if (move == 0)    move = 6'd1;
        if (move >= span) move = span - 6'd1;
        coarse_up     = bracket_now ? far_above : step_up;
        coarse_offset = bracket_now ? {1'b0, move} : step_magnitude;
        coarse_carry  = !bracket_now && step_round;
        coarse_moved  = 8'(coarse_code) + (coarse_up ? 8'(coarse_offset) : ~8'(coarse_offset)) +
                        8'(coarse_carry ^ !coarse_up);
        if (coarse_moved[7])      coarse_choice = coarse_up ? 6'd63 : 6'd0;
        else if (coarse_moved[6]) coarse_choice = 6'd63;
        else                      coarse_choice = coarse_moved[5:0];
    end

    // The short first window only aims the search and never ends it, since its count
    // resolves 31 MHz. large_end is read on large_apply only.
    assign large_end  = !first_window && (decide_size == 0 ||
                                          (bracket_now ? span <= 6'd1 :
                                           step_none || (step_up ? coarse_code == 6'd63 : coarse_code == 6'd0)));
    assign large_rail = coarse_code == 6'd0 && !count_negative && count_error != 0 ||
                        coarse_code == 6'd63 && count_negative && window_scaled <= OVERSPEED_COUNT;

    // LOOP PRODUCT
    // Middle and Small never track in the same cycle, so one product serves both. It is
    // radix-4 Booth on the phase with a carry-save tree, written out because synthesis
    // would otherwise sum the partial products with a chain of carry adders. Each row
    // holds its sign inverted, and BOOTH_BIAS takes the inversions back out.
    localparam logic [31:0] BOOTH_BIAS = 32'h5556_0000;    // -(2^17 + 2^19 + ... + 2^31)

    logic [15:0]        product_gain;
    logic [15:0]        product_phase;
    logic [7:0]         booth_one;
    logic [7:0]         booth_two;
    logic [7:0]         booth_negative;
    logic [16:0]        booth_multiple[8];
    logic [31:0]        booth_row[9];
    logic [31:0]        level1_sum[3];      // carry-save tree, three rows into two
    logic [31:0]        level1_carry[3];
    logic [31:0]        level2_sum[2];
    logic [31:0]        level2_carry[2];
    logic [31:0]        level3_sum;
    logic [31:0]        level3_carry;
    logic [31:0]        level4_sum;
    logic [31:0]        level4_carry;
    logic signed [31:0] loop_product;

    assign product_gain  = small_track ? fine_gain : gain_medium;
    assign product_phase = small_track ? small_phase : 16'(middle_phase);

    always_comb begin
        logic [2:0] digit;
        for (int i = 0; i < 8; i++) begin
            digit             = {product_phase[2*i+1], product_phase[2*i], i == 0 ? 1'b0 : product_phase[2*i-1]};
            booth_one[i]      = digit[1] ^ digit[0];
            booth_two[i]      = digit == 3'b100 || digit == 3'b011;
            booth_negative[i] = digit[2] && digit[1:0] != 2'b11;
            booth_multiple[i] = ({17{booth_one[i]}} & {1'b0, product_gain}) |
                                ({17{booth_two[i]}} & {product_gain, 1'b0});
            booth_row[i]      = 32'({!booth_negative[i], booth_multiple[i] ^ {17{booth_negative[i]}}}) << (2 * i);
            if (i > 0) booth_row[i][2*i-2] = booth_negative[i-1];
        end
        booth_row[8] = BOOTH_BIAS | (32'(booth_negative[7]) << 14);
    end

    function automatic logic [63:0] compress(input logic [31:0] a, input logic [31:0] b, input logic [31:0] c);
        return {(a & b | a & c | b & c) << 1, a ^ b ^ c};
    endfunction

    assign {level1_carry[0], level1_sum[0]} = compress(booth_row[0], booth_row[1], booth_row[2]);
    assign {level1_carry[1], level1_sum[1]} = compress(booth_row[3], booth_row[4], booth_row[5]);
    assign {level1_carry[2], level1_sum[2]} = compress(booth_row[6], booth_row[7], booth_row[8]);
    assign {level2_carry[0], level2_sum[0]} = compress(level1_sum[0], level1_carry[0], level1_sum[1]);
    assign {level2_carry[1], level2_sum[1]} = compress(level1_carry[1], level1_sum[2], level1_carry[2]);
    assign {level3_carry, level3_sum}       = compress(level2_sum[0], level2_carry[0], level2_sum[1]);
    assign {level4_carry, level4_sum}       = compress(level3_sum, level3_carry, level2_carry[1]);
    assign loop_product = level4_sum + level4_carry;

    // MEDIUM WORD FROM PHASE
    // A positive phase error means a slow DCO, and a lower code is a faster one. The word
    // is 64 less the product rounded at 2^14, taken as one sum on the inverted product.
    logic signed [32:0] medium_offset;
    logic signed [18:0] medium_sum;
    logic [6:0]         medium_next;

    always_comb begin
        medium_offset = ~33'(loop_product) + 33'sd1056768;    // 2^20 + 2^13
        medium_sum    = medium_offset[32:14];
        if (medium_sum < 0)         medium_next = 7'd0;
        else if (medium_sum > 127)  medium_next = 7'd127;
        else                        medium_next = medium_sum[6:0];
    end

    // FINE WORD FROM PHASE
    // Proportional 9/128 and integral 2^-11 on the phase, scaled by the calibrated
    // fine gain, hold 4.3 MHz with the three-cycle latency. The integrator saturates at
    // 0 and 128, and a recentring step can leave it up to 8 past either, so 31 bits hold it.
    logic signed [30:0] integrator;
    logic signed [32:0] integrator_sum;
    logic signed [30:0] integrator_next;
    logic signed [39:0] fine_biased;
    logic [6:0]         fine_next;

    // DITHER
    // First-order error feedback on the fine word's fraction. The last residue replaces
    // the rounding half, so the rounding adder is the quantiser. The residue is added to
    // the registered integrator beside the loop product, off the loop path, and only the
    // integrator's bits from 14 up take part. That sum wraps at 21 bits as a signed value
    // less one half, which only a recentred integrator below zero can reach.
    localparam int DITHER_BITS = 8;

    logic [DITHER_BITS-1:0] dither_residue;
    logic [20:0]            base_sum;
    logic signed [21:0]     base_high;      // with the rounding half

    assign base_sum  = {1'b0, {3{integrator[30]}}, integrator[30:14]} +
                       (dither_enable ? 21'(dither_residue) : 21'd128);
    assign base_high = {base_sum[20] & base_sum[7], base_sum};

    always_comb begin
        integrator_sum = 33'(integrator) - 33'(loop_product);
        if (integrator_sum < 0)                    integrator_next = '0;
        else if (integrator_sum >= INTEGRATOR_MAX) integrator_next = 31'(INTEGRATOR_MAX - 1);
        else                                       integrator_next = integrator_sum[30:0];
        fine_biased = {{4{base_high[21]}}, base_high, integrator[13:0]} - (40'(loop_product) <<< 7) -
                      (40'(loop_product) <<< 4);
        if (fine_biased < 0)              fine_next = 7'd0;
        else if (|fine_biased[38:29])     fine_next = 7'd127;
        else                              fine_next = fine_biased[28:22];
    end

    // DRIFT RECENTRING
    // While locked, an integrator that stays outside 32 to 96 for 64 cycles hands one
    // medium LSB to the medium word and takes eight fine LSBs from the integrator and the
    // fine word on the same edge. Eight is the designed capacitance ratio, which calibration
    // already takes as K_M / K_F, so the ratio needs no division.
    localparam logic [6:0] RECENTRE_LOW    = 7'd32;
    localparam logic [6:0] RECENTRE_HIGH   = 7'd96;
    localparam logic [5:0] RECENTRE_CYCLES = 6'd63;       // one less than the cycles away
    localparam logic [6:0] FINE_PER_MEDIUM = 7'd8;
    localparam logic signed [30:0] RECENTRE_MOVE = 31'sd8 <<< FRACTION;

    logic [6:0] integrator_whole;
    logic       fine_high;          // the DCO wants more medium capacitance
    logic       fine_low;
    logic [5:0] recentre_count;
    logic       recentre_due;
    logic       recentre_step;
    logic       recentre_up;        // the step raises the medium word
    logic       recentre_apply;
    logic [6:0] fine_recentred;

    assign integrator_whole = integrator[FRACTION+6:FRACTION];
    assign fine_high        = integrator_whole > RECENTRE_HIGH;
    assign fine_low         = integrator_whole < RECENTRE_LOW;
    assign recentre_due     = recentre_enable && locked && small_track && recentre_count == RECENTRE_CYCLES &&
                              (fine_high && medium_code != 7'd127 || fine_low && medium_code != 7'd0);

    // The decision is registered and the step takes the next Small update's place, so
    // its select comes straight from a flop. A step whose next cycle has no Small update
    // is dropped, and the count starts again.
    assign recentre_apply = recentre_step && small_track;

    always_comb begin
        if (recentre_up) fine_recentred = (fine_code < FINE_PER_MEDIUM) ? 7'd0 : fine_code - FINE_PER_MEDIUM;
        else             fine_recentred = (fine_code > 7'd127 - FINE_PER_MEDIUM) ? 7'd127 : fine_code + FINE_PER_MEDIUM;
    end

    always_ff @(posedge ckr or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            recentre_count <= '0;
            recentre_step  <= 1'b0;
        end else begin
            recentre_step <= recentre_due;
            if (!recentre_enable || !locked || !(fine_high || fine_low))
                recentre_count <= '0;
            else if (small_track)
                recentre_count <= recentre_count + 6'd1;
        end
    end

    // The direction is written with the step that reads it.
    always_ff @(posedge ckr) begin
        if (recentre_due) recentre_up <= fine_high;
    end

    // The residue follows the fine word, so it holds on a recentring step. Its reset is
    // the first dithered update's rounding half.
    always_ff @(posedge ckr or negedge rst_sync_n) begin
        if (!rst_sync_n)
            dither_residue <= '0;
        else if (dither_enable && small_track && !recentre_apply)
            dither_residue <= fine_biased[FRACTION-1 -: DITHER_BITS];
    end

    // SEARCH AND INTEGRATOR STATE
    always_ff @(posedge ckr or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rv_previous     <= '0;
            rv_step_last    <= '0;
            rv_step_second  <= '0;
            rv_step_third   <= '0;
            window_count    <= '0;
            bracketed       <= 1'b0;
            first_window    <= 1'b1;
            medium_railed   <= 1'b0;
        end else begin
            if (advance) begin
                rv_previous    <= stage_rv;
                rv_step_last   <= rv_step;
                rv_step_second <= rv_step_last;
                rv_step_third  <= rv_step_second;
            end
            if (large_start) begin
                first_window <= 1'b1;
                bracketed    <= 1'b0;
            end
            if (window_clear) window_count <= '0;
            if (window_add) window_count <= window_total;
            if (large_apply) begin
                first_window <= 1'b0;
                if (sign_change) bracketed <= 1'b1;
            end
            if (middle_track && (medium_next == 7'd0 || medium_next == 7'd127)) medium_railed <= 1'b1;
            if (handover || reacquire || large_decide) medium_railed <= 1'b0;
        end
    end

    // The previous window is read only behind !first_window, which the apply that writes it
    // clears, and the far side only once bracketed or sign_change selects it. The integrator
    // is written by the preset or the handover before the first Small update reads it, and
    // lock stays low until then, so the recentring count never counts on it either.
    always_ff @(posedge ckr) begin
        if (large_apply) begin
            previous_negative <= decide_negative;
            previous_size     <= decide_size;
            previous_coarse   <= coarse_code;
            if (sign_change) begin
                other_coarse <= previous_coarse;
                other_size   <= previous_size;
            end
        end
        if (hold && preset_start) integrator <= 31'($unsigned(preset_integrator)) <<< (FRACTION - 8);
        if (handover) integrator <= 31'sd64 <<< FRACTION;
        if (recentre_apply)   integrator <= recentre_up ? integrator - RECENTRE_MOVE : integrator + RECENTRE_MOVE;
        else if (small_track) integrator <= integrator_next;
    end

    // DCO WORDS
    // These reset on rst_n itself, not on the synchronised reset, because the DCO must
    // run (every bank on) before any CKR edge exists.
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            coarse_code <= '1;
            medium_code <= '1;
            fine_code   <= '1;
            band        <= '1;
        end else begin
            if (hold) begin
                if (preset_start) begin
                    coarse_code <= preset_coarse;
                    band        <= preset_coarse;
                    medium_code <= preset_medium;
                    fine_code   <= preset_fine;
                end else begin
                    medium_code <= 7'd64;
                    fine_code   <= 7'd64;
                end
            end else if (override) begin
                coarse_code <= override_coarse;
                medium_code <= override_medium;
                fine_code   <= override_fine;
            // After a bank test the coarse word still holds the test's last base.
            end else if (reacquire) begin
                coarse_code <= band;
                medium_code <= 7'd64;
                fine_code   <= 7'd64;
            end else if (large_apply) begin
                if (large_end) begin
                    if (bracket_now && far_nearer) begin
                        coarse_code <= far_coarse;
                        band        <= far_coarse;
                    end
                end else begin
                    coarse_code <= coarse_choice;
                    band        <= coarse_choice;
                end
            end else if (handover) begin
                coarse_code <= band;
                medium_code <= handover_medium;
                fine_code   <= 7'd64;
            // Past a rail the raw phase wraps within a few cycles and would swing the word to
            // the other rail, above 6.4 GHz on a high band, so a railed word stays put.
            end else if (middle_track && !medium_railed) begin
                medium_code <= medium_next;
            end else if (recentre_apply) begin
                medium_code <= recentre_up ? medium_code + 7'd1 : medium_code - 7'd1;
                fine_code   <= fine_recentred;
            end else if (small_track) begin
                fine_code <= fine_next;
            end
        end
    end

endmodule
