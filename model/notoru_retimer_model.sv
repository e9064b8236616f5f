`timescale 1ps/1fs
// Retimer model: FREF caught on the CKV rise, passed on at the CKV fall as CKR.
module notoru_retimer_model #(
    parameter real SETUP_PS    = 3.0,     // FREF must lead the CKV rise by this much to be caught
    parameter real CLK_TO_Q_PS = 20.0
) (
    input  logic fref,
    input  logic ckv,
    output logic ckr
);

    import notoru_table_pkg::*;

    real  setup_ps    = SETUP_PS;
    real  clk_to_q_ps = CLK_TO_Q_PS;      // CKV fall to CKR
    real  fref_rise   = 0.0;
    logic caught      = 1'b0;

    initial ckr = 1'b0;

    task automatic load_table(input string path);
        string owner = "retimer model";

        clk_to_q_ps = table_real(owner, path, "retimer_ps");
        if (clk_to_q_ps < 0.0) $fatal(1, "retimer model: %s: garbled retimer_ps", path);
        setup_ps = table_real(owner, path, "retimer_setup_ps");
    endtask

    always @(posedge fref) fref_rise = $realtime;

    always @(posedge ckv) caught = (fref === 1'b1) && ($realtime - fref_rise >= setup_ps);

    always @(negedge ckv) begin
        logic value;
        value = caught;
        #(clk_to_q_ps);
        ckr = value;
    end

endmodule
