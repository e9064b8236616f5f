`timescale 1ps/1ps
module lockstep_phase_detector;

    localparam int TAPS   = 48;
    localparam int PERIOD = 3200;      // CKR, high for the first 2 ns

    // SHARED INPUTS
    logic               ckr  = 1'b0;
    logic               rst_n = 1'b0;
    logic               q2   = 1'b0;
    logic [2:0]         s    = '0;
    logic [TAPS-1:0]    t    = '0;
    logic               running = 1'b0;
    logic               preset_start = 1'b0;
    logic [14:0]        fcw  = 15'd2560;
    logic [10:0]        tv   = 11'd320;
    logic [15:0]        preset_reciprocal = 16'd13107;
    logic               advance = 1'b0;
    logic               align   = 1'b0;
    logic [14:0]        align_target = '0;
    logic               unwrap  = 1'b0;

    // OUTPUTS
    logic               stage_valid [2];
    logic [7:0]         stage_rv [2];
    logic signed [14:0] middle_phase [2];
    logic signed [15:0] unwrapped_next [2];
    logic signed [15:0] unwrapped [2];
    logic               period_valid [2];
    logic               period_full [2];
    logic [6:0]         period_sample [2];

    notoru_phase_detector #(.TAPS(TAPS)) design_unit (
        .ckr              (ckr),
        .rst_n            (rst_n),
        .q2               (q2),
        .s                (s),
        .t                (t),
        .running          (running),
        .preset_start     (preset_start),
        .fcw              (fcw),
        .tv               (tv),
        .preset_reciprocal(preset_reciprocal),
        .advance          (advance),
        .align            (align),
        .align_target     (align_target),
        .unwrap           (unwrap),
        .stage_valid      (stage_valid[0]),
        .stage_rv         (stage_rv[0]),
        .middle_phase     (middle_phase[0]),
        .unwrapped_next   (unwrapped_next[0]),
        .unwrapped        (unwrapped[0]),
        .period_valid     (period_valid[0]),
        .period_full      (period_full[0]),
        .period_sample    (period_sample[0])
    );

    notoru_phase_detector_reference #(.TAPS(TAPS)) reference_unit (
        .ckr              (ckr),
        .rst_n            (rst_n),
        .q2               (q2),
        .s                (s),
        .t                (t),
        .running          (running),
        .preset_start     (preset_start),
        .fcw              (fcw),
        .tv               (tv),
        .preset_reciprocal(preset_reciprocal),
        .advance          (advance),
        .align            (align),
        .align_target     (align_target),
        .unwrap           (unwrap),
        .stage_valid      (stage_valid[1]),
        .stage_rv         (stage_rv[1]),
        .middle_phase     (middle_phase[1]),
        .unwrapped_next   (unwrapped_next[1]),
        .unwrapped        (unwrapped[1]),
        .period_valid     (period_valid[1]),
        .period_full      (period_full[1]),
        .period_sample    (period_sample[1])
    );

    // RANDOM SOURCE
    int unsigned seed   = 1;
    int unsigned cycles = 1000;
    int unsigned state;

    function automatic int unsigned next_random();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state;
    endfunction

    function automatic int unsigned below(input int unsigned bound);
        return next_random() % bound;
    endfunction

    // TDC CHAIN
    // CKV is high for the first half of its period after a rise. Tap i is i taps
    // before FREF and even taps are inverted, as in the chain.
    real period_taps;
    real rise_ago;

    function automatic logic [TAPS-1:0] chain(input real ago, input real span);
        logic [TAPS-1:0] value;
        real             phase;
        for (int i = 0; i < TAPS; i++) begin
            phase    = (ago - real'(i)) / span;
            phase    = phase - $floor(phase);
            value[i] = (phase < 0.5) ^ i[0];
        end
        return value;
    endfunction

    task automatic new_sample();
        int kind;
        kind = int'(below(1000));
        rise_ago = rise_ago + 0.37 + real'(below(1000)) / 1000.0;
        if (rise_ago > period_taps) rise_ago = rise_ago - period_taps;
        if (kind < 5) begin
            t = {next_random(), next_random()};                 // no edge structure at all
        end else begin
            t = chain(rise_ago, period_taps);
            if (kind < 80) t[below(TAPS)] ^= 1'b1;               // one bubble
            if (kind < 10) t[below(TAPS)] ^= 1'b1;               // a second one
        end
        s = 3'(next_random());
    endtask

    // CONTROL AS THE SEQUENCER GIVES IT
    // running rises one cycle after the release, advance needs running and
    // stage_valid, align and unwrap come only with advance.
    int hold_cycles;
    time started;
    logic released;
    int run_cycles;

    task automatic new_period();
        case (below(8))
            0:       period_taps = 50.0 + real'(below(4000)) / 100.0;     // fewer than three edges
            1:       period_taps = 4.0 + real'(below(800)) / 100.0;
            default: period_taps = 14.0 + real'(below(1800)) / 100.0;
        endcase
        rise_ago = real'(below(1000)) / 1000.0 * period_taps;
    endtask

    task automatic new_settings();
        preset_start      = below(2) == 0;
        fcw               = 15'(2048 + below(1025));
        preset_reciprocal = 16'(next_random());
        new_period();
    endtask

    task automatic new_controls();
        int roll;
        roll = int'(below(1000));
        if (roll < 3)        tv = 11'(next_random());
        else if (roll < 15)  tv = 11'(180 + below(400));
        else if (roll < 17)  tv = 11'(below(70));
        if (roll >= 990) new_period();
        advance      = running && stage_valid[1] && below(16) != 0;
        align        = advance && below(32) == 0;
        unwrap       = advance && below(4) != 0;
        align_target = 15'(next_random());
    endtask

    // Q2 TOGGLES
    // The ripple counter's Q2 runs at a few times the CKR rate and is not
    // related to CKR.
    int unsigned q2_state;

    initial begin
        #1;
        q2_state = state ^ 32'h5bd1e995;
        forever begin
            q2_state = q2_state ^ (q2_state << 13);
            q2_state = q2_state ^ (q2_state >> 17);
            q2_state = q2_state ^ (q2_state << 5);
            #(150 + q2_state % 700);
            q2 = !q2;
        end
    end

    // COMPARE
    // stage_valid and unwrapped are compared in every cycle. The other outputs come
    // from stage registers without a reset, so they are compared in the cycles in
    // which the reference marks the stage valid, as the loop reads them only then.
    longint unsigned compared = 0;
    longint unsigned mismatches = 0;
    longint unsigned valid_cycles = 0;
    longint unsigned full_cycles = 0;
    longint unsigned half_cycles = 0;
    longint unsigned resets = 0;

    task automatic compare();
        bit bad;
        bad = stage_valid[0] != stage_valid[1] || unwrapped[0] != unwrapped[1];
        if (stage_valid[1])
            bad = bad || stage_rv[0] != stage_rv[1] || middle_phase[0] != middle_phase[1] ||
                  unwrapped_next[0] != unwrapped_next[1] || period_valid[0] != period_valid[1] ||
                  period_full[0] != period_full[1] || period_sample[0] != period_sample[1];
        compared++;
        if (stage_valid[1]) valid_cycles++;
        if (stage_valid[1] && period_full[1]) full_cycles++;
        if (stage_valid[1] && period_valid[1] && !period_full[1]) half_cycles++;
        if (bad) begin
            mismatches++;
            if (mismatches <= 20)
                $display("mismatch cycle %0d: valid %0b/%0b rv %0d/%0d middle %0d/%0d next %0d/%0d unwrapped %0d/%0d period %0b%0b%0d/%0b%0b%0d",
                         compared, stage_valid[0], stage_valid[1], stage_rv[0], stage_rv[1],
                         middle_phase[0], middle_phase[1], unwrapped_next[0], unwrapped_next[1],
                         unwrapped[0], unwrapped[1], period_valid[0], period_full[0], period_sample[0],
                         period_valid[1], period_full[1], period_sample[1]);
        end
    endtask

    // CYCLES
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
        state = seed * 32'h9e3779b9 + 32'h6b43a9b5;
        if (state == 0) state = 1;
        new_settings();
        hold_cycles = 3;
        run_cycles  = 0;
        new_sample();

        for (int unsigned cycle = 0; cycle < cycles; cycle++) begin
            // running follows the reset one rise late, as the sequencer's register does
            started  = $time;
            released = rst_n;
            ckr      = 1'b1;
            #100;
            running = released;

            // RESET
            // The core reset is asserted at any time and released just after a rise.
            if (hold_cycles > 0) begin
                hold_cycles--;
                if (hold_cycles == 0) begin
                    rst_n      = 1'b1;
                    run_cycles = 200 + int'(below(6000));
                end
            end
            new_controls();
            #400;
            new_sample();
            #1500;
            ckr = 1'b0;
            #(300 + below(600));
            if (rst_n && run_cycles > 0) begin
                run_cycles--;
                if (run_cycles == 0) begin
                    rst_n       = 1'b0;
                    resets++;
                    hold_cycles = 2 + int'(below(10));
                    running     = 1'b0;
                    advance     = 1'b0;
                    align       = 1'b0;
                    unwrap      = 1'b0;
                    tv          = 11'd320;
                    new_settings();
                end
            end
            #(started + PERIOD - 50 - $time);
            compare();
            #50;
        end
        $display("lockstep.resets = %0d", resets);
        $display("lockstep.valid_cycles = %0d", valid_cycles);
        $display("lockstep.full_periods = %0d", full_cycles);
        $display("lockstep.half_periods = %0d", half_cycles);
        $display("lockstep.cycles = %0d", compared);
        $display("lockstep.mismatches = %0d", mismatches);
        $finish;
    end

endmodule
