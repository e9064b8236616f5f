`timescale 1ps/1fs
// Output and monitor dividers: CLKOUT is CKV / 2 and MON is CLKOUT / 8.
module notoru_outdiv_model (
    input  logic ckv,
    output logic clkout,
    output logic mon
);

    logic [3:0] count = '0;

    always @(posedge ckv) count = count + 4'd1;

    assign clkout = count[0];
    assign mon    = count[3];

endmodule
