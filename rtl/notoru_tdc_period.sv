// One CKV period sample from the decoded TDC level history, in taps.
module notoru_tdc_period #(
    parameter int TAPS = 48
) (
    input  logic [TAPS-1:0] level,
    output logic            valid,
    output logic            full,         // three edges, so no half-period fallback
    output logic [6:0]      period
);

    logic [5:0] edge_position [3];
    logic [1:0] edges;

    // FIRST THREE EDGES OF EITHER SIGN
    always_comb begin
        edges = '0;
        for (int k = 0; k < 3; k++) edge_position[k] = '0;
        for (int i = 0; i < TAPS - 1; i++) begin
            if (level[i] != level[i+1]) begin
                if (edges == 2'd0) begin
                    edge_position[0] = 6'(i);
                    edges = 2'd1;
                end else if (edges == 2'd1) begin
                    edge_position[1] = 6'(i);
                    edges = 2'd2;
                end else if (edges == 2'd2) begin
                    edge_position[2] = 6'(i);
                    edges = 2'd3;
                end
            end
        end
    end

    // FULL PERIOD, ELSE TWICE THE HALF PERIOD
    // The half-period fallback alternates between high and low time as FREF
    // sweeps the CKV phase, so its average does not depend on the duty cycle.
    always_comb begin
        valid  = 1'b0;
        full   = 1'b0;
        period = '0;
        if (edges == 2'd3) begin
            valid  = 1'b1;
            full   = 1'b1;
            period = 7'(edge_position[2] - edge_position[0]);
        end else if (edges == 2'd2) begin
            valid  = 1'b1;
            period = 7'({1'b0, edge_position[1] - edge_position[0]} << 1);
        end
    end

endmodule
