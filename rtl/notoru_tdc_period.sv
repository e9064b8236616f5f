// One CKV period sample from the decoded TDC edges, in taps.
module notoru_tdc_period #(
    parameter int TAPS = 48
) (
    input  logic            rise_found,
    input  logic [5:0]      rise_tap,
    input  logic            fall_found,
    input  logic [5:0]      fall_tap,
    input  logic [TAPS-2:0] beyond,       // edges past the nearest rise and fall
    output logic            valid,
    output logic            full,         // three edges, so no half-period fallback
    output logic [6:0]      period
);

    localparam int STRIDES = $clog2(TAPS - 1);

    // THIRD EDGE
    logic [TAPS-2:0] beyond_below;
    logic [TAPS-2:0] third_nearest;
    logic [5:0]      third_tap;

    always_comb begin
        beyond_below = beyond << 1;
        for (int stride = 0; stride < STRIDES; stride++)
            beyond_below = beyond_below | (beyond_below << (1 << stride));
        third_nearest = beyond & ~beyond_below;
        third_tap = '0;
        for (int i = 0; i < TAPS - 1; i++)
            if (third_nearest[i]) third_tap = third_tap | 6'(i);
    end

    // FULL PERIOD, ELSE TWICE THE HALF PERIOD
    // Edges alternate in sign, so the first two are the nearest rise and fall. The
    // half-period fallback alternates between high and low time as FREF sweeps the
    // CKV phase, so its average does not depend on the duty cycle.
    logic       rise_first;
    logic [5:0] first_tap;
    logic [5:0] second_tap;

    assign rise_first = rise_tap < fall_tap;
    assign first_tap  = rise_first ? rise_tap : fall_tap;
    assign second_tap = rise_first ? fall_tap : rise_tap;
    assign valid      = rise_found && fall_found;
    assign full       = |beyond;

    always_comb begin
        if (full)       period = 7'(third_tap - first_tap);
        else if (valid) period = {second_tap - first_tap, 1'b0};
        else            period = '0;
    end

endmodule
