`timescale 1ps/1fs
// Three-bit ripple counter on CKV with no reset, its bits sampled at the CKR rise.
module notoru_counter_model #(
    parameter int  INITIAL_STATE = 0,
    parameter real STAGE_PS      = 8.0,    // each bit toggles one stage after the bit below
    parameter real SAMPLE_PS     = 15.0
) (
    input  logic       ckv,
    input  logic       ckr,
    output logic [2:0] s,
    output logic       q2
);

    logic [2:0] count = 3'(INITIAL_STATE);
    logic [2:0] ripple = 3'(INITIAL_STATE);

    assign q2 = ripple[2];

    initial s = '0;

    task automatic load(input int state);
        count  = 3'(state);
        ripple = 3'(state);
    endtask

    always @(posedge ckv) begin
        logic [2:0] next;
        next  = count + 3'd1;
        count = next;
        #(STAGE_PS);
        ripple[0] = next[0];
        #(STAGE_PS);
        ripple[1] = next[1];
        #(STAGE_PS);
        ripple[2] = next[2];
    end

    always @(posedge ckr) begin
        #(SAMPLE_PS);
        s = ripple;
    end

endmodule
