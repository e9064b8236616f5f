`timescale 1ps/1fs
module unit_test;

    localparam int TAPS = 48;

    int failures = 0;

    // TDC DECODER
    logic [TAPS-1:0] taps;
    logic [TAPS-1:0] level;
    logic            rise_found;
    logic [6:0]      rise_half;
    logic            fall_found;
    logic [6:0]      fall_half;
    logic            period_valid;
    logic [6:0]      period;

    notoru_tdc_level #(.TAPS(TAPS)) level_history (.taps(taps), .level(level));

    notoru_tdc_decode #(.TAPS(TAPS)) decode (
        .level     (level),
        .rise_found(rise_found),
        .rise_half (rise_half),
        .fall_found(fall_found),
        .fall_half (fall_half)
    );

    notoru_tdc_period #(.TAPS(TAPS)) period_sample (
        .level     (level),
        .rise_found(rise_found),
        .rise_tap  (rise_half[6:1]),
        .fall_found(fall_found),
        .fall_tap  (fall_half[6:1]),
        .valid     (period_valid),
        .full      (),
        .period    (period)
    );

    // CKV high for the first half of each period after a rise; tap i is i taps before FREF
    function automatic logic [TAPS-1:0] chain(input real rise_ago, input real period_taps, input int bubble);
        logic [TAPS-1:0] value;
        real             phase;
        for (int i = 0; i < TAPS; i++) begin
            phase = (rise_ago - real'(i)) / period_taps;
            phase = phase - $floor(phase);
            value[i] = (phase < 0.5) ^ i[0];
        end
        if (bubble >= 0) value[bubble] = ~value[bubble];
        return value;
    endfunction

    task automatic check_decode(input real rise_ago, input real period_taps, input int bubble,
                                input int expected_half, input int expected_period);
        taps = chain(rise_ago, period_taps, bubble);
        #1;
        if (!rise_found || rise_half != 7'(expected_half) || !period_valid || period != 7'(expected_period)) begin
            $display("FAIL decode rise %0.1f period %0.1f bubble %0d: rise %0d/%0d period %0d/%0d",
                     rise_ago, period_taps, bubble, rise_found, rise_half, period_valid, period);
            failures++;
        end else begin
            $display("PASS decode rise %0.1f period %0.1f bubble %0d: rise_half %0d period %0d",
                     rise_ago, period_taps, bubble, rise_half, period);
        end
    endtask

    // UPPER COUNTER
    logic       q2   = 1'b0;
    logic       ckr  = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] s_captured = '0;
    logic [4:0] upper;

    notoru_upper_counter upper_counter (.q2(q2), .ckr(ckr), .rst_n(rst_n), .s(s_captured), .upper(upper));

    task automatic check_upper(input int start);
        int  count;
        int  reference;
        int  offset;
        int  bad;
        bit  first;
        bad   = 0;
        first = 1'b1;
        count = start;
        q2    = start[2];
        #10;
        rst_n = 1'b0;
        #10;
        rst_n = 1'b1;
        // 21 CKV edges a reference cycle at 170 ps, sampled at each simulated CKR rise
        for (int cycle = 0; cycle < 40; cycle++) begin
            for (int k = 0; k < 21 + (cycle % 3 == 0); k++) begin
                #85;
                count = count + 1;
                #20;
                q2 = count[2];
                #65;
            end
            // CKR rises half a period after the caught edge, s is captured on its fall
            #(-65 + 85);
            ckr = 1'b1;
            #30;
            s_captured = 3'(count);
            #1;
            reference = count / 8;
            if (cycle >= 1) begin
                if (first) begin
                    offset = (reference - int'(upper)) & 31;
                    first  = 1'b0;
                end else if (((reference - int'(upper)) & 31) != offset) begin
                    bad++;
                end
            end
            #1000;
            ckr = 1'b0;
            #1000;
        end
        if (bad != 0) begin
            $display("FAIL upper counter from ripple state %0d: %0d cycles off", start, bad);
            failures++;
        end else begin
            $display("PASS upper counter from ripple state %0d", start);
        end
    endtask

    // RECIPROCAL AND MULTIPLIER
    logic        clk = 1'b0;
    logic [10:0] tv  = 11'd320;
    logic        reciprocal_load = 1'b0;
    logic        reciprocal_ready;
    logic [15:0] reciprocal;
    logic        multiply_start = 1'b0;
    logic [15:0] multiplicand;
    logic [20:0] multiplier;
    logic        multiply_done;
    logic [36:0] product;

    notoru_reciprocal reciprocal_unit (.clk(clk), .rst_n(rst_n), .tv(tv), .load(reciprocal_load),
                                       .preset(16'd4321), .ready(reciprocal_ready), .reciprocal(reciprocal));
    notoru_multiplier #(.A_BITS(16), .B_BITS(21), .DIGIT(8)) multiplier_unit (
        .clk(clk), .rst_n(rst_n), .start(multiply_start), .a(multiplicand), .b(multiplier), .busy(),
        .done(multiply_done), .product(product));

    always #500 clk = !clk;

    // The reciprocal must be ready eight clock edges after T_V changes.
    task automatic check_reciprocal(input int value, input int expected);
        int cycles;
        @(negedge clk);
        tv     = 11'(value);
        cycles = 0;
        @(negedge clk);
        while (!reciprocal_ready && cycles < 10) begin
            @(negedge clk);
            cycles++;
        end
        if (int'(reciprocal) != expected || cycles != 7) begin
            $display("FAIL reciprocal of %0d: %0d after %0d cycles, expected %0d", value, reciprocal, cycles,
                     expected);
            failures++;
        end else begin
            $display("PASS reciprocal of %0d", value);
        end
    endtask

    task automatic check_product(input int a, input int b, input longint expected);
        @(negedge clk);
        multiplicand   = 16'(a);
        multiplier     = 21'(b);
        multiply_start = 1'b1;
        @(negedge clk);
        multiply_start = 1'b0;
        while (!multiply_done) @(negedge clk);
        if (longint'(product) != expected) begin
            $display("FAIL product %0d * %0d: %0d", a, b, product);
            failures++;
        end else begin
            $display("PASS product %0d * %0d", a, b);
        end
    endtask

    // FILTER
    // The phase into the filter is held at zero, so the integrator keeps its preset value.
    logic        filter_clock      = 1'b0;
    logic        filter_reset_n    = 1'b1;
    logic        hold              = 1'b0;
    logic        preset_start      = 1'b0;
    logic [6:0]  preset_medium     = 7'd64;
    logic [6:0]  preset_fine       = 7'd64;
    logic [14:0] preset_integrator = 15'd16384;
    logic        small_track       = 1'b0;
    logic        locked            = 1'b0;
    logic        recentre_enable   = 1'b1;
    logic        dither_enable     = 1'b0;
    logic [6:0]  medium_code;
    logic [6:0]  fine_code;

    notoru_filter filter (
        .ckr              (filter_clock),
        .rst_n            (filter_reset_n),
        .rst_sync_n       (filter_reset_n),
        .hold             (hold),
        .preset_start     (preset_start),
        .preset_coarse    (6'd20),
        .preset_medium    (preset_medium),
        .preset_fine      (preset_fine),
        .preset_integrator(preset_integrator),
        .fcw              (15'd2624),
        .gain_medium      (16'd1573),
        .fine_gain        (16'd12582),
        .stage_rv         (8'd0),
        .middle_phase     (15'sd0),
        .small_phase      (16'sd0),
        .advance          (1'b0),
        .large_start      (1'b0),
        .window_clear     (1'b0),
        .window_add       (1'b0),
        .large_decide     (1'b0),
        .large_apply      (1'b0),
        .large_product    (31'd0),
        .middle_track     (1'b0),
        .handover         (1'b0),
        .handover_medium  (7'd64),
        .small_track      (small_track),
        .reacquire        (1'b0),
        .locked           (locked),
        .recentre_enable  (recentre_enable),
        .dither_enable    (dither_enable),
        .override         (1'b0),
        .override_coarse  (6'd0),
        .override_medium  (7'd0),
        .override_fine    (7'd0),
        .coarse_code      (),
        .medium_code      (medium_code),
        .fine_code        (fine_code),
        .window_total     (),
        .window_short     (),
        .large_magnitude  (),
        .large_end        (),
        .large_rail       (),
        .ckv_fast         ()
    );

    task automatic filter_cycle();
        #5;
        filter_clock = 1'b1;
        #5;
        filter_clock = 1'b0;
    endtask

    // integrator in 1/256 fine LSB, the preset's unit
    function automatic int integrator_code();
        return int'(filter.integrator >>> 14);
    endfunction

    // The preset edge runs without lock, which clears the recentring count.
    task automatic preset_filter(input int medium_word, input int fine_word, input int integrator);
        locked            = 1'b0;
        small_track       = 1'b0;
        hold              = 1'b1;
        preset_start      = 1'b1;
        preset_medium     = 7'(medium_word);
        preset_fine       = 7'(fine_word);
        preset_integrator = 15'(integrator);
        filter_cycle();
        hold         = 1'b0;
        preset_start = 1'b0;
        small_track  = 1'b1;
    endtask

    // Mean of the fine word over 256 Small cycles against the integrator, both in 1/256 LSB
    task automatic check_mean(input int integrator, input bit dither);
        int sum;
        int expected;
        int lowest;
        int highest;
        bit pass;

        dither_enable = dither;
        preset_filter(64, 64, integrator);
        for (int k = 0; k < 16; k++) filter_cycle();
        sum     = 0;
        lowest  = 127;
        highest = 0;
        for (int k = 0; k < 256; k++) begin
            filter_cycle();
            sum = sum + int'(fine_code);
            if (int'(fine_code) < lowest)  lowest  = fine_code;
            if (int'(fine_code) > highest) highest = fine_code;
        end
        if (dither) begin
            expected = integrator;
            pass     = sum - expected <= 1 && expected - sum <= 1 && highest - lowest <= 1;
        end else begin
            expected = 256 * ((integrator + 128) / 256);
            pass     = sum == expected && highest == lowest;
        end
        pass = pass && integrator_code() == integrator;
        $display("%s filter mean dither %0d integrator %0.4f: fine %0d to %0d, mean %0.4f, expected %0.4f",
                 pass ? "PASS" : "FAIL", dither, real'(integrator) / 256.0, lowest, highest, real'(sum) / 256.0,
                 real'(expected) / 256.0);
        if (!pass) failures++;
        dither_enable = 1'b0;
    endtask

    // One recentring step from an integer integrator outside 32 to 96, and no second one
    task automatic check_recentre(input int fine, input int medium_step);
        int medium_before;
        int fine_before;
        int integrator_before;
        int changed_edges;
        int step_cycle;
        bit step_right;
        bit pass;
        string direction;

        direction = (medium_step > 0) ? "up" : "down";
        preset_filter(60, fine, fine * 256);
        locked        = 1'b1;
        changed_edges = 0;
        step_cycle    = -1;
        step_right    = 1'b0;
        for (int k = 1; k <= 200; k++) begin
            medium_before     = medium_code;
            fine_before       = fine_code;
            integrator_before = integrator_code();
            filter_cycle();
            if (int'(medium_code) != medium_before || int'(fine_code) != fine_before ||
                integrator_code() != integrator_before) begin
                changed_edges++;
                step_cycle = k;
                step_right = int'(medium_code) == medium_before + medium_step &&
                             int'(fine_code) == fine_before - 8 * medium_step &&
                             integrator_code() == integrator_before - 8 * 256 * medium_step;
            end
        end
        pass = changed_edges == 1 && step_right && step_cycle == 65;
        $display("%s filter recentring %s from fine %0d: edges with a change %0d, step at cycle %0d, medium 60 to %0d, fine %0d, integrator %0.4f",
                 pass ? "PASS" : "FAIL", direction, fine, changed_edges, step_cycle,
                 medium_code, fine_code, real'(integrator_code()) / 256.0);
        if (!pass) failures++;
        locked = 1'b0;
    endtask

    int mean_points [6] = '{64 * 256 + 77, 64 * 256 + 128, 64 * 256 + 1, 90, 100 * 256 + 192, 126 * 256 + 255};

    initial begin
        // rise 10.3 taps ago, 21-tap period: rise between taps 10 and 11, so 21 half taps
        check_decode(10.3, 21.0, -1, 21, 21);
        check_decode(10.3, 21.0, 4, 21, 21);
        // A bubble next to an edge (tap 30, edge at 31.3) cannot be told from the edge one tap
        // earlier with the bubble on the other side, and the vote takes the middle, so the
        // period sample comes out one tap short.
        check_decode(10.3, 21.0, 30, 21, 20);
        check_decode(10.3, 21.0, 27, 21, 21);
        check_decode(0.6, 21.0, -1, 1, 21);
        check_decode(0.6, 21.0, 12, 1, 21);
        check_decode(25.5, 42.0, -1, 51, 42);
        check_decode(25.5, 42.0, 40, 51, 42);
        // a period longer than the chain leaves only the half period
        check_decode(3.2, 70.0, -1, 7, 70);

        for (int start = 0; start < 8; start++) check_upper(start);

        rst_n = 1'b0;
        #10;
        rst_n = 1'b1;
        if (reciprocal != 16'd13107) begin
            $display("FAIL reciprocal after reset: %0d", reciprocal);
            failures++;
        end
        check_reciprocal(384, 10922);
        check_reciprocal(1999, 2098);
        check_reciprocal(2047, 2049);
        check_reciprocal(226, 18558);
        check_reciprocal(40, 64527);
        @(negedge clk);
        reciprocal_load = 1'b1;
        @(negedge clk);
        reciprocal_load = 1'b0;
        // A loaded value stands until the unit has worked out the reciprocal again.
        if (reciprocal != 16'd4321 || reciprocal_ready) begin
            $display("FAIL reciprocal load: %0d", reciprocal);
            failures++;
        end else begin
            $display("PASS reciprocal load");
        end
        repeat (8) @(negedge clk);
        if (reciprocal != 16'd64527 || !reciprocal_ready) begin
            $display("FAIL reciprocal after a load: %0d", reciprocal);
            failures++;
        end else begin
            $display("PASS reciprocal after a load");
        end
        check_product(65535, 2097151, 137436790785);
        check_product(40503, 1234567, 50003667201);
        check_product(3, 5, 15);

        filter_reset_n = 1'b0;
        #10;
        filter_reset_n = 1'b1;
        for (int k = 0; k < 6; k++) begin
            check_mean(mean_points[k], 1'b1);
            check_mean(mean_points[k], 1'b0);
        end
        check_recentre(100, 1);
        check_recentre(30, -1);

        $display("unit.failures = %0d", failures);
        $finish;
    end

endmodule
