// Corner table reader shared by the models.
package notoru_table_pkg;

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

    function automatic bit table_numbers(input string line, input int count);
        for (int k = 1; k <= count; k++) if (!table_number(table_word(line, k))) return 1'b0;
        return 1'b1;
    endfunction

    // KEY LOOKUP
    // The last line of a key wins, and every line of it must carry count numbers
    // (none for a text value).
    function automatic string table_line(input string owner, input string path, input string key,
                                         input int count);
        int    fd;
        string line;
        string found;
        bit    have;

        have  = 1'b0;
        found = "";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot read table %s", owner, path);
        while ($fgets(line, fd) > 0) begin
            if (table_word(line, 0) == key) begin
                if (!table_numbers(line, count)) begin
                    if (count > 1) $fatal(1, "%s: %s: %s needs %0d numbers", owner, path, key, count);
                    else           $fatal(1, "%s: %s: garbled %s", owner, path, key);
                end
                found = line;
                have  = 1'b1;
            end
        end
        $fclose(fd);
        if (!have) $fatal(1, "%s: %s has no %s", owner, path, key);
        return found;
    endfunction

    // One of the count numbers of a key, index 0 first
    function automatic real table_real(input string owner, input string path, input string key,
                                       input int count = 1, input int index = 0);
        real value;
        value = 0.0;
        void'($sscanf(table_word(table_line(owner, path, key, count), index + 1), "%f", value));
        return value;
    endfunction

    function automatic string table_text(input string owner, input string path, input string key);
        return table_word(table_line(owner, path, key, 0), 1);
    endfunction

endpackage
