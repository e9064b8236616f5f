// Phase detector: R_r - R_v + epsilon from the counter, the upper counter and the TDC.
module notoru_phase_detector #(
    parameter int TAPS = 48
) (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               q2,
    input  logic [2:0]         s,
    input  logic [TAPS-1:0]    t,
    input  logic               running,
    input  logic               preset_start,
    input  logic [14:0]        fcw,                // UQ8.7, the word in use
    input  logic [10:0]        tv,                 // taps, UQ7.4
    input  logic [15:0]        preset_reciprocal,  // 2^22 / preset T_V
    input  logic               advance,            // take this cycle's phase as the previous one
    input  logic               align,              // with advance: make this cycle read align_target
    input  logic [14:0]        align_target,       // UI, SQ7.7
    input  logic               unwrap,             // with advance: update the unwrapped phase

    output logic               stage_valid,
    output logic [7:0]         stage_rv,
    output logic signed [14:0] middle_phase,       // raw phase with one-cycle steps removed
    output logic signed [15:0] unwrapped_next,     // UI, SQ8.7
    output logic signed [15:0] unwrapped,
    output logic               period_valid,
    output logic               period_full,        // the sample holds a whole period
    output logic [6:0]         period_sample       // taps
);

    // CAPTURE ON CKR FALL
    // The counter block updates s just after the CKR pin rises, which would race
    // the clock tree of a rising-edge capture, so s and t are taken on the fall.
    // The majority vote goes ahead of the capture, where t has most of the high
    // phase, so the edge search after it fits the 1.2 ns low phase.
    logic [2:0]      s_capture;        // no reset, written on every CKR fall
    logic [TAPS-1:0] level_now;
    logic [TAPS-1:0] level;            // no reset, written on every CKR fall

    notoru_tdc_level #(.TAPS(TAPS)) tdc_level (
        .taps (t),
        .level(level_now)
    );

    always_ff @(negedge ckr) begin
        s_capture <= s;
        level     <= level_now;
    end

    // VARIABLE PHASE
    logic [4:0] upper;

    notoru_upper_counter upper_counter (
        .q2   (q2),
        .ckr  (ckr),
        .rst_n(rst_n),
        .s    (s_capture),
        .upper(upper)
    );

    // TDC DECODE
    logic            rise_found;
    logic [6:0]      rise_half;
    logic            fall_found;
    logic [6:0]      fall_half;

    notoru_tdc_decode #(.TAPS(TAPS)) tdc_decode (
        .level     (level),
        .rise_found(rise_found),
        .rise_half (rise_half),
        .fall_found(fall_found),
        .fall_half (fall_half)
    );

    // STAGE 1
    // The stage registers other than stage_valid have no reset. They are written on
    // every CKR rise, and stage_valid is low until they hold a sample of the run.
    logic            stage_rise_found;
    logic [5:0]      stage_rise_tap;
    logic            stage_fall_found;
    logic [5:0]      stage_fall_tap;
    logic [TAPS-1:0] stage_level;
    logic [14:0]     stage_base;       // R_r - R_v + 1, UI, UQ8.7
    logic [14:0]     rr;               // R_r + 1, so that epsilon needs no constant

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            stage_valid <= 1'b0;
            rr          <= 15'd128;
        end else begin
            stage_valid <= running;
            rr          <= rr + fcw;
        end
    end

    always_ff @(posedge ckr) begin
        stage_rv         <= {upper, s_capture};
        stage_base       <= rr - {upper, s_capture, 7'd0};
        stage_rise_found <= rise_found;
        stage_rise_tap   <= rise_half[6:1];
        stage_fall_found <= fall_found;
        stage_fall_tap   <= fall_half[6:1];
        stage_level      <= level;
    end

    notoru_tdc_period #(.TAPS(TAPS)) tdc_period (
        .level     (stage_level),
        .rise_found(stage_rise_found),
        .rise_tap  (stage_rise_tap),
        .fall_found(stage_fall_found),
        .fall_tap  (stage_fall_tap),
        .valid     (period_valid),
        .full      (period_full),
        .period    (period_sample)
    );

    // RECIPROCAL OF T_V
    // A preset start loads the reciprocal kept with the preset, because the unit takes
    // eight cycles and the loop aligns its phase on the second reference cycle. The unit
    // then works it out again from the T_V in use.
    logic [15:0] tv_reciprocal;        // 2^22 / T_V

    notoru_reciprocal reciprocal_unit (
        .clk       (ckr),
        .rst_n     (rst_n),
        .tv        (tv),
        .load      (!running && preset_start),
        .preset    (preset_reciprocal),
        .ready     (),
        .reciprocal(tv_reciprocal)
    );

    // NORMALISED FRACTION
    // epsilon = 1 - dt_r / T_V. Without a rise in the chain the last fall stands in,
    // half a period later, and without either edge dt_r is half a period. The 1
    // is carried in stage_base.
    logic [6:0]  edge_half;               // half taps
    logic [22:0] edge_product;
    logic [11:0] ratio_wide;              // UI, UQ5.7
    logic [7:0]  ratio;                   // saturated at 255
    logic [14:0] base_epsilon;            // R_r - R_v + epsilon, UI, UQ8.7

    assign edge_half    = {stage_rise_found ? stage_rise_tap : stage_fall_tap, 1'b1};
    assign edge_product = 23'(edge_half) * 23'(tv_reciprocal);

    always_comb begin
        if (stage_rise_found)      ratio_wide = 12'(edge_product >> 12);
        else if (stage_fall_found) ratio_wide = 12'(edge_product >> 12) + 12'd64;
        else                       ratio_wide = 12'd64;
        ratio = (ratio_wide > 12'd255) ? 8'd255 : ratio_wide[7:0];
    end

    assign base_epsilon = stage_base - 15'(ratio);

    // PHASE ERROR
    logic [14:0]        phase_offset;
    logic signed [14:0] raw_phase;        // UI, SQ7.7, wraps at 128 UI
    logic signed [14:0] raw_previous;
    logic signed [14:0] raw_step;
    logic [15:0]        unwrapped_sum;
    logic               step_negative;

    assign raw_phase = $signed(base_epsilon + phase_offset);
    assign raw_step  = raw_phase - raw_previous;

    // The step added is 7 bits, so the sum can pass a rail only by overflow.
    assign step_negative = raw_step[6];
    assign unwrapped_sum = unwrapped + 16'($signed(raw_step[6:0]));

    always_comb begin
        if (!unwrapped[15] && !step_negative && unwrapped_sum[15])     unwrapped_next = 16'sh7fff;
        else if (unwrapped[15] && step_negative && !unwrapped_sum[15]) unwrapped_next = 16'sh8000;
        else                                                           unwrapped_next = $signed(unwrapped_sum);
    end

    // MIDDLE STEP FILTER
    // A one-cycle jump of about 1 UI is the retimer and TDC disagreeing on an edge
    // next to FREF. The previous value is used for that cycle only.
    logic step_held;
    logic step_is_glitch;

    assign step_is_glitch = !step_held && (raw_step >= 15'sd64 && raw_step <= 15'sd192 ||
                                           raw_step <= -15'sd64 && raw_step >= -15'sd192);
    assign middle_phase   = step_is_glitch ? raw_previous : raw_phase;

    // HISTORY AND ALIGNMENT
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            phase_offset <= '0;
            raw_previous <= '0;
            step_held    <= 1'b0;
            unwrapped    <= '0;
        end else if (advance) begin
            if (align) begin
                phase_offset <= align_target - base_epsilon;
                raw_previous <= $signed(align_target);
                step_held    <= 1'b0;
            end else begin
                raw_previous <= raw_phase;
                step_held    <= step_is_glitch;
            end
            if (unwrap) unwrapped <= align ? 16'($signed(align_target)) : unwrapped_next;
        end
    end

endmodule
