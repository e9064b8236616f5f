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
        bit    have_stage, have_sample;

        {have_stage, have_sample} = '0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "counter model: cannot read table %s", path);
        while ($fgets(line, fd) > 0) begin
            key = table_word(line, 0);
            if (key == "counter_stage_ps") begin
                stage_ps = table_value(line, 1);
                if (!table_numbers(line, 1) || stage_ps < 0.0) $fatal(1, "counter model: %s: garbled %s", path, key);
                have_stage = 1'b1;
            end else if (key == "counter_sample_ps") begin
                sample_ps = table_value(line, 1);
                if (!table_numbers(line, 1) || sample_ps < 0.0) $fatal(1, "counter model: %s: garbled %s", path, key);
                have_sample = 1'b1;
            end
        end
        $fclose(fd);
        if (!have_stage) $fatal(1, "counter model: %s has no counter_stage_ps", path);
        if (!have_sample) $fatal(1, "counter model: %s has no counter_sample_ps", path);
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
