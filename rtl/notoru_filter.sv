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
    input  logic [15:0]        gain_coarse,        // F_ref / K_C at this FCW, UQ12.4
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
    input  logic               middle_track,
    input  logic               handover,
    input  logic [6:0]         handover_medium,
    input  logic               small_track,
    input  logic               reacquire,
    input  logic               override,           // words from the bank test, loop open
    input  logic [5:0]         override_coarse,
    input  logic [6:0]         override_medium,
    input  logic [6:0]         override_fine,

    output logic [5:0]         coarse_code,
    output logic [6:0]         medium_code,
    output logic [6:0]         fine_code,
    output logic [10:0]        window_total,       // CKV cycles counted in this window
    output logic               window_short,       // this is the short first window of a search
    output logic               large_end,          // the decision ends Large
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
    localparam logic signed [41:0] INTEGRATOR_MAX = 42'sd128 <<< FRACTION;

    // LARGE: COUNT OVER A WINDOW
    logic [7:0]         rv_previous;
    logic [7:0]         rv_step;
    logic [7:0]         rv_step_last;
    logic [7:0]         rv_step_second;
    logic [7:0]         rv_step_third;
    logic [10:0]        window_count;
    logic [10:0]        window_scaled;      // as if counted over 32 cycles
    logic signed [22:0] count_error;        // counts, 7 fraction bits
    logic signed [22:0] previous_error;
    logic [22:0]        count_magnitude;
    logic signed [39:0] coarse_product;
    logic signed [39:0] coarse_linear;
    logic [5:0]         law_eighths;        // f_target / f_count, floored, in eighths
    logic signed [39:0] coarse_step;
    logic signed [39:0] coarse_target;
    logic [5:0]         coarse_next;
    logic [5:0]         previous_coarse;
    logic [5:0]         band;               // coarse word kept through the bank test
    logic               first_window;
    logic               sign_change;
    logic               bracketed;          // a sign change has been seen in this search
    logic [5:0]         other_coarse;       // the band on the far side of the target
    logic signed [22:0] other_error;
    logic               bracket_now;
    logic [5:0]         far_coarse;
    logic signed [22:0] far_error;
    logic [22:0]        far_magnitude;
    logic [5:0]         span;
    logic [23:0]        error_sum;
    logic [4:0]         sixteenths;
    logic [9:0]         move_product;
    logic [5:0]         move;
    logic [5:0]         bracket_next;
    logic [5:0]         coarse_choice;
    logic               medium_railed;      // the medium word reached a rail in this Middle gear

    assign rv_step      = stage_rv - rv_previous;
    assign window_total  = window_count + {3'd0, rv_step};
    assign window_short  = first_window;
    assign window_scaled = !first_window        ? window_total :
                           window_total > 11'd511 ? 11'd2047 : window_total << 2;
    assign ckv_fast      = 10'(rv_step) + 10'(rv_step_last) >= OVERSPEED_PAIR ||
                           10'(rv_step) + 10'(rv_step_last) + 10'(rv_step_second) + 10'(rv_step_third) >=
                           OVERSPEED_FOUR;

    // A band step moves the period by a fixed amount, so below the target the linear step
    // is scaled by f_target / f_count, floored to a few values to keep the decision short.
    always_comb begin
        if      (32'(window_scaled) * 32'd32 <= 32'(fcw) * 32'd2) law_eighths = 6'd32;
        else if (32'(window_scaled) * 32'd24 <= 32'(fcw) * 32'd2) law_eighths = 6'd24;
        else if (32'(window_scaled) * 32'd20 <= 32'(fcw) * 32'd2) law_eighths = 6'd20;
        else if (32'(window_scaled) * 32'd16 <= 32'(fcw) * 32'd2) law_eighths = 6'd16;
        else if (32'(window_scaled) * 32'd12 <= 32'(fcw) * 32'd2) law_eighths = 6'd12;
        else if (32'(window_scaled) * 32'd10 <= 32'(fcw) * 32'd2) law_eighths = 6'd10;
        else                                                       law_eighths = 6'd8;
    end

    always_comb begin
        count_error    = $signed({3'd0, fcw, 5'd0}) - $signed({5'd0, window_scaled, 7'd0});
        coarse_linear  = $signed({1'b0, gain_coarse}) * count_error;
        // The first step aims at 3/8 of the way, not 1/2, so a band step up to 2.6 times the
        // design one still lands below the target and well under 6.4 GHz.
        coarse_product = (coarse_linear * $signed({1'b0, law_eighths}) * (first_window ? 40'sd3 : 40'sd4)) >>> 5;
        coarse_step    = (coarse_product + 40'sd65536) >>> 17;
        // Keep stepping while the error is above a quarter band, so a DCO with a smaller
        // band than the design one still ends within a band of the target.
        if (coarse_step == 0 && coarse_product >= 40'sd32768)  coarse_step = 40'sd1;
        if (coarse_step == 0 && coarse_product <= -40'sd32768) coarse_step = -40'sd1;
        if (window_scaled > OVERSPEED_COUNT && coarse_step > -1) coarse_step = -40'sd1;
        coarse_target  = $signed({34'd0, coarse_code}) - coarse_step;
        if (coarse_target < 0)       coarse_next = 6'd0;
        else if (coarse_target > 63) coarse_next = 6'd63;
        else                         coarse_next = coarse_target[5:0];
    end

    assign count_magnitude    = count_error[22] ? 23'(-count_error) : 23'(count_error);
    assign sign_change        = !first_window && (count_error[22] != previous_error[22]) && count_error != 0;

    // BRACKET
    // Once the target lies between two bands, the next band is interpolated between them on
    // the two counts, because a band step larger than the design one can put the first
    // crossing many bands past the target. The search ends when the two bands are neighbours.
    assign bracket_now   = bracketed || sign_change;
    assign far_coarse    = sign_change ? previous_coarse : other_coarse;
    assign far_error     = sign_change ? previous_error : other_error;
    assign far_magnitude = far_error[22] ? 23'(-far_error) : 23'(far_error);
    assign span          = (far_coarse > coarse_code) ? far_coarse - coarse_code : coarse_code - far_coarse;
    assign error_sum     = 24'(count_magnitude) + 24'(far_magnitude);

    always_comb begin
        sixteenths = '0;
        for (int k = 1; k < 16; k++)
            if (29'(count_magnitude) * 29'd32 >= 29'(error_sum) * 29'(2 * k - 1)) sixteenths = 5'(k);
        move_product = 10'(span) * 10'(sixteenths) + 10'd8;
        move         = 6'(move_product >> 4);
        if (move == 0)           move = 6'd1;
        if (move >= span)        move = span - 6'd1;
        bracket_next  = (far_coarse > coarse_code) ? coarse_code + move : coarse_code - move;
        coarse_choice = bracket_now ? bracket_next : coarse_next;
    end

    // The short first window only aims the search and never ends it, since its count
    // resolves 31 MHz.
    assign large_end          = !first_window && (count_error == 0 ||
                                                  (bracket_now ? span <= 6'd1 : coarse_next == coarse_code));
    assign large_rail         = coarse_code == 6'd0 && !count_error[22] && count_error != 0 ||
                                coarse_code == 6'd63 && count_error[22] && window_scaled <= OVERSPEED_COUNT;

    // MEDIUM WORD FROM PHASE
    // A positive phase error means a slow DCO, and a lower code is a faster one.
    logic signed [31:0] medium_product;
    logic signed [31:0] medium_offset;
    logic signed [31:0] medium_sum;
    logic [6:0]         medium_next;

    always_comb begin
        medium_product = $signed({1'b0, gain_medium}) * middle_phase;
        medium_offset  = (medium_product + 32'sd8192) >>> 14;
        medium_sum     = 32'sd64 - medium_offset;
        if (medium_sum < 0)         medium_next = 7'd0;
        else if (medium_sum > 127)  medium_next = 7'd127;
        else                        medium_next = medium_sum[6:0];
    end

    // FINE WORD FROM PHASE
    // Proportional 9/128 and integral 2^-11 on the phase, scaled by the calibrated
    // fine gain, hold 4.3 MHz with the three-cycle latency.
    logic signed [33:0] integrator;
    logic signed [41:0] fine_product;
    logic signed [41:0] integrator_sum;
    logic signed [33:0] integrator_next;
    logic signed [41:0] fine_sum;
    logic signed [41:0] fine_rounded;
    logic [6:0]         fine_next;

    always_comb begin
        fine_product   = 42'($signed({1'b0, fine_gain}) * small_phase);
        integrator_sum = 42'(integrator) - fine_product;
        if (integrator_sum < 0)                    integrator_next = '0;
        else if (integrator_sum >= INTEGRATOR_MAX) integrator_next = 34'(INTEGRATOR_MAX - 1);
        else                                       integrator_next = integrator_sum[33:0];
        fine_sum     = 42'(integrator) - 9 * (fine_product <<< 4);
        fine_rounded = (fine_sum + (42'sd1 <<< (FRACTION - 1))) >>> FRACTION;
        if (fine_rounded < 0)        fine_next = 7'd0;
        else if (fine_rounded > 127) fine_next = 7'd127;
        else                         fine_next = fine_rounded[6:0];
    end

    // SEARCH AND INTEGRATOR STATE
    always_ff @(posedge ckr or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rv_previous     <= '0;
            rv_step_last    <= '0;
            rv_step_second  <= '0;
            rv_step_third   <= '0;
            window_count    <= '0;
            previous_error  <= '0;
            previous_coarse <= '0;
            bracketed       <= 1'b0;
            other_coarse    <= '0;
            other_error     <= '0;
            first_window    <= 1'b1;
            medium_railed   <= 1'b0;
            integrator      <= '0;
        end else begin
            if (hold && preset_start) integrator <= 34'($unsigned(preset_integrator)) <<< (FRACTION - 8);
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
            if (large_decide) begin
                previous_error  <= count_error;
                previous_coarse <= coarse_code;
                first_window    <= 1'b0;
                if (sign_change) begin
                    bracketed    <= 1'b1;
                    other_coarse <= previous_coarse;
                    other_error  <= previous_error;
                end
            end
            if (middle_track && (medium_next == 7'd0 || medium_next == 7'd127)) medium_railed <= 1'b1;
            if (handover || reacquire || large_decide) medium_railed <= 1'b0;
            if (handover) integrator <= 34'sd64 <<< FRACTION;
            if (small_track) integrator <= integrator_next;
        end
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
            end else if (large_decide) begin
                if (large_end) begin
                    if (bracket_now && count_magnitude > far_magnitude) begin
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
            end else if (small_track) begin
                fine_code <= fine_next;
            end
        end
    end

endmodule
