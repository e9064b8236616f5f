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

    real  fref_rise = 0.0;
    logic caught    = 1'b0;

    initial ckr = 1'b0;

    always @(posedge fref) fref_rise = $realtime;

    always @(posedge ckv) caught = (fref === 1'b1) && ($realtime - fref_rise >= SETUP_PS);

    always @(negedge ckv) begin
        logic value;
        value = caught;
        #(CLK_TO_Q_PS);
        ckr = value;
    end

endmodule
