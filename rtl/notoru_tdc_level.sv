// TDC level: CKV level history from the alternating taps, bubbles removed.
module notoru_tdc_level #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] taps,
    output logic [TAPS-1:0] level
);

    logic [TAPS-1:0] raw;

    // UNDO ALTERNATE POLARITY
    always_comb begin
        for (int i = 0; i < TAPS; i++) raw[i] = taps[i] ^ i[0];
    end

    // THREE-TAP MAJORITY
    // A single flop that resolves the wrong way near an edge leaves a one-tap
    // bubble, which the majority vote removes without moving a real edge.
    always_comb begin
        level[0]      = raw[0];
        level[TAPS-1] = raw[TAPS-1];
        for (int i = 1; i < TAPS - 1; i++)
            level[i] = (raw[i-1] & raw[i]) | (raw[i] & raw[i+1]) | (raw[i-1] & raw[i+1]);
    end

endmodule
