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

    real  setup_ps    = SETUP_PS;
    real  clk_to_q_ps = CLK_TO_Q_PS;      // CKV fall to CKR
    real  fref_rise   = 0.0;
    logic caught      = 1'b0;

    initial ckr = 1'b0;

    // TABLE WORDS
    // Whitespace-separated words of a table line, and a strict number check, since
    // $sscanf counts differ between simulators.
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

    function automatic bit table_number(input string word);
        byte c;
        real value;
        if (word.len() == 0) return 1'b0;
        for (int i = 0; i < word.len(); i++) begin
            c = word[i];
            if (!(c >= "0" && c <= "9" || c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 1'b0;
        end
        return $sscanf(word, "%f", value) == 1;
    endfunction

    function automatic real table_value(input string line, input int index);
        real value;
        value = 0.0;
        void'($sscanf(table_word(line, index), "%f", value));
        return value;
    endfunction

    function automatic bit table_numbers(input string line, input int count);
        for (int k = 1; k <= count; k++) if (!table_number(table_word(line, k))) return 1'b0;
        return 1'b1;
    endfunction

    task automatic load_table(input string path);
        int    fd;
        string line;
        string key;
        bit    have_delay, have_setup;

        {have_delay, have_setup} = '0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "retimer model: cannot read table %s", path);
        while ($fgets(line, fd) > 0) begin
            key = table_word(line, 0);
            if (key == "retimer_ps") begin
                clk_to_q_ps = table_value(line, 1);
                if (!table_numbers(line, 1) || clk_to_q_ps < 0.0) $fatal(1, "retimer model: %s: garbled %s", path, key);
                have_delay = 1'b1;
            end else if (key == "retimer_setup_ps") begin
                setup_ps = table_value(line, 1);
                if (!table_numbers(line, 1)) $fatal(1, "retimer model: %s: garbled %s", path, key);
                have_setup = 1'b1;
            end
        end
        $fclose(fd);
        if (!have_delay) $fatal(1, "retimer model: %s has no retimer_ps", path);
        if (!have_setup) $fatal(1, "retimer model: %s has no retimer_setup_ps", path);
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
