// Sequencer beside the reference one on the same random inputs, every output compared every cycle.
module lockstep_sequencer;

    // SETTINGS AND INPUTS
    logic               ckr = 1'b0;
    logic               rst_n = 1'b0;
    logic [14:0]        fcw = 15'd2560;
    logic               preset_start = 1'b0;
    logic               monitor_enable = 1'b0;
    logic               bank_test = 1'b0;
    logic [10:0]        preset_tv = 11'd320;
    logic [11:0]        preset_phase = '0;
    logic [15:0]        coarse_gain = 16'd1000;
    logic [15:0]        medium_gain = 16'd1000;
    logic               stage_valid = 1'b0;
    logic signed [14:0] middle_phase = '0;
    logic signed [15:0] unwrapped_next = '0;
    logic               period_valid = 1'b0;
    logic [6:0]         period_sample = '0;
    logic [10:0]        window_total = '0;
    logic               window_short = 1'b1;
    logic [14:0]        large_magnitude = '0;
    logic               large_end = 1'b0;
    logic               large_rail = 1'b0;
    logic [15:0]        average_total = '0;
    logic [14:0]        tv_sum = '0;
    logic [8:0]         tv_samples = '0;
    logic               locked = 1'b0;
    logic               loss = 1'b0;
    logic               retry = 1'b0;
    logic               cal_fail = 1'b0;
    logic               out_of_range = 1'b0;
    logic               bank_busy = 1'b0;

    // OUTPUTS
    // One vector per design, in the same order, so a single compare covers them all.
    localparam int OUTPUT_BITS = 1 + 2 + 15 + 11 + 16 + 16 + 16 + 1 + 1 + 1 + 1 + 15 + 1 +
                                 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1 + 1;

    logic [OUTPUT_BITS-1:0] outputs_new;
    logic [OUTPUT_BITS-1:0] outputs_reference;
    logic [OUTPUT_BITS-1:0] output_mask;
    logic [30:0]            product_new;
    logic [30:0]            product_reference;

    `define SEQUENCER_PORTS(suffix) \
        .ckr(ckr), .rst_n(rst_n), .fcw(fcw), .preset_start(preset_start), \
        .monitor_enable(monitor_enable), .bank_test(bank_test), .preset_tv(preset_tv), \
        .preset_phase(preset_phase), .coarse_gain(coarse_gain), .medium_gain(medium_gain), \
        .stage_valid(stage_valid), .middle_phase(middle_phase), .unwrapped_next(unwrapped_next), \
        .period_valid(period_valid), .period_sample(period_sample), .window_total(window_total), \
        .window_short(window_short), .large_magnitude(large_magnitude), .large_end(large_end), \
        .large_rail(large_rail), .average_total(average_total), .tv_sum(tv_sum), \
        .tv_samples(tv_samples), .locked(locked), .loss(loss), .retry(retry), .cal_fail(cal_fail), \
        .out_of_range(out_of_range), .bank_busy(bank_busy), \
        .running(outputs_``suffix[0]), .gear(outputs_``suffix[2:1]), \
        .fcw_active(outputs_``suffix[17:3]), .tv(outputs_``suffix[28:18]), \
        .gain_coarse(outputs_``suffix[44:29]), .gain_medium(outputs_``suffix[60:45]), \
        .small_phase(outputs_``suffix[76:61]), .phase_sample(outputs_``suffix[77]), \
        .small_gear(outputs_``suffix[78]), .advance(outputs_``suffix[79]), .align(outputs_``suffix[80]), \
        .align_target(outputs_``suffix[95:81]), .unwrap(outputs_``suffix[96]), \
        .large_start(outputs_``suffix[97]), .window_clear(outputs_``suffix[98]), \
        .window_add(outputs_``suffix[99]), .large_decide(outputs_``suffix[100]), \
        .large_apply(outputs_``suffix[101]), .large_product(product_``suffix), \
        .middle_track(outputs_``suffix[102]), .handover(outputs_``suffix[103]), \
        .small_track(outputs_``suffix[104]), .reacquire(outputs_``suffix[105]), \
        .cal_preset(outputs_``suffix[106]), .cal_restart(outputs_``suffix[107]), \
        .cal_rail(outputs_``suffix[108]), .cal_clear(outputs_``suffix[109]), \
        .cal_accumulate(outputs_``suffix[110]), .cal_sample_tv(outputs_``suffix[111]), \
        .cal_first_done(outputs_``suffix[112]), .cal_finish(outputs_``suffix[113]), \
        .monitor_start(outputs_``suffix[114]), .bank_start(outputs_``suffix[115])

    notoru_sequencer sequencer (`SEQUENCER_PORTS(new));
    notoru_sequencer_reference reference (`SEQUENCER_PORTS(reference));

    // The gain product and the design gains are compared where they are read: the product
    // with large_apply, and each gain once the reference has worked it out since the start.
    always_comb begin
        output_mask = '1;
        if (!reference.coarse_ready) output_mask[44:29] = '0;
        if (!reference.medium_ready) output_mask[60:45] = '0;
    end

    // Reference outputs by name, for the input models
    logic running, advance_out, small_track_out, reacquire_out, large_start_out, large_apply_out;
    logic cal_finish_out, cal_restart_out, bank_start_out;
    logic [1:0] gear_out;

    assign running         = outputs_reference[0];
    assign gear_out        = outputs_reference[2:1];
    assign advance_out     = outputs_reference[79];
    assign large_start_out = outputs_reference[97];
    assign large_apply_out = outputs_reference[101];
    assign small_track_out = outputs_reference[104];
    assign reacquire_out   = outputs_reference[105];
    assign cal_restart_out = outputs_reference[107];
    assign cal_finish_out  = outputs_reference[113];
    assign bank_start_out  = outputs_reference[115];

    // RUN
    int unsigned seed;
    int unsigned cycles;
    int unsigned cycle;
    int unsigned mismatches;
    int unsigned reset_left;
    int unsigned bank_left;
    int unsigned visits[4][10];   // cycles in each gear and step
    int unsigned entries[4][10];  // times each was entered
    int          state_before;
    logic        check;           // the lock detector's Small-gear cycle, one register behind
    int unsigned mode;            // input style of the current run

    function automatic bit chance(int unsigned per_thousand);
        return ($urandom % 1000) < per_thousand;
    endfunction

    // A legal FCW: 16.0 to 24.0
    function automatic logic [14:0] legal_fcw();
        case ($urandom % 8)
            0:       return 15'd2048;
            1:       return 15'd3072;
            2:       return 15'd2560;
            default: return 15'(2048 + $urandom % 1025);
        endcase
    endfunction

    task automatic new_settings();
        fcw            = legal_fcw();
        preset_start   = chance(150);
        monitor_enable = chance(500);
        bank_test      = chance(600);
        preset_tv      = 11'($urandom);
        preset_phase   = 12'($urandom);
        coarse_gain    = chance(100) ? 16'hffff : 16'($urandom);
        medium_gain    = chance(100) ? 16'hffff : 16'($urandom);
        mode           = $urandom % 5;
        if (mode == 4) bank_test = 1'b1;
    endtask

    // The states that the sequence can reach, by gear and step
    function automatic string state_name(int gear_index, int step_index);
        string gears[4] = '{"init", "large", "middle", "small"};
        string steps[10] = '{"gap", "count", "decide", "handover", "settle", "average", "track",
                             "bank", "resume", "result"};
        if (gear_index == 1 && step_index inside {0, 1, 2, 3, 9} ||
            gear_index == 2 && step_index inside {3, 4, 5, 7, 8} ||
            gear_index == 3 && step_index == 6 ||
            visits[gear_index][step_index] != 0)
            return {gears[gear_index], ".", steps[step_index]};
        return "";
    endfunction

    always #5 ckr = ~ckr;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 100000;
        void'($urandom(seed));
        mismatches = 0;
        reset_left = 3;
        bank_left  = 0;
        check      = 1'b0;
        new_settings();

        for (cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ckr);

            // COMPARE
            if ((outputs_new & output_mask) !== (outputs_reference & output_mask) ||
                outputs_reference[101] && product_new !== product_reference) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("mismatch at cycle %0d: outputs %h reference %h, product %h reference %h",
                             cycle, outputs_new, outputs_reference, product_new, product_reference);
            end

            if (rst_n && running) begin
                visits[int'(reference.gear)][int'(reference.step)]++;
                if (int'(reference.gear) * 16 + int'(reference.step) != state_before)
                    entries[int'(reference.gear)][int'(reference.step)]++;
                state_before = int'(reference.gear) * 16 + int'(reference.step);
            end else begin
                state_before = -1;
            end

            // RESET
            // The settings change only while the core is held
            if (reset_left > 0) begin
                reset_left--;
                rst_n = 1'b0;
                if (reset_left == 0) new_settings();
            end else if (chance(mode == 0 ? 2 : 0) || mode == 4 && gear_out == 2'd3 && chance(5) ||
                         $urandom % 20000 == 0) begin
                reset_left = 1 + $urandom % 4;
                rst_n = 1'b0;
            end else begin
                rst_n = 1'b1;
            end
        end

        $display("lockstep.seed = %0d", seed);
        for (int g = 0; g < 4; g++)
            for (int s = 0; s < 10; s++)
                if (visits[g][s] != 0 || state_name(g, s) != "")
                    $display("lockstep.visits %s = %0d cycles, %0d entries", state_name(g, s),
                             visits[g][s], entries[g][s]);
        $display("lockstep.cycles = %0d", cycle);
        $display("lockstep.mismatches = %0d", mismatches);
        $finish;
    end

    // INPUT MODELS
    // Each changes only between clock edges, as a register in the loop would.
    always @(negedge ckr) begin
        // Phase detector, one stage a reference cycle
        stage_valid    <= (mode == 1) ? chance(600) : chance(970);
        middle_phase   <= 15'($urandom);
        unwrapped_next <= 16'($urandom);
        period_valid   <= chance(800);
        period_sample  <= chance(900) ? 7'(20 + $urandom % 60) : 7'($urandom);

        // Filter, with the short window first in each search and no end on it
        window_total    <= chance(50) ? 11'd2047 : 11'($urandom);
        large_magnitude <= 15'($urandom);
        large_rail      <= chance(50);
        large_end       <= !window_short && chance(mode == 2 ? 50 : mode == 4 ? 900 : 400);

        // Calibration
        average_total <= chance(500) ? 16'(16384 + $urandom % 100) : 16'($urandom % 16384);
        tv_sum        <= 15'($urandom);
        tv_samples    <= chance(800) ? 9'(32 + $urandom % 480) : 9'($urandom % 32);
        if (chance(20)) out_of_range <= chance(300);
    end

    always @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            window_short <= 1'b1;
            locked       <= 1'b0;
            check        <= 1'b0;
            cal_fail     <= 1'b0;
            bank_busy    <= 1'b0;
            bank_left    <= 0;
        end else begin
            if (large_start_out)      window_short <= 1'b1;
            else if (large_apply_out) window_short <= 1'b0;

            // Lock detector on the Small cycles, one register behind the sequencer
            check <= small_track_out && !reacquire_out;
            if (loss)                           locked <= 1'b0;
            else if (check && chance(mode == 3 ? 300 : 30)) locked <= !cal_fail;

            // Calibration result
            if (cal_restart_out)     cal_fail <= 1'b0;
            else if (cal_finish_out) cal_fail <= chance(300);

            // Bank test in the monitor
            if (bank_start_out) begin
                bank_busy <= 1'b1;
                bank_left <= 1 + $urandom % (mode == 4 ? 20 : 300);
            end else if (bank_left > 0) begin
                bank_left <= bank_left - 1;
                if (bank_left == 1) bank_busy <= 1'b0;
            end
        end
    end

    always @(negedge ckr) begin
        loss  <= check && locked && chance(mode == 0 ? 100 : 5);
        retry <= check && !locked && chance(mode == 0 ? 50 : 3);
    end

endmodule
