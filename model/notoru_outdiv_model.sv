`timescale 1ps/1fs
// Output and monitor dividers: CLKOUT is CKV / 2 and MON is CLKOUT / 8.
module notoru_outdiv_model (
    input  logic ckv,
    output logic clkout,
    output logic mon
);

    logic [3:0] count = '0;
    string      corner = "";

    // TABLE WORDS
    function automatic string table_word(input string line, input int index);
        int  start;
        int  found;
        byte c;
        start = -1;
        found = 0;
        for (int i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : 8'd32;
            if (c == "#" && start < 0) return "";
            if (c != 8'd32 && c != 8'd9 && c != 8'd10 && c != 8'd13 && i < line.len()) begin
                if (start < 0) start = i;
            end else if (start >= 0) begin
                if (found == index) return line.substr(start, i - 1);
                found = found + 1;
                start = -1;
            end
        end
        return "";
    endfunction

    // The dividers take no fitted delay, so only the corner is read, which
    // still stops a run on a missing or unreadable table.
    task automatic load_table(input string path);
        int    fd;
        string line;

        corner = "";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "output divider model: cannot read table %s", path);
        while ($fgets(line, fd) > 0) if (table_word(line, 0) == "corner") corner = table_word(line, 1);
        $fclose(fd);
        if (corner == "") $fatal(1, "output divider model: %s has no corner", path);
    endtask

    always @(posedge ckv) count = count + 4'd1;

    assign clkout = count[0];
    assign mon    = count[3];

endmodule
