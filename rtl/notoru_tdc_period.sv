// One CKV period sample from the decoded TDC edges and the level history, in taps.
module notoru_tdc_period #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] level,
    input  logic            rise_found,
    input  logic [5:0]      rise_tap,
    input  logic            fall_found,
    input  logic [5:0]      fall_tap,
    output logic            valid,
    output logic            full,         // three edges, so no half-period fallback
    output logic [6:0]      period
);

    // FIRST TWO EDGES
    // Edges alternate in sign, so the first two are the nearest rise and fall, and
    // the rise comes first when CKV is high at FREF.
    logic       rise_first;
    logic [5:0] first_tap;
    logic [5:0] second_tap;

    assign rise_first = level[0];
    assign first_tap  = rise_first ? rise_tap : fall_tap;
    assign second_tap = rise_first ? fall_tap : rise_tap;

    // THIRD EDGE
    // The nearest edge above the second is marked by an OR chain and read as a
    // thermometer. The search has the whole CKR cycle, unlike the decoder's.
    logic [TAPS-2:0] beyond;
    logic [TAPS-2:0] beyond_upto;
    logic            seen;
    logic [5:0]      third_tap;

    always_comb begin
        seen = 1'b0;
        for (int i = 0; i < TAPS - 1; i++) begin
            beyond[i]      = (level[i] ^ level[i+1]) && 6'(i) > second_tap;
            seen           = seen | beyond[i];
            beyond_upto[i] = seen;
        end
        for (int j = 0; j < 6; j++) begin
            third_tap[j] = 1'b0;
            for (int low = 1 << j; low < TAPS; low += 2 << j)
                third_tap[j] = third_tap[j] | ~beyond_upto[low-1] &
                               (low + (1 << j) < TAPS ? beyond_upto[low+(1<<j)-1] : 1'b1);
        end
    end

    // FULL PERIOD, ELSE TWICE THE HALF PERIOD
    // The half-period fallback alternates between high and low time as FREF sweeps
    // the CKV phase, so its average does not depend on the duty cycle.
    assign valid      = rise_found && fall_found;
    assign full       = valid && beyond_upto[TAPS-2];

    always_comb begin
        if (full)       period = 7'(third_tap - first_tap);
        else if (valid) period = {second_tap - first_tap, 1'b0};
        else            period = '0;
    end

endmodule
