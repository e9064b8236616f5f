// Random cycles on the filter and its earlier revision side by side, each output compared where the sequencer reads it.
module lockstep_filter;

    typedef enum logic [2:0] {MODE_HOLD, MODE_LARGE, MODE_MIDDLE, MODE_BANK, MODE_SMALL} mode_t;
    typedef enum logic [1:0] {LARGE_GAP, LARGE_COUNT, LARGE_DECIDE, LARGE_RESULT} large_step_t;

    logic               ckr = 1'b0;
    logic               rst_n = 1'b0;
    logic               rst_sync_n = 1'b0;
    logic               hold = 1'b1;
    logic               preset_start = 1'b0;
    logic [5:0]         preset_coarse = '0;
    logic [6:0]         preset_medium = '0;
    logic [6:0]         preset_fine = '0;
    logic [14:0]        preset_integrator = '0;
    logic [14:0]        fcw = 15'd2624;
    logic [15:0]        gain_medium = 16'd1573;
    logic [15:0]        fine_gain = 16'd12582;
    logic [7:0]         stage_rv = '0;
    logic signed [14:0] middle_phase = '0;
    logic signed [15:0] small_phase = '0;
    logic               advance = 1'b0;
    logic               large_start = 1'b0;
    logic               window_clear = 1'b0;
    logic               window_add = 1'b0;
    logic               large_decide = 1'b0;
    logic               large_apply = 1'b0;
    logic [30:0]        large_product = '0;
    logic               middle_track = 1'b0;
    logic               handover = 1'b0;
    logic [6:0]         handover_medium = '0;
    logic               small_track = 1'b0;
    logic               reacquire = 1'b0;
    logic               locked = 1'b0;
    logic               recentre_enable = 1'b0;
    logic               dither_enable = 1'b0;
    logic               override = 1'b0;
    logic [5:0]         override_coarse = '0;
    logic [6:0]         override_medium = '0;
    logic [6:0]         override_fine = '0;

    // OUTPUTS, NEW AND REFERENCE
    logic [5:0]  coarse_code[2];
    logic [6:0]  medium_code[2];
    logic [6:0]  fine_code[2];
    logic [10:0] window_total[2];
    logic        window_short[2];
    logic [14:0] large_magnitude[2];
    logic        large_end[2];
    logic        large_rail[2];
    logic        ckv_fast[2];

    `define LOCKSTEP_PORTS(index) \
        .ckr(ckr), .rst_n(rst_n), .rst_sync_n(rst_sync_n), .hold(hold), .preset_start(preset_start), \
        .preset_coarse(preset_coarse), .preset_medium(preset_medium), .preset_fine(preset_fine), \
        .preset_integrator(preset_integrator), .fcw(fcw), .gain_medium(gain_medium), .fine_gain(fine_gain), \
        .stage_rv(stage_rv), .middle_phase(middle_phase), .small_phase(small_phase), .advance(advance), \
        .large_start(large_start), .window_clear(window_clear), .window_add(window_add), \
        .large_decide(large_decide), .large_apply(large_apply), .large_product(large_product), \
        .middle_track(middle_track), .handover(handover), .handover_medium(handover_medium), \
        .small_track(small_track), .reacquire(reacquire), .locked(locked), \
        .recentre_enable(recentre_enable), .dither_enable(dither_enable), .override(override), \
        .override_coarse(override_coarse), .override_medium(override_medium), .override_fine(override_fine), \
        .coarse_code(coarse_code[index]), .medium_code(medium_code[index]), .fine_code(fine_code[index]), \
        .window_total(window_total[index]), .window_short(window_short[index]), \
        .large_magnitude(large_magnitude[index]), .large_end(large_end[index]), \
        .large_rail(large_rail[index]), .ckv_fast(ckv_fast[index])

    notoru_filter filter (`LOCKSTEP_PORTS(0));
    notoru_filter_reference reference (`LOCKSTEP_PORTS(1));

    // STIMULUS STATE
    mode_t       mode = MODE_HOLD;
    large_step_t large_step = LARGE_GAP;
    int          mode_cycles = 0;       // cycles left in this mode or step
    int          result_wait = 0;       // cycles since the decide cycle
    int          reset_cycles = 3;
    int          sync_delay = 0;
    bit          written = 1'b0;        // the integrator has been written since the reset
    bit          last_preset = 1'b0;
    int          phase_drift = 0;
    int          phase_spread = 16;

    function automatic int pick(input int low, input int high);
        return low + int'($urandom % 32'(high - low + 1));
    endfunction

    function automatic bit chance(input int per_million);
        return ($urandom % 1000000) < 32'(per_million);
    endfunction

    // A value of random length, so small and saturating values both come up
    function automatic logic [30:0] sized(input int bits);
        int length;
        length = pick(0, bits);
        return 31'($urandom) & 31'((64'd1 << length) - 1);
    endfunction

    task automatic enter(input mode_t next);
        mode = next;
        case (next)
            MODE_HOLD:   mode_cycles = pick(1, 12);
            MODE_LARGE:  begin large_step = LARGE_GAP; mode_cycles = pick(0, 4); end
            MODE_MIDDLE: mode_cycles = pick(0, 160);
            MODE_BANK:   mode_cycles = pick(1, 40);
            default:     mode_cycles = chance(400000) ? pick(1, 300) : chance(700000) ? pick(300, 4000) : pick(4000, 40000);
        endcase
        if (next == MODE_SMALL) begin
            locked          = 1'b0;
            recentre_enable = chance(700000);
            dither_enable   = chance(500000);
            phase_drift     = pick(-40, 40);
            phase_spread    = 1 << pick(0, 10);
        end
    endtask

    task automatic drive();
        logic [15:0] phase;

        // defaults
        advance      = 1'b0;
        large_start  = 1'b0;
        window_clear = 1'b0;
        window_add   = 1'b0;
        large_decide = 1'b0;
        large_apply  = 1'b0;
        middle_track = 1'b0;
        handover     = 1'b0;
        small_track  = 1'b0;
        reacquire    = 1'b0;
        override     = 1'b0;
        preset_start = 1'b0;
        hold         = 1'b0;

        // free inputs
        stage_rv      = chance(20000) ? 8'($urandom) : stage_rv + 8'(pick(0, chance(50000) ? 255 : 40));
        large_product = chance(500000) ? sized(31) : sized(24);
        // a step of exactly half a band now and then, so the rounding of a negative step is reached
        if (chance(200000)) large_product[15:0] = 16'(1) << pick(9, 16);
        middle_phase  = chance(100000) ? 15'($urandom) : 15'(pick(-2000, 2000));
        phase = 16'(int'(small_phase) + phase_drift + pick(-phase_spread, phase_spread));
        if (chance(2000)) phase = 16'($urandom);
        if (chance(1000)) phase = '0;
        // A jump on the cycle a recentring step is decided can carry the integrator past its rails.
        if (reference.recentre_count == 6'd63 && chance(300000)) phase = 16'($urandom);
        small_phase = phase;
        if (chance(1000)) fine_gain = chance(300000) ? 16'($urandom) : 16'(pick(8000, 20000));
        if (chance(1000)) gain_medium = chance(300000) ? 16'($urandom) : 16'(pick(800, 3000));
        handover_medium = 7'($urandom);
        preset_coarse     = 6'($urandom);
        preset_medium     = 7'($urandom);
        preset_fine       = 7'($urandom);
        preset_integrator = chance(300000) ? 15'($urandom) : 15'(pick(0, 128) * 256 + pick(-300, 300));
        override_coarse   = 6'($urandom);
        override_medium   = 7'($urandom);
        override_fine     = 7'($urandom);
        if (chance(5000)) recentre_enable = !recentre_enable;
        if (chance(5000)) dither_enable = !dither_enable;

        // reset, again now and then
        if (reset_cycles == 0 && chance(20)) begin
            reset_cycles = pick(1, 3);
            sync_delay   = pick(0, 2);
        end
        if (reset_cycles > 0) begin
            rst_n        = 1'b0;
            rst_sync_n   = 1'b0;
            hold         = 1'b1;
            reset_cycles--;
            written      = 1'b0;
            locked       = 1'b0;
            last_preset  = 1'b0;
            enter(MODE_HOLD);
            return;
        end
        rst_n = 1'b1;
        if (sync_delay > 0) begin
            sync_delay--;
            hold = 1'b1;
            return;
        end
        rst_sync_n = 1'b1;

        if (mode != MODE_HOLD && chance(100)) enter(MODE_HOLD);
        if ((mode == MODE_LARGE || mode == MODE_MIDDLE || mode == MODE_SMALL) && chance(300)) begin
            reacquire   = 1'b1;
            large_start = 1'b1;
            locked      = 1'b0;
            fcw         = chance(500000) ? 15'($urandom) : 15'(pick(1700, 3300));
            enter(MODE_LARGE);
            return;
        end

        advance = chance(900000);
        case (mode)
            MODE_HOLD: begin
                hold         = 1'b1;
                preset_start = chance(150000);
                large_start  = !preset_start;
                locked       = 1'b0;
                if (preset_start) written = 1'b1;
                last_preset  = preset_start;
                if (chance(100000)) fcw = chance(500000) ? 15'($urandom) : 15'(pick(1700, 3300));
                if (mode_cycles > 0) mode_cycles--;
                else if (last_preset) enter(chance(600000) ? MODE_SMALL : MODE_MIDDLE);
                else enter(MODE_LARGE);
            end
            MODE_LARGE: begin
                if (advance) case (large_step)
                    LARGE_GAP: begin
                        if (mode_cycles > 0) mode_cycles--;
                        else begin
                            window_clear = 1'b1;
                            large_step   = LARGE_COUNT;
                            mode_cycles  = pick(2, 33);
                        end
                    end
                    LARGE_COUNT: begin
                        window_add = 1'b1;
                        if (mode_cycles > 0) mode_cycles--;
                        else large_step = LARGE_DECIDE;
                    end
                    LARGE_DECIDE: begin
                        large_decide = 1'b1;
                        large_step   = LARGE_RESULT;
                        result_wait  = 0;
                        mode_cycles  = pick(6, 14);
                    end
                    default: ;
                endcase
                if (large_step == LARGE_RESULT && !large_decide) begin
                    result_wait++;
                    if (advance && result_wait >= mode_cycles) begin
                        large_apply = 1'b1;
                        if (large_end[1] && chance(300000) || chance(10000)) enter(MODE_MIDDLE);
                        else begin
                            large_step  = LARGE_GAP;
                            mode_cycles = pick(0, 4);
                        end
                    end
                end
            end
            MODE_MIDDLE: begin
                if (advance) begin
                    if (mode_cycles > 0) begin
                        middle_track = 1'b1;
                        mode_cycles--;
                    end else begin
                        handover = 1'b1;
                        written  = 1'b1;
                        enter(chance(200000) ? MODE_BANK : MODE_SMALL);
                    end
                end
            end
            MODE_BANK: begin
                override = 1'b1;
                if (mode_cycles > 0) mode_cycles--;
                else if (advance) begin
                    override = 1'b0;
                    handover = 1'b1;
                    enter(MODE_SMALL);
                end
            end
            default: begin
                small_track = advance && chance(980000);
                if (chance(2000)) locked = !locked;
                else if (!locked && chance(20000)) locked = 1'b1;
                if (mode_cycles > 0) mode_cycles--;
                else if (chance(100000)) enter(MODE_HOLD);
                else begin
                    reacquire   = 1'b1;
                    large_start = 1'b1;
                    locked      = 1'b0;
                    enter(MODE_LARGE);
                end
            end
        endcase
        if (small_track && !written) $fatal(1, "lockstep bench: Small update before the integrator is written");
    endtask

    // RUN
    int unsigned cycles = 1000;
    int unsigned seed = 1;
    int unsigned cycle = 0;
    int unsigned mismatches = 0;
    int unsigned covers[9] = '{default: 0};    // applies, ends, bracketed applies, recentring steps, rails, saturated steps, fine rails, resets, integrator below zero

    // The DCO words, ckv_fast and window_short are read on every cycle. The rest are read
    // by the sequencer only on the cycles named beside them, and may differ elsewhere.
    function automatic bit differs();
        bit result;
        result = coarse_code[0] != coarse_code[1] || medium_code[0] != medium_code[1] ||
                 fine_code[0] != fine_code[1] || window_short[0] != window_short[1] ||
                 ckv_fast[0] != ckv_fast[1];
        // decide_total and the T_V request, on large_decide
        if (large_decide && window_total[0] != window_total[1]) result = 1'b1;
        // cal_rail is large_decide and large_rail
        if (large_decide && large_rail[0] != large_rail[1]) result = 1'b1;
        // the gain product loads on error_load, which is the decide cycle or a later one before the apply
        if ((large_decide || mode == MODE_LARGE && large_step == LARGE_RESULT) &&
            large_magnitude[0] != large_magnitude[1]) result = 1'b1;
        // the step after STEP_RESULT, on large_apply
        if (large_apply && large_end[0] != large_end[1]) result = 1'b1;
        return result;
    endfunction

    always #5 ckr = ~ckr;

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));
        for (cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ckr);
            drive();
            #1;
            if (large_apply) covers[0]++;
            if (large_apply && large_end[1]) covers[1]++;
            if (large_apply && reference.bracket_now) covers[2]++;
            if (reference.recentre_apply) covers[3]++;
            if (large_rail[1]) covers[4]++;
            if (large_apply && reference.product_overflow) covers[5]++;
            if (small_track && (reference.fine_next == 0 || reference.fine_next == 127)) covers[6]++;
            if (!rst_n) covers[7]++;
            if (reference.integrator < 0 && small_track) covers[8]++;
            if (differs()) begin
                mismatches++;
                if (mismatches <= 8)
                    $display("mismatch at cycle %0d mode %s: coarse %0d/%0d medium %0d/%0d fine %0d/%0d total %0d/%0d short %0d/%0d magnitude %0d/%0d end %0d/%0d rail %0d/%0d fast %0d/%0d",
                             cycle, mode.name(), coarse_code[0], coarse_code[1], medium_code[0], medium_code[1],
                             fine_code[0], fine_code[1], window_total[0], window_total[1],
                             window_short[0], window_short[1], large_magnitude[0], large_magnitude[1],
                             large_end[0], large_end[1], large_rail[0], large_rail[1], ckv_fast[0], ckv_fast[1]);
            end
        end
        $display("lockstep.covers = applies %0d ends %0d bracketed %0d recentring %0d rails %0d saturated %0d fine_rails %0d reset_cycles %0d integrator_below_zero %0d",
                 covers[0], covers[1], covers[2], covers[3], covers[4], covers[5], covers[6], covers[7], covers[8]);
        $display("lockstep.seed = %0d", seed);
        $display("lockstep.cycles = %0d", cycles);
        $display("lockstep.mismatches = %0d", mismatches);
        $finish;
    end

endmodule
