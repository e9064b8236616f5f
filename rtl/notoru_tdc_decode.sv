// TDC decoder: the last CKV rise and fall before FREF from the level history.
module notoru_tdc_decode #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] level,        // CKV level, bubbles removed
    output logic            rise_found,
    output logic [6:0]      rise_half,    // time from the last CKV rise to FREF, half taps
    output logic            fall_found,
    output logic [6:0]      fall_half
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

    // The half-tap time of tap pair i is 2i + 1.
    assign rise_found = |rise_at;
    assign fall_found = |fall_at;
    assign rise_half  = rise_found ? {rise_tap, 1'b1} : 7'd0;
    assign fall_half  = fall_found ? {fall_tap, 1'b1} : 7'd0;

endmodule
