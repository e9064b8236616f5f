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

    import notoru_table_pkg::*;

    real        stage_ps  = STAGE_PS;
    real        sample_ps = SAMPLE_PS;     // CKR rise to s
    logic [2:0] count = 3'(INITIAL_STATE);
    logic [2:0] ripple = 3'(INITIAL_STATE);

    assign q2 = ripple[2];

    initial s = '0;

    task automatic load(input int state);
        count  = 3'(state);
        ripple = 3'(state);
    endtask

    task automatic load_table(input string path);
        string owner = "counter model";

        stage_ps = table_real(owner, path, "counter_stage_ps");
        if (stage_ps < 0.0) $fatal(1, "counter model: %s: garbled counter_stage_ps", path);
        sample_ps = table_real(owner, path, "counter_sample_ps");
        if (sample_ps < 0.0) $fatal(1, "counter model: %s: garbled counter_sample_ps", path);
    endtask

    always @(posedge ckv) begin
        logic [2:0] next;
        next  = count + 3'd1;
        count = next;
        #(stage_ps);
        ripple[0] = next[0];
        #(stage_ps);
        ripple[1] = next[1];
        #(stage_ps);
        ripple[2] = next[2];
    end

    always @(posedge ckr) begin
        #(sample_ps);
        s = ripple;
    end

endmodule
