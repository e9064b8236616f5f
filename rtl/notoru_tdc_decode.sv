// TDC decoder: the last CKV rise and fall before FREF from the level history.
module notoru_tdc_decode #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] level,        // CKV level, bubbles removed
    output logic            rise_found,
    output logic [6:0]      rise_half,    // time from the last CKV rise to FREF, half taps
    output logic            fall_found,
    output logic [6:0]      fall_half,
    output logic [TAPS-2:0] beyond        // edges with a rise and a fall nearer FREF
);

    // NEAREST RISE AND FALL
    // Tap i is older than tap i-1, so a rise sits where tap i is high and tap i+1 low.
    // The nearest edge is the lowest such i. A prefix OR leaves it one-hot, because
    // the search has only the 1.2 ns CKR low phase.
    localparam int STRIDES = $clog2(TAPS - 1);

    logic [TAPS-2:0] rise_at;
    logic [TAPS-2:0] fall_at;
    logic [TAPS-2:0] rise_below;
    logic [TAPS-2:0] fall_below;
    logic [TAPS-2:0] rise_nearest;
    logic [TAPS-2:0] fall_nearest;
    logic [5:0]      rise_tap;
    logic [5:0]      fall_tap;

    always_comb begin
        for (int i = 0; i < TAPS - 1; i++) begin
            rise_at[i] = level[i] & ~level[i+1];
            fall_at[i] = ~level[i] & level[i+1];
        end
        rise_below = rise_at << 1;
        fall_below = fall_at << 1;
        for (int stride = 0; stride < STRIDES; stride++) begin
            rise_below = rise_below | (rise_below << (1 << stride));
            fall_below = fall_below | (fall_below << (1 << stride));
        end
        rise_nearest = rise_at & ~rise_below;
        fall_nearest = fall_at & ~fall_below;
        rise_tap = '0;
        fall_tap = '0;
        for (int i = 0; i < TAPS - 1; i++) begin
            if (rise_nearest[i]) rise_tap = rise_tap | 6'(i);
            if (fall_nearest[i]) fall_tap = fall_tap | 6'(i);
        end
    end

    // Edges alternate in sign, so an edge with a rise and a fall below it is the
    // third edge or a later one. The period search takes the nearest of them.
    assign beyond = (rise_at | fall_at) & rise_below & fall_below;

    // The half-tap time of tap pair i is 2i + 1, and the tap is zero without an edge.
    assign rise_found = |rise_at;
    assign fall_found = |fall_at;
    assign rise_half  = {rise_tap, rise_found};
    assign fall_half  = {fall_tap, fall_found};

endmodule
