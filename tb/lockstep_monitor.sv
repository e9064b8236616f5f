// Monitor and calibration beside the reference ones on the same MON clock and commands.
module lockstep_monitor;

    // SETTINGS AND INPUTS
    logic               ckr = 1'b0;
    logic               rst_n = 1'b0;
    logic               mon = 1'b0;
    logic               start = 1'b0;
    logic [15:0]        window = 16'd256;
    logic [14:0]        fcw = 15'd2560;
    logic signed [15:0] phase_error = '0;
    logic [11:0]        phase_bound = 12'd64;
    logic               bank_start = 1'b0;
    logic               ckv_fast = 1'b0;

    logic [6:0]         medium_code = 7'd64;
    logic               period_full = 1'b0;
    logic [6:0]         period_sample = '0;
    logic [15:0]        gain_medium = 16'd1000;
    logic               preset = 1'b0;
    logic [15:0]        preset_fine_gain = 16'd1000;
    logic               restart = 1'b0;
    logic               rail = 1'b0;
    logic               clear = 1'b0;
    logic               accumulate = 1'b0;
    logic               sample_tv = 1'b0;
    logic               first_done = 1'b0;
    logic               finish = 1'b0;
    logic [6:0]         medium_bad;

    // OUTPUTS
    // One vector per design and module, in the same order, so a single compare covers each.
    localparam int MONITOR_BITS     = 1 + 1 + 1 + 16 + 1 + 1 + 1 + 13 + 13 + 6 + 7 + 7;
    localparam int CALIBRATION_BITS = 16 + 7 + 15 + 9 + 16 + 1 + 1 + 1;

    logic [MONITOR_BITS-1:0]     monitor_new;
    logic [MONITOR_BITS-1:0]     monitor_reference;
    logic [CALIBRATION_BITS-1:0] calibration_new;
    logic [CALIBRATION_BITS-1:0] calibration_reference;
    logic [CALIBRATION_BITS-1:0] calibration_mask;

    `define MONITOR_PORTS(suffix) \
        .ckr(ckr), .rst_n(rst_n), .mon(mon), .start(start), .window(window), .fcw(fcw), \
        .phase_error(phase_error), .phase_bound(phase_bound), .bank_start(bank_start), \
        .ckv_fast(ckv_fast), \
        .done(monitor_``suffix[0]), .fail(monitor_``suffix[1]), .phase_flag(monitor_``suffix[2]), \
        .count(monitor_``suffix[18:3]), .bank_busy(monitor_``suffix[19]), \
        .bank_done(monitor_``suffix[20]), .bank_fail(monitor_``suffix[21]), \
        .bank_failures(monitor_``suffix[34:22]), .bank_untested(monitor_``suffix[47:35]), \
        .bank_coarse(monitor_``suffix[53:48]), .bank_medium(monitor_``suffix[60:54]), \
        .bank_fine(monitor_``suffix[67:61])

    `define CALIBRATION_PORTS(suffix) \
        .ckr(ckr), .rst_n(rst_n), .medium_code(medium_code), .period_full(period_full), \
        .period_sample(period_sample), .gain_medium(gain_medium), .preset(preset), \
        .preset_fine_gain(preset_fine_gain), .restart(restart), .rail(rail), .clear(clear), \
        .accumulate(accumulate), .sample_tv(sample_tv), .first_done(first_done), \
        .finish(finish), .medium_bad(medium_bad), \
        .average_total(calibration_``suffix[15:0]), .first_medium(calibration_``suffix[22:16]), \
        .tv_sum(calibration_``suffix[37:23]), .tv_samples(calibration_``suffix[46:38]), \
        .fine_gain(calibration_``suffix[62:47]), .cal_done(calibration_``suffix[63]), \
        .cal_fail(calibration_``suffix[64]), .out_of_range(calibration_``suffix[65])

    notoru_monitor monitor (`MONITOR_PORTS(new));
    notoru_monitor_reference monitor_ref (`MONITOR_PORTS(reference));
    notoru_calibration calibration (`CALIBRATION_PORTS(new));
    notoru_calibration_reference calibration_ref (`CALIBRATION_PORTS(reference));

    // Reference outputs by name, for the input models
    logic        bank_busy;
    logic        bank_done;
    logic [12:0] bank_failures;
    logic [5:0]  bank_coarse;
    logic [6:0]  bank_medium;

    assign bank_busy     = monitor_reference[19];
    assign bank_done     = monitor_reference[20];
    assign bank_failures = monitor_reference[34:22];
    assign bank_coarse   = monitor_reference[53:48];
    assign bank_medium   = monitor_reference[60:54];
    assign medium_bad    = bank_done ? bank_failures[12:6] : 7'd0;

    // The averages and T_V sums have no reset, and the sequencer reads them only after
    // the clear ahead of an average, and the first average after its end.
    logic cleared;
    logic first_written;

    always_comb begin
        calibration_mask = '1;
        if (!cleared)       calibration_mask[15:0]  = '0;
        if (!cleared)       calibration_mask[46:23] = '0;
        if (!first_written) calibration_mask[22:16] = '0;
    end

    // RUN
    int unsigned seed;
    int unsigned cycles;
    int unsigned cycle;
    int unsigned mismatches;
    int unsigned reset_left;
    int unsigned checks;
    int unsigned check_fails;
    int unsigned bank_tests;
    int unsigned bank_fails;
    int unsigned aborts;
    int unsigned flags[2];        // medium and coarse bits flagged
    int unsigned finishes;
    int unsigned cal_fails;
    int unsigned mode;
    logic        judged;          // a check window closed, its result shows next

    // DCO MODEL
    // MON period in ps at every bank on, less each bit's own weight when it is off
    int unsigned base_period;
    int unsigned coarse_weight[6];
    int unsigned medium_weight[7];
    int unsigned mon_period;
    logic        locked_rate;    // MON at FCW times the reference, as after lock
    int          drift;          // ps off that rate

    function automatic bit chance(int unsigned per_thousand);
        return ($urandom % 1000) < per_thousand;
    endfunction

    function automatic int unsigned bit_weight(int unsigned nominal);
        case ($urandom % 12)
            0:       return 0;
            1:       return nominal / 3;
            2:       return nominal * 3;
            default: return nominal * (90 + $urandom % 21) / 100;
        endcase
    endfunction

    task automatic new_settings();
        int unsigned unit;
        mode             = $urandom % 4;
        fcw              = 15'(2048 + $urandom % 1025);
        window           = chance(300) ? 16'd256 : chance(100) ? 16'($urandom) : 16'(1 + $urandom % 600);
        phase_bound      = chance(200) ? 12'($urandom) : 12'($urandom % 256);
        gain_medium      = 16'($urandom);
        preset_fine_gain = 16'($urandom);
        base_period      = (mode == 3) ? 3400 + $urandom % 1500 : chance(100) ? 2600 + $urandom % 800 : 3400 + $urandom % 9000;
        unit             = base_period / 110;
        locked_rate      = chance(800);
        drift            = chance(500) ? 0 : $signed($urandom % 5) - 2;
        for (int k = 0; k < 6; k++) coarse_weight[k] = chance(mode == 3 ? 500 : 900) ? (unit << k) : bit_weight(unit << k);
        for (int k = 0; k < 7; k++)
            medium_weight[k] = (mode == 1) ? bit_weight((unit << k) / 40) : (unit << k) / 40;
    endtask

    function automatic int unsigned period_now();
        int unsigned off;
        off = 0;
        for (int k = 0; k < 6; k++) if (!bank_coarse[k]) off += coarse_weight[k];
        for (int k = 0; k < 7; k++) if (!bank_medium[k]) off += medium_weight[k];
        if (!bank_busy && locked_rate) return 8192000 / fcw + drift;
        return (off + 2100 < base_period) ? base_period - off : 2100;
    endfunction

    always #2000 ckr = ~ckr;

    // MON runs on its own time, with a little jitter on each edge
    initial begin
        int unsigned high;
        #1313;
        forever begin
            mon_period = period_now();
            high       = mon_period / 2 + $urandom % 7 - 3;
            #(high);
            mon = 1'b1;
            #(mon_period - high);
            mon = 1'b0;
        end
    end

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 100000;
        void'($urandom(seed));
        mismatches  = 0;
        judged      = 1'b0;
        reset_left  = 3;
        checks      = 0;
        check_fails = 0;
        bank_tests  = 0;
        bank_fails  = 0;
        aborts      = 0;
        flags       = '{0, 0};
        finishes    = 0;
        cal_fails   = 0;
        new_settings();

        for (cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ckr);

            // COMPARE
            if (rst_n && (monitor_new !== monitor_reference ||
                          (calibration_new & calibration_mask) !== (calibration_reference & calibration_mask))) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("mismatch at cycle %0d: monitor %h reference %h, calibration %h reference %h",
                             cycle, monitor_new, monitor_reference, calibration_new, calibration_reference);
            end

            if (rst_n && judged && monitor_reference[1]) check_fails++;
            judged = rst_n && monitor_ref.ending;
            if (judged) checks++;

            // RESET
            // The settings change only while the core is held
            if (reset_left > 0) begin
                reset_left--;
                rst_n = 1'b0;
                if (reset_left == 0) new_settings();
            end else if ($urandom % (mode == 3 ? 1000000 : 60000) == 0) begin
                reset_left = 1 + $urandom % 4;
                rst_n = 1'b0;
            end else begin
                rst_n = 1'b1;
            end
        end

        $display("lockstep.seed = %0d", seed);
        $display("lockstep.checks = %0d, %0d failed", checks, check_fails);
        $display("lockstep.bank_tests = %0d, %0d failed, %0d bases dropped, %0d medium and %0d coarse bits flagged",
                 bank_tests, bank_fails, aborts, flags[0], flags[1]);
        $display("lockstep.calibrations = %0d, %0d failed", finishes, cal_fails);
        $display("lockstep.cycles = %0d", cycle);
        $display("lockstep.mismatches = %0d", mismatches);
        $finish;
    end

    // MONITOR COMMANDS
    // Each changes only between clock edges, as a register in the sequencer would.
    logic bank_done_previous;

    always @(negedge ckr) begin
        start       <= chance(mode == 2 ? 20 : 2);
        bank_start  <= !bank_busy && !bank_start && $urandom % (mode == 3 ? 300 : 20000) == 0;
        ckv_fast    <= mon_period < 2500 || mode == 3 && $urandom % 5000 == 0;
        phase_error <= chance(990) ? 16'($signed($urandom % 257) - 128) : 16'($urandom);
    end

    always @(posedge ckr) begin
        bank_done_previous <= bank_done;
        if (rst_n && bank_done && !bank_done_previous) begin
            bank_tests++;
            if (monitor_reference[21]) bank_fails++;
        end
        if (rst_n && monitor_ref.base_fast) aborts++;
        if (rst_n && monitor_ref.bank_state == 3'd3 && (monitor_ref.step_low || monitor_ref.step_high)) begin
            if (monitor_ref.medium_item) flags[0]++;
            if (monitor_ref.coarse_item) flags[1]++;
        end
        if (rst_n && finish) begin
            finishes++;
        end
    end

    // CALIBRATION COMMANDS
    // Two averages of 256 words on the reference cycles that carry a stage, each after a
    // few settling cycles of clears, then the finish; a restart or preset can come at any time.
    int unsigned phase;          // 0 idle, 1 and 3 settling, 2 and 4 averaging, 5 handover
    int unsigned left;
    logic        advance;

    always @(negedge ckr) begin
        advance     = chance(mode == 1 ? 600 : 970);
        restart    <= 1'b0;
        rail       <= $urandom % 20000 == 0;
        clear      <= 1'b0;
        accumulate <= 1'b0;
        sample_tv  <= 1'b0;
        first_done <= 1'b0;
        finish     <= 1'b0;
        preset     <= phase == 0 && chance(2);
        period_full   <= chance(800);
        period_sample <= 7'(20 + $urandom % 80);

        if (chance(mode == 0 ? 3 : 0) || phase == 0 && chance(20)) begin
            restart <= 1'b1;
            phase = 1;
            left  = 1 + $urandom % 20;
        end else if (advance) begin
            case (phase)
                1, 3: begin
                    clear <= 1'b1;
                    if (--left == 0) begin
                        phase++;
                        left = 256;
                    end
                end
                2, 4: begin
                    accumulate <= 1'b1;
                    sample_tv  <= phase == 2;
                    if (chance(mode == 1 ? 300 : 30))
                        medium_code <= chance(20) ? (chance(500) ? 7'd0 : 7'd127) : 7'($urandom);
                    else if (chance(300))
                        medium_code <= medium_code + (chance(500) ? 7'd1 : 7'h7f);
                    if (--left == 0) begin
                        first_done <= phase == 2;
                        if (phase == 2 && chance(800)) medium_code <= medium_code + 7'($urandom % 24);
                        phase++;
                        left = 1 + $urandom % 20;
                    end
                end
                5: begin
                    finish <= 1'b1;
                    phase = 0;
                end
                default: ;
            endcase
        end
    end

    always @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            cleared       <= 1'b0;
            first_written <= 1'b0;
        end else begin
            if (clear) cleared <= 1'b1;
            if (first_done) first_written <= 1'b1;
            if (finish && calibration_ref.fail_now) cal_fails++;
        end
    end

endmodule
