`timescale 1ps/1fs
// Output and monitor dividers: CLKOUT is CKV / 2 and MON is CLKOUT / 8.
module notoru_outdiv_model (
    input  logic ckv,
    output logic clkout,
    output logic mon
);

    import notoru_table_pkg::*;

    logic [3:0] count = '0;
    string      corner = "";

    // The dividers take no fitted delay, so only the corner is read, which
    // still stops a run on a missing or unreadable table.
    task automatic load_table(input string path);
        corner = table_text("output divider model", path, "corner");
        if (corner == "") $fatal(1, "output divider model: %s has no corner", path);
    endtask

    always @(posedge ckv) count = count + 4'd1;

    assign clkout = count[0];
    assign mon    = count[3];

endmodule
