// TDC decoder: the last CKV rise and fall before FREF from the level history.
module notoru_tdc_decode #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] level,        // CKV level, bubbles removed
    output logic            rise_found,
    output logic [6:0]      rise_half,    // time from the last CKV rise to FREF, half taps, with rise_found
    output logic            fall_found,
    output logic [6:0]      fall_half
);

    // NEAREST RISE AND FALL
    // Tap i is older than tap i-1, so a rise sits where tap i is high and tap i+1 low.
    // The nearest edge is the lowest such i. A prefix OR marks every tap pair at or
    // above it, and the count of unmarked pairs is read from that thermometer
    // directly, because the search has only the 1.2 ns CKR low phase.
    localparam int STRIDES = $clog2(TAPS - 1);

    logic [TAPS-2:0] rise_at;
    logic [TAPS-2:0] fall_at;
    logic [TAPS-2:0] rise_upto;
    logic [TAPS-2:0] fall_upto;

    function automatic logic [5:0] first_marked(input logic [TAPS-2:0] upto);
        logic [5:0] position;
        for (int j = 0; j < 6; j++) begin
            position[j] = 1'b0;
            for (int low = 1 << j; low < TAPS; low += 2 << j)
                position[j] = position[j] | ~upto[low-1] & (low + (1 << j) < TAPS ? upto[low+(1<<j)-1] : 1'b1);
        end
        return position;
    endfunction

    always_comb begin
        for (int i = 0; i < TAPS - 1; i++) begin
            rise_at[i] = level[i] & ~level[i+1];
            fall_at[i] = ~level[i] & level[i+1];
        end
        rise_upto = rise_at;
        fall_upto = fall_at;
        for (int stride = 0; stride < STRIDES; stride++) begin
            rise_upto = rise_upto | (rise_upto << (1 << stride));
            fall_upto = fall_upto | (fall_upto << (1 << stride));
        end
    end

    // The half-tap time of tap pair i is 2i + 1. Without an edge the tap is 47.
    assign rise_found = rise_upto[TAPS-2];
    assign fall_found = fall_upto[TAPS-2];
    assign rise_half  = {first_marked(rise_upto), rise_found};
    assign fall_half  = {first_marked(fall_upto), fall_found};

endmodule
