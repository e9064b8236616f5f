// TDC decoder: CKV level history from alternating taps, last rise and edge spacing.
module notoru_tdc_decode #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] taps,
    output logic [TAPS-1:0] level,        // CKV level, bubbles removed
    output logic            rise_found,
    output logic [6:0]      rise_half,    // time from the last CKV rise to FREF, half taps
    output logic            fall_found,
    output logic [6:0]      fall_half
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

    // NEAREST RISE AND FALL
    // Tap i is older than tap i-1, so a rise sits where tap i is high and tap i+1 low.
    always_comb begin
        rise_found = 1'b0;
        rise_half  = '0;
        fall_found = 1'b0;
        fall_half  = '0;
        for (int i = TAPS - 2; i >= 0; i--) begin
            if (level[i] && !level[i+1]) begin
                rise_found = 1'b1;
                rise_half  = 7'(2 * i + 1);
            end
            if (!level[i] && level[i+1]) begin
                fall_found = 1'b1;
                fall_half  = 7'(2 * i + 1);
            end
        end
    end

endmodule
