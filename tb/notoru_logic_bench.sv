`timescale 1ps/1fs
module notoru_logic_bench;
    import notoru_measure_pkg::*;

    localparam real REF_PERIOD_PS    = 4000.0;
    localparam real F_REF_MHZ        = 250.0;
    localparam int  TAPS             = 48;
    localparam int  MAX_CYCLES       = 32768;
    localparam int  FREQUENCY_WINDOW = 128;      // reference cycles
    localparam int  PHASE_WINDOW     = 64;
    localparam real SETTLE_LIMIT     = 50.0e-6;
    localparam real SETTLE_BUDGET_US = 12.0;
    localparam real GAIN_LIMIT       = 0.065;
    localparam real PHASE_LIMIT      = 0.125;    // UI
    localparam real TV_LIMIT         = 0.03;
    localparam real START_PHASE      = 0.3;      // UI
    localparam int  BANK_CYCLES      = 600000;   // longest bank test allowed, reference cycles
    // An aborted base runs above 6.4 GHz from its word change until the words are back at
    // every bank on: about 7 CKR cycles, under 40 CKV cycles each below 10 GHz.
    localparam int  ABORT_OVERSPEED  = 300;      // CKV cycles

    string corner = "tt";
    string table_path;
    bit    trace  = 1'b0;
    string case_set = "full";                   // full, short (+short), starts, dead_coarse, bank, scaled, recentre or spur (+cases=NAME)
    real   coarse_scale = 1.0;                  // every coarse weight of the table times this (+coarse_scale=X)

    logic               rst_n      = 1'b1;
    logic               fref       = 1'b0;
    logic               write      = 1'b0;
    logic               read       = 1'b0;
    logic [4:0]         address    = '0;
    logic [15:0]        write_data = '0;
    wire  [15:0]        read_data;
    wire                ckv;
    wire                ckr;
    wire                q2;
    wire                mon;
    wire                clkout;
    wire  [2:0]         s;
    wire  [TAPS-1:0]    t;
    wire                dco_en;
    wire  [5:0]         coarse_code;
    wire  [6:0]         medium_code;
    wire  [6:0]         fine_code;
    wire                locked;
    wire signed [11:0]  phase_error;
    wire                probe_ckv;

    notoru_dco_model dco (
        .en         (dco_en),
        .coarse_code(coarse_code),
        .medium_code(medium_code),
        .fine_code  (fine_code),
        .ckv        (ckv)
    );

    notoru_tdc_model #(.TAPS(TAPS)) tdc (.ckv(ckv), .fref(fref), .t(t));
    notoru_retimer_model retimer (.fref(fref), .ckv(ckv), .ckr(ckr));
    notoru_counter_model counter (.ckv(ckv), .ckr(ckr), .s(s), .q2(q2));
    notoru_outdiv_model outdiv (.ckv(ckv), .clkout(clkout), .mon(mon));

    // A second DCO, never enabled, gives the table's frequency at any word.
    notoru_dco_model probe (
        .en         (1'b0),
        .coarse_code(6'd0),
        .medium_code(7'd0),
        .fine_code  (7'd0),
        .ckv        (probe_ckv)
    );

    notoru_ctrl #(.TAPS(TAPS)) dut (
        .rst_n      (rst_n),
        .fref       (fref),
        .write      (write),
        .read       (read),
        .address    (address),
        .write_data (write_data),
        .read_data  (read_data),
        .ckr        (ckr),
        .q2         (q2),
        .mon        (mon),
        .s          (s),
        .t          (t),
        .dco_en     (dco_en),
        .coarse_code(coarse_code),
        .medium_code(medium_code),
        .fine_code  (fine_code),
        .locked     (locked),
        .phase_error(phase_error)
    );

    always #(REF_PERIOD_PS / 2.0) fref = ~fref;

    function automatic real frequency_mhz(input int c, input int m, input int f);
        return 1.0e6 / probe.period_at(6'(c), 7'(m), 7'(f));
    endfunction

    // DCO PHASE AT EVERY FREF RISE
    // Each FREF time is held until the next CKV rise, then placed between the two rises.
    real    phase [];
    real    fref_time [];
    real    frequency_errors [];
    real    deviation [];
    int     cycle        = 0;
    bit     recording    = 1'b0;
    bit     pending      = 1'b0;
    real    pending_fref = 0.0;
    real    last_rise    = 0.0;
    longint rise_count   = 0;

    always @(posedge ckv) begin
        if (pending && recording && cycle < MAX_CYCLES && rise_count > 0) begin
            phase[cycle]     = phase_at(rise_count, last_rise, $realtime, pending_fref);
            fref_time[cycle] = pending_fref;
            cycle            = cycle + 1;
        end
        pending    = 1'b0;
        rise_count = rise_count + 1;
        last_rise  = $realtime;
    end

    always @(posedge fref) begin
        if (recording) begin
            pending_fref = $realtime;
            pending      = 1'b1;
        end
    end

    // LARGE GEAR END
    real large_end_time = -1.0;

    always @(posedge ckr) if (recording && large_end_time < 0.0 && dut.loop.gear == 2'd2) large_end_time = $realtime;

    // BANK TEST SPAN
    real bank_start_time      = -1.0;
    real bank_end_time        = -1.0;
    int  overspeed_before_test = 0;
    int  overspeed_after_test  = 0;
    int  band_before_test      = -1;
    int  band_after_test       = -1;    // the band of the first Large window after the test

    always @(posedge dut.loop.bank_busy) begin
        bank_start_time       = $realtime;
        overspeed_before_test = dco.overspeed_cycles;
        band_before_test      = dut.loop.filter.band;
        band_after_test       = -1;
    end

    // ratio_first is the register set by a Large decide, so this also runs on the routed netlist.
    always @(posedge ckr)
        if (bank_end_time > 0.0 && band_after_test < 0 && dut.loop.filter.ratio_first) band_after_test = coarse_code;

    always @(posedge dut.loop.bank_done) begin
        bank_end_time        = $realtime;
        overspeed_after_test = dco.overspeed_cycles;
    end

    `include "notoru_registers.svh"

    // RESULTS
    int  failures = 0;
    int  cases    = 0;
    int  last_coarse;
    int  last_medium;
    int  last_fine;
    int  last_gain;
    int  last_tv;
    int  last_fcw;

    // MEDIUM BITS MOVED DURING THE CALIBRATION AVERAGES
    // Sampled on the CKR fall, where the words are steady, from the start of a case up to
    // its bank test. The Middle gear's settle and average steps are read from the
    // sequencer's registers, so this also runs on the routed netlist; the medium word moves
    // only on a reference sample there, so the cycles without one change nothing.
    localparam logic [1:0] BENCH_GEAR_MIDDLE  = 2'd2;
    localparam logic [3:0] BENCH_STEP_SETTLE  = 4'd4;
    localparam logic [3:0] BENCH_STEP_AVERAGE = 4'd5;

    logic [6:0] averaged_span     = '0;
    logic [6:0] averaged_previous = '0;
    logic       averaging;
    logic       settling;

    assign averaging = dut.loop.sequencer.gear == BENCH_GEAR_MIDDLE && dut.loop.sequencer.step == BENCH_STEP_AVERAGE;
    assign settling  = dut.loop.sequencer.gear == BENCH_GEAR_MIDDLE && dut.loop.sequencer.step == BENCH_STEP_SETTLE;

    always @(negedge ckr) begin
        if (averaging && bank_start_time < 0.0)
            averaged_span = averaged_span | (medium_code ^ averaged_previous);
        if (settling || averaging) averaged_previous = medium_code;
    end

    task automatic report(input bit pass, input string line);
        cases = cases + 1;
        if (!pass) failures = failures + 1;
        $display("%s %s corner=%s", pass ? "PASS" : "FAIL", line, corner);
    endtask

    task automatic clear_hooks();
        dco.stopped          = 1'b0;
        dco.drift            = 1.0;
        dco.dead_coarse      = '0;
        dco.dead_medium      = '0;
        dco.swapped_medium   = '0;
        dco.overspeed_cycles = 0;
        dco.unknown_words    = 0;
        tdc.bubble_errors    = 0;
    endtask

    task automatic wait_for_lock(input int limit);
        int waited;

        waited = 0;
        while (waited < limit && !locked) begin
            @(posedge fref);
            waited = waited + 1;
        end
    endtask

    // Reset, then the control word, any options away from their reset, and the control bits
    task automatic start_loop(input int fcw_code, input int ripple_start, input logic [15:0] control,
                              input logic [15:0] options = OPTIONS_RESET);
        rst_n     = 1'b0;
        recording = 1'b0;
        counter.load(ripple_start);
        repeat (4) @(posedge fref);
        @(negedge fref);
        rst_n            = 1'b1;
        cycle            = 0;
        large_end_time   = -1.0;
        recording        = 1'b1;
        write_register(ADDRESS_FCW, 16'(fcw_code));
        if (options != OPTIONS_RESET) write_register(ADDRESS_OPTIONS, options);
        write_register(ADDRESS_CONTROL, control);
    endtask

    // Frequency at a fractional medium position, fine at mid-code, from the table
    function automatic real medium_mhz(input int c, input real position);
        int lower;
        lower = $floor(position);
        if (lower < 0) lower = 0;
        if (lower > 126) lower = 126;
        return frequency_mhz(c, lower, 64) +
               (position - real'(lower)) * (frequency_mhz(c, lower + 1, 64) - frequency_mhz(c, lower, 64));
    endfunction

    // Medium step over the calibration's own span, from the table
    function automatic real span_step_mhz(input int c, input real first, input real second);
        if (first == second) return 0.0;
        return (medium_mhz(c, first) - medium_mhz(c, second)) / (second - first);
    endfunction

    // COLD START: reset release, calibration and lock
    task automatic run_start(input string name, input int fcw_code, input int ripple_start,
                             output bit pass);
        real         fcw;
        real         release_time;
        real         settle_us;
        real         large_us;
        real         final_phase;
        real         km_measured;
        real         km_true;
        real         first_average;
        real         second_average;
        real         km_error;
        real         tv_true;
        real         tv_error;
        real         count_error;
        int          settle;
        logic [15:0] status;
        logic [15:0] gain;
        logic [15:0] tv_code;
        logic [15:0] words;
        logic [15:0] monitor_count;

        fcw = real'(fcw_code) / 128.0;
        clear_hooks();
        start_loop(fcw_code, ripple_start, RUN | MONITOR);
        release_time = $realtime;
        repeat (5000) @(posedge fref);

        read_register(ADDRESS_STATUS, status);
        read_register(ADDRESS_FINE_GAIN, gain);
        read_register(ADDRESS_TV, tv_code);
        read_register(ADDRESS_WORDS, words);
        read_register(ADDRESS_MONITOR_COUNT, monitor_count);
        recording = 1'b0;

        // settle time from the windowed frequency
        for (int k = 0; k < cycle; k++) begin
            if (k < FREQUENCY_WINDOW) frequency_errors[k] = 1.0;
            else frequency_errors[k] = frequency_error(phase[k], phase[k - FREQUENCY_WINDOW], FREQUENCY_WINDOW, fcw);
        end
        settle    = settle_index(frequency_errors, cycle, SETTLE_LIMIT);
        settle_us = (settle < 0) ? -1.0 : (fref_time[settle] - release_time) * 1.0e-6;

        // final phase error, the reference phase being k * FCW
        for (int k = 0; k < cycle; k++) deviation[k] = phase[k] - fcw * real'(k);
        final_phase = peak_deviation(deviation, cycle - PHASE_WINDOW, PHASE_WINDOW);

        last_coarse = int'(words[12:7]);
        last_medium = int'(words[6:0]);
        last_fine   = int'(fine_code);
        last_gain   = int'(gain);
        last_tv     = int'(tv_code);
        last_fcw    = fcw_code;
        km_measured = (gain == 0) ? 0.0 : 8.0 * F_REF_MHZ / (real'(gain) / 16.0);
        first_average  = real'(dut.loop.calibration.first_total) / 256.0;
        second_average = real'(dut.loop.calibration.medium_total) / 256.0;
        km_true     = span_step_mhz(last_coarse, first_average, second_average);
        km_error    = km_measured / km_true - 1.0;
        tv_true     = 1.0e6 / (fcw * F_REF_MHZ) / tdc.tap_ps;
        tv_error    = (real'(tv_code) / 16.0) / tv_true - 1.0;
        count_error = real'(monitor_count) - 256.0 * fcw / 16.0;
        large_us    = (large_end_time < 0.0) ? -1.0 : (large_end_time - release_time) * 1.0e-6;

        pass = dco.overspeed_cycles == 0 && dco.unknown_words == 0 && tdc.bubble_errors == 0 &&
               status[LOCKED] && status[CAL_DONE] && !status[CAL_FAIL] && status[MONITOR_DONE] &&
               !status[MONITOR_FAIL] && !status[DCO_STOPPED] && !status[LOCK_TIMEOUT] &&
               count_error <= 1.0 && count_error >= -1.0 &&
               settle >= 0 && settle_us <= SETTLE_BUDGET_US &&
               km_error <= GAIN_LIMIT && km_error >= -GAIN_LIMIT &&
               final_phase >= 0.0 && final_phase <= PHASE_LIMIT &&
               tv_error <= TV_LIMIT && tv_error >= -TV_LIMIT;

        report(pass, $sformatf("%s fcw=%0.4f ripple=%0d large_us=%0.2f band=%0d settle_us=%0.2f averages=%0.2f/%0.2f km_mhz=%0.3f km_table_mhz=%0.3f km_error=%0.2f%% phase_ui=%0.3f tv_error=%0.2f%% count=%0d count_error=%0.2f locked=%0d cal_fail=%0d monitor_fail=%0d words=%0d/%0d/%0d overspeed=%0d",
                                name, fcw, ripple_start, large_us, last_coarse, settle_us, first_average,
                                second_average, km_measured, km_true,
                                100.0 * km_error, final_phase, 100.0 * tv_error, monitor_count, count_error,
                                status[LOCKED], status[CAL_FAIL], status[MONITOR_FAIL], last_coarse, last_medium,
                                last_fine, dco.overspeed_cycles));
    endtask

    // CALIBRATION ACROSS THE MEDIUM CARRY
    // The band whose mid-code lies nearest 5 GHz, and a control word that puts the
    // first average at the given medium position on it.
    task automatic run_carry(input real position);
        int  band;
        real best;
        real target_mhz;
        real first_average;
        int  fcw_code;
        bit  pass;

        band = 0;
        best = 1.0e9;
        for (int c = 0; c < 64; c++) begin
            if ((frequency_mhz(c, 64, 64) - 5000.0) ** 2 < best) begin
                best = (frequency_mhz(c, 64, 64) - 5000.0) ** 2;
                band = c;
            end
        end
        target_mhz = medium_mhz(band, position);
        fcw_code   = $rtoi(target_mhz / F_REF_MHZ * 128.0 + 0.5);

        run_start($sformatf("carry position=%0.1f target_band=%0d", position, band), fcw_code, 5, pass);
        first_average = real'(dut.loop.calibration.first_total) / 256.0;
        pass = first_average >= 62.0 && first_average <= 65.0;
        report(pass, $sformatf("carry_average position=%0.1f first_average=%0.2f", position, first_average));
    endtask

    // PRESET START: words within three CKR cycles, then the start phase pulled to zero
    // With late_tv, PRESET_TV is written in the bus cycle before CONTROL, after an
    // earlier value (earlier_tv, none if negative) has had time to settle.
    task automatic run_preset(input int ripple_start, input string name = "preset", input int earlier_tv = -1,
                              input bit late_tv = 1'b0);
        real fcw;
        real start_error;
        real final_error;
        real step;
        real final_phase;
        int  edges;
        int  taken_cycle;
        int  lock_cycle;
        bit  taken;
        bit  pass;

        fcw = real'(last_fcw) / 128.0;
        clear_hooks();
        rst_n     = 1'b0;
        recording = 1'b0;
        counter.load(ripple_start);
        repeat (4) @(posedge fref);
        @(negedge fref);
        rst_n = 1'b1;
        write_register(ADDRESS_FCW, 16'(last_fcw));
        write_register(ADDRESS_PRESET_COARSE, 16'(last_coarse));
        write_register(ADDRESS_PRESET_MEDIUM, 16'(last_medium));
        write_register(ADDRESS_PRESET_FINE, 16'(last_fine));
        write_register(ADDRESS_PRESET_INTEGRATOR, 16'(last_fine * 256));
        if (earlier_tv >= 0)  write_register(ADDRESS_PRESET_TV, 16'(earlier_tv));
        else if (!late_tv)    write_register(ADDRESS_PRESET_TV, 16'(last_tv));
        write_register(ADDRESS_PRESET_FINE_GAIN, 16'(last_gain));
        write_register(ADDRESS_PRESET_PHASE, 16'($rtoi(START_PHASE * 128.0)));
        repeat (16) @(posedge fref);
        if (late_tv) write_register(ADDRESS_PRESET_TV, 16'(last_tv));

        cycle     = 0;
        recording = 1'b1;
        if (!late_tv) @(negedge fref);
        address    = ADDRESS_CONTROL;
        write_data = RUN | PRESET;
        write      = 1'b1;
        @(posedge fref);
        #1;
        write = 1'b0;

        // With late_tv, run reaches the loop once the preset reciprocal is ready, up to
        // nine reference cycles after the write.
        edges = 0;
        taken = 1'b0;
        while (edges < 16 && !taken) begin
            @(posedge ckr);
            #1;
            edges = edges + 1;
            taken = (coarse_code == 6'(last_coarse)) && (medium_code == 7'(last_medium)) && (fine_code == 7'(last_fine));
        end

        taken_cycle = cycle;
        lock_cycle  = -1;
        for (int k = 0; k < 600; k++) begin
            @(posedge fref);
            if (locked && lock_cycle < 0) lock_cycle = k;
        end
        recording = 1'b0;

        for (int k = 0; k < cycle; k++) deviation[k] = phase[k] - fcw * real'(k);
        start_error = deviation[taken_cycle + 2];
        final_error = 0.0;
        for (int k = cycle - PHASE_WINDOW; k < cycle; k++) final_error += deviation[k];
        final_error = final_error / real'(PHASE_WINDOW);
        step        = final_error - start_error;
        final_phase = peak_deviation(deviation, cycle - PHASE_WINDOW, PHASE_WINDOW);

        pass = taken && edges <= (late_tv ? 12 : 3) && lock_cycle >= 0 && locked && dco.overspeed_cycles == 0 &&
               step > START_PHASE - 0.1 && step < START_PHASE + 0.1 && final_phase <= PHASE_LIMIT;
        report(pass, $sformatf("%s fcw=%0.4f ripple=%0d tv=%0d earlier_tv=%0d preset_edges=%0d lock_cycles=%0d phase_step_ui=%0.3f phase_ui=%0.3f locked=%0d",
                               name, fcw, ripple_start, last_tv, earlier_tv, edges, lock_cycle, step, final_phase, locked));
    endtask

    // A LOOP THAT CANNOT LOCK
    // The period is scaled so the fastest band lies below FCW 24, or the medium bank
    // is dead, so calibration has no medium step to measure.
    task automatic run_unlockable(input string name, input int fcw_code, input real drift,
                                  input logic [6:0] dead_medium);
        logic [15:0] status;
        bit          pass;

        clear_hooks();
        dco.drift       = drift;
        dco.dead_medium = dead_medium;
        start_loop(fcw_code, 4, RUN | MONITOR);
        recording = 1'b0;
        repeat (5000) @(posedge fref);
        read_register(ADDRESS_STATUS, status);

        if (drift != 1.0)
            pass = status[CAL_DONE] && status[CAL_FAIL] && status[MONITOR_DONE] && status[MONITOR_FAIL] &&
                   !status[LOCKED] && status[LOCK_TIMEOUT];
        else
            pass = status[CAL_DONE] && status[CAL_FAIL] && !status[LOCKED] && status[LOCK_TIMEOUT];
        report(pass, $sformatf("%s fcw=%0.4f fastest_mhz=%0.1f cal_done=%0d cal_fail=%0d monitor_done=%0d monitor_fail=%0d locked=%0d lock_timeout=%0d words=%0d/%0d/%0d",
                               name, real'(fcw_code) / 128.0, 1.0e6 / dco.period_at(6'd0, 7'd0, 7'd0),
                               status[CAL_DONE], status[CAL_FAIL], status[MONITOR_DONE], status[MONITOR_FAIL],
                               status[LOCKED], status[LOCK_TIMEOUT], coarse_code, medium_code, fine_code));
        clear_hooks();
    endtask

    // BANK TEST
    // The whole case must stay below 6.4 GHz except an aborted base, whose overspeed is held
    // to ABORT_OVERSPEED. The test itself is timed from its start to its end. Bits above a
    // flagged or aborted coarse bit read untested, and with every bank on above 6 GHz every
    // bit does. After a test that ends in re-acquisition, Large starts from the band found
    // before the test.
    // A swapped pair counts as flagged. A bit in optional may be flagged or not, for a step
    // that lies on the bound by design. With cal_expected 0 calibration must pass, and with
    // 2 it must fail exactly when a flagged medium bit moved during its averages.
    task automatic run_bank(input string name, input logic [5:0] dead_coarse, input logic [6:0] dead_medium,
                            input real drift, input logic [12:0] untested_expected,
                            input int fcw_code = 20 * 128 + 64, input logic [6:0] swapped_medium = '0,
                            input logic [12:0] optional = '0, input int cal_expected = -1);
        logic [15:0] status;
        logic [15:0] bank_failures;
        logic [15:0] bank_untested;
        logic [12:0] expected;
        int          waited;
        int          test_overspeed;
        int          case_overspeed;
        real         start_time;
        bit          band_kept;
        bit          pass;

        clear_hooks();
        dco.dead_coarse = dead_coarse;
        dco.dead_medium    = dead_medium;
        dco.swapped_medium = swapped_medium;
        dco.drift          = drift;
        expected           = {dead_medium | swapped_medium, dead_coarse} & ~untested_expected;
        bank_start_time    = -1.0;
        bank_end_time      = -1.0;
        averaged_span      = '0;
        start_loop(fcw_code, 6, RUN | MONITOR | BANK_TEST);
        recording  = 1'b0;
        start_time = $realtime;

        waited = 0;
        status = '0;
        while (waited < BANK_CYCLES && !status[BANK_DONE]) begin
            repeat (1000) @(posedge fref);
            waited = waited + 1000;
            read_register(ADDRESS_STATUS, status);
        end
        wait_for_lock(5000);
        repeat (10) @(posedge fref);
        read_register(ADDRESS_STATUS, status);
        read_register(ADDRESS_BANK_FAILURES, bank_failures);
        read_register(ADDRESS_BANK_UNTESTED, bank_untested);

        test_overspeed = overspeed_after_test - overspeed_before_test;
        case_overspeed = dco.overspeed_cycles - test_overspeed;
        band_kept      = band_after_test < 0 || band_after_test == band_before_test;
        pass = status[BANK_DONE] && (status[BANK_FAIL] == (expected != 0)) &&
               (bank_failures[12:0] & ~optional) == (expected & ~optional) && (bank_failures[12:0] & ~expected) == 0 &&
               bank_untested[12:0] == untested_expected && band_kept &&
               test_overspeed <= ABORT_OVERSPEED && case_overspeed == 0 && dco.unknown_words == 0 &&
               bank_start_time > start_time && bank_end_time > bank_start_time;
        if (untested_expected[5:0] == 0) pass = pass && test_overspeed == 0;
        if (expected == 0 && untested_expected == 0) pass = pass && status[LOCKED] && !status[LOCK_TIMEOUT];
        if (cal_expected == 0) pass = pass && !status[CAL_FAIL];
        if (cal_expected == 2) pass = pass && status[CAL_FAIL] == ((averaged_span & bank_failures[12:6]) != 0);
        report(pass, $sformatf("%s fcw=%0.4f drift=%0.3f bank_us=%0.1f case_us=%0.1f bank_done=%0d bank_fail=%0d failures=%04h expected=%04h untested=%04h untested_expected=%04h band_before=%0d first_band_after=%0d locked=%0d cal_fail=%0d span=%02h overspeed_test=%0d overspeed_case=%0d",
                               name, real'(fcw_code) / 128.0, drift, (bank_end_time - bank_start_time) * 1.0e-6, ($realtime - start_time) * 1.0e-6,
                               status[BANK_DONE], status[BANK_FAIL], bank_failures, expected, bank_untested,
                               untested_expected, band_before_test, band_after_test, status[LOCKED],
                               status[CAL_FAIL], averaged_span, test_overspeed, case_overspeed));
        clear_hooks();
    endtask

    // Untested bits for one dead coarse bit: the bits above it, or every bit when every
    // bank on runs above 6 GHz.
    function automatic logic [12:0] untested_for(input int dead_bit);
        real all_on_mhz;
        probe.dead_coarse = 6'(1 << dead_bit);
        all_on_mhz        = frequency_mhz(63, 127, 127);
        probe.dead_coarse = '0;
        if (all_on_mhz > 6000.0) return '1;
        return 13'((6'h3e << dead_bit) & 6'h3f);
    endfunction

    // A drift that puts the base of coarse bit 3 at 6.6 GHz with bit 4 dead, so that base
    // is aborted.
    function automatic real abort_drift();
        real base_mhz;
        probe.dead_coarse = 6'b010000;
        base_mhz          = frequency_mhz(63 ^ 8, 127, 127);
        probe.dead_coarse = '0;
        return base_mhz / 6600.0;
    endfunction

    // A word and a medium bit that stays still while the calibration averages it at the
    // corner (bit 5 at medium 64 to 83 at tt and ss, bit 4 at ff, where FCW 20 stays clear of
    // the carry at 64), so the dead bit lies outside the span.
    function automatic int outside_fcw();
        if (corner == "ss") return 16 * 128;
        if (corner == "ff") return 20 * 128;
        return 20 * 128 + 64;
    endfunction

    function automatic logic [6:0] outside_bit();
        if (corner == "ff") return 7'b0010000;
        return 7'b0100000;
    endfunction

    // With a flagged medium bit, the base of coarse bit 5 is not run where every bank on
    // lies above 3 GHz.
    function automatic logic [12:0] untested_top();
        return (frequency_mhz(63, 127, 127) > 3000.0) ? 13'h20 : 13'h0;
    endfunction

    task automatic run_bank_cases();
        run_bank("bank_healthy", 6'd0, 7'd0, 1.0, '0, 20 * 128 + 64, 7'd0, '0, 0);
        run_bank("bank_dead_coarse", 6'b001000, 7'd0, 1.0, untested_for(3));
        run_bank("bank_dead_coarse4", 6'b010000, 7'd0, 1.0, untested_for(4));
        run_bank("bank_dead_coarse5", 6'b100000, 7'd0, 1.0, untested_for(5));
        run_bank("bank_abort", 6'b010000, 7'd0, abort_drift(), 13'h38);
        // Medium bit 2 usually moves during the calibration averages, and a flagged bit that
        // moved fails calibration.
        run_bank("bank_dead_medium", 6'd0, 7'b0000100, 1.0, untested_top(), 20 * 128 + 64, 7'd0, '0, 2);
        run_bank("bank_dead_medium_outside", 6'd0, outside_bit(), 1.0, untested_top(), outside_fcw(), 7'd0, '0, 2);
        // With bits 4 and 5 swapped, bit 4 steps by the weight of bit 5, which is twice its
        // nominal within a few per cent, and once bit 4 is named bit 5 reads half of its own,
        // so the test must name one of the two or both, and nothing else.
        run_bank("bank_swapped_medium", 6'd0, 7'd0, 1.0, untested_top(), 20 * 128 + 64, 7'b0110000, 13'h0c00, 2);
    endtask

    // FCW OUT OF RANGE: refused while locked, and the loop keeps its word
    task automatic run_range(input int fcw_code, input int refused_code);
        logic [15:0] status;
        logic [15:0] fcw_read;
        int          coarse_before;
        int          medium_before;
        bit          pass;

        coarse_before = coarse_code;
        medium_before = medium_code;
        write_register(ADDRESS_FCW, 16'(refused_code));
        repeat (300) @(posedge fref);
        read_register(ADDRESS_STATUS, status);
        read_register(ADDRESS_FCW, fcw_read);
        pass = status[FCW_REFUSED] && fcw_read == 16'(fcw_code) && locked && status[LOCKED] &&
               coarse_code == 6'(coarse_before) && medium_code == 7'(medium_before);
        report(pass, $sformatf("fcw_range written=%0.4f refused=%0d fcw_kept=%0.4f locked=%0d",
                               real'(refused_code) / 128.0, status[FCW_REFUSED], real'(fcw_read) / 128.0,
                               status[LOCKED]));
    endtask

    // FCW WRITTEN WHILE RUNNING: refused and the loop stays locked on its word, then
    // taken with run low and locked on after run is set again
    task automatic run_fcw_running(input int fcw_code, input int new_code);
        logic [15:0] status_running;
        logic [15:0] fcw_running;
        logic [15:0] status_stopped;
        logic [15:0] fcw_stopped;
        logic [15:0] status_new;
        logic [15:0] fcw_new;
        real         error_kept;
        real         error_new;
        bit          pass;

        clear_hooks();
        start_loop(fcw_code, 3, RUN | MONITOR);
        repeat (5000) @(posedge fref);
        write_register(ADDRESS_FCW, 16'(new_code));
        repeat (FREQUENCY_WINDOW + 200) @(posedge fref);
        read_register(ADDRESS_STATUS, status_running);
        read_register(ADDRESS_FCW, fcw_running);
        error_kept = frequency_error(phase[cycle - 1], phase[cycle - 1 - FREQUENCY_WINDOW], FREQUENCY_WINDOW,
                                     real'(fcw_code) / 128.0);

        write_register(ADDRESS_CONTROL, MONITOR);
        write_register(ADDRESS_FCW, 16'(new_code));
        read_register(ADDRESS_STATUS, status_stopped);
        read_register(ADDRESS_FCW, fcw_stopped);
        write_register(ADDRESS_CONTROL, RUN | MONITOR);
        repeat (5000) @(posedge fref);
        read_register(ADDRESS_STATUS, status_new);
        read_register(ADDRESS_FCW, fcw_new);
        error_new = frequency_error(phase[cycle - 1], phase[cycle - 1 - FREQUENCY_WINDOW], FREQUENCY_WINDOW,
                                    real'(new_code) / 128.0);
        recording = 1'b0;

        pass = status_running[FCW_REFUSED] && fcw_running == 16'(fcw_code) && status_running[LOCKED] &&
               error_kept <= SETTLE_LIMIT && error_kept >= -SETTLE_LIMIT &&
               !status_stopped[FCW_REFUSED] && fcw_stopped == 16'(new_code) &&
               status_new[LOCKED] && !status_new[FCW_REFUSED] && fcw_new == 16'(new_code) &&
               error_new <= SETTLE_LIMIT && error_new >= -SETTLE_LIMIT &&
               dco.overspeed_cycles == 0 && dco.unknown_words == 0;
        report(pass, $sformatf("fcw_running fcw=%0.4f written=%0.4f refused=%0d fcw_read=%0.4f locked=%0d error_ppm=%0.1f stopped_refused=%0d stopped_read=%0.4f new_locked=%0d new_error_ppm=%0.1f",
                               real'(fcw_code) / 128.0, real'(new_code) / 128.0, status_running[FCW_REFUSED],
                               real'(fcw_running) / 128.0, status_running[LOCKED], 1.0e6 * error_kept,
                               status_stopped[FCW_REFUSED], real'(fcw_stopped) / 128.0, status_new[LOCKED],
                               1.0e6 * error_new));
    endtask

    // A DCO THAT STOPS WHILE LOCKED, THEN RUNS AGAIN
    task automatic run_stop();
        logic [15:0] status_stopped;
        logic [15:0] status;
        bit          locked_before;
        bit          locked_stopped;
        int          relock;
        bit          pass;

        locked_before = locked;
        dco.stopped   = 1'b1;
        repeat (40) @(posedge fref);
        read_register(ADDRESS_STATUS, status_stopped);
        locked_stopped = locked;
        repeat (100) @(posedge fref);
        dco.stopped = 1'b0;
        relock = 0;
        while (relock < 4000 && !locked) begin
            @(posedge fref);
            relock = relock + 1;
        end
        repeat (10) @(posedge fref);
        read_register(ADDRESS_STATUS, status);
        pass = locked_before && status_stopped[DCO_STOPPED] && !locked_stopped && !status_stopped[LOCKED] &&
               locked && status[LOCKED] && status[DCO_STOPPED] && !status[LOCK_TIMEOUT];
        report(pass, $sformatf("dco_stop locked_before=%0d flag=%0d locked_while_stopped=%0d relock_us=%0.2f locked=%0d",
                               locked_before, status_stopped[DCO_STOPPED], locked_stopped,
                               real'(relock) * REF_PERIOD_PS * 1.0e-6, locked));
    endtask

    // DRIFT BEYOND THE MEDIUM RANGE: loss of lock, then Large from the current band
    // The drift leaves the band 2 % short of the target with its medium and fine words at 0.
    task automatic run_drift();
        real drift;
        int  band_before;
        int  band_after;
        real reach_mhz;
        real target_mhz;
        real loss_time;
        real relock_time;
        int  waited;
        bit  lost;
        bit  pass;

        band_before = coarse_code;
        target_mhz  = real'(last_fcw) / 128.0 * F_REF_MHZ;
        drift       = 1.02 * frequency_mhz(band_before, 0, 0) / target_mhz;
        reach_mhz   = frequency_mhz(band_before, 0, 0) / drift;
        loss_time   = -1.0;
        relock_time = -1.0;
        lost        = 1'b0;
        for (int k = 1; k <= 100; k++) begin
            @(posedge fref);
            dco.drift = 1.0 + (drift - 1.0) * real'(k) / 100.0;
            if (!lost && dut.loss_of_lock) begin
                lost      = 1'b1;
                loss_time = $realtime;
            end
        end
        waited = 0;
        while (waited < 8000 && (relock_time < 0.0)) begin
            @(posedge fref);
            waited = waited + 1;
            if (!lost && dut.loss_of_lock) begin
                lost      = 1'b1;
                loss_time = $realtime;
            end
            if (lost && locked && relock_time < 0.0) relock_time = $realtime;
        end
        band_after = coarse_code;
        pass = lost && relock_time > 0.0 && (relock_time - loss_time) * 1.0e-6 <= SETTLE_BUDGET_US &&
               band_after != band_before && reach_mhz < target_mhz && dco.overspeed_cycles == 0;
        report(pass, $sformatf("drift drift=%0.3f band_reach_mhz=%0.1f target_mhz=%0.1f loss=%0d relock_us=%0.2f band=%0d/%0d words=%0d/%0d/%0d",
                               drift, reach_mhz, target_mhz, lost,
                               (relock_time < 0.0) ? -1.0 : (relock_time - loss_time) * 1.0e-6,
                               band_before, band_after, coarse_code, medium_code, fine_code));
    endtask

    // SLOW DRIFT WHILE LOCKED
    // The period drifts so that the words must move by RECENTRE_MEDIUM medium LSBs, toward
    // the farther medium rail, twice the fine bank's reach from mid-code. With recentring
    // the medium word absorbs it and lock holds. Without it the fine word rails and lock
    // is lost. The phase is taken from CKV edges against its mean before the ramp.
    // The downward case takes the medium word down whatever its start, which on every
    // corner's table crosses one of the short medium steps where the lower bits carry.
    localparam int RECENTRE_MEDIUM = 16;
    localparam int RECENTRE_RAMP   = 24000;    // reference cycles
    localparam int RECENTRE_AFTER  = 1000;
    localparam int RECENTRE_BEFORE = 64;

    int recentre_steps    = 0;
    bit recentre_counting = 1'b0;

    // A step is taken when its registered decision meets the next Small update.
    always @(posedge ckr)
        if (recentre_counting && dut.loop.filter.recentre_step && dut.loop.small_track_held)
            recentre_steps = recentre_steps + 1;

    task automatic run_recentre(input string name, input int fcw_code, input bit enable, input bit downward = 1'b0);
        logic [15:0] status;
        real         fcw;
        real         drift;
        real         mean;
        real         phase_peak;
        int          medium_start;
        int          medium_target;
        int          fine_min;
        int          fine_max;
        int          unlocked_cycles;
        bit          lost;
        bit          locked_at_ramp;
        bit          pass;

        fcw = real'(fcw_code) / 128.0;
        clear_hooks();
        start_loop(fcw_code, 3, RUN | MONITOR, enable ? OPTIONS_RESET : OPTIONS_RESET & ~RECENTRE);
        wait_for_lock(6000);
        // past the monitor's window, and loss_of_lock cleared
        repeat (1000) @(posedge fref);
        read_register(ADDRESS_STATUS, status);
        locked_at_ramp = locked;

        // The drift puts the locked period at the medium target with the fine word at 64.
        medium_start  = medium_code;
        medium_target = (medium_start >= 64 || downward) ? medium_start - RECENTRE_MEDIUM :
                                                           medium_start + RECENTRE_MEDIUM;
        drift = probe.period_at(coarse_code, 7'(medium_start), fine_code) /
                probe.period_at(coarse_code, 7'(medium_target), 7'd64);

        cycle = 0;
        repeat (RECENTRE_BEFORE) @(posedge fref);
        recentre_steps    = 0;
        recentre_counting = 1'b1;
        fine_min          = fine_code;
        fine_max          = fine_code;
        unlocked_cycles   = 0;
        lost              = 1'b0;
        for (int k = 1; k <= RECENTRE_RAMP + RECENTRE_AFTER; k++) begin
            @(posedge fref);
            if (k <= RECENTRE_RAMP) dco.drift = 1.0 + (drift - 1.0) * real'(k) / real'(RECENTRE_RAMP);
            if (fine_code < fine_min) fine_min = fine_code;
            if (fine_code > fine_max) fine_max = fine_code;
            if (!locked) unlocked_cycles = unlocked_cycles + 1;
            if (dut.loss_of_lock) lost = 1'b1;
        end
        recentre_counting = 1'b0;
        recording         = 1'b0;

        mean = 0.0;
        for (int k = 0; k < cycle; k++) deviation[k] = phase[k] - fcw * real'(k);
        for (int k = 0; k < RECENTRE_BEFORE; k++) mean += deviation[k];
        mean       = mean / real'(RECENTRE_BEFORE);
        phase_peak = 0.0;
        for (int k = RECENTRE_BEFORE; k < cycle; k++) begin
            if (deviation[k] - mean > phase_peak) phase_peak = deviation[k] - mean;
            if (mean - deviation[k] > phase_peak) phase_peak = mean - deviation[k];
        end

        if (enable)
            pass = locked_at_ramp && !lost && unlocked_cycles == 0 && recentre_steps > 0 && fine_min >= 16 &&
                   fine_max <= 111 && phase_peak < PHASE_LIMIT && dco.overspeed_cycles == 0;
        else
            pass = locked_at_ramp && lost && recentre_steps == 0 && (fine_min == 0 || fine_max == 127);
        report(pass, $sformatf("%s fcw=%0.4f drift=%0.5f medium=%0d/%0d fine_min=%0d fine_max=%0d steps=%0d phase_ui=%0.3f loss=%0d unlocked_cycles=%0d words=%0d/%0d/%0d",
                               name, fcw, drift, medium_start, medium_code, fine_min, fine_max, recentre_steps,
                               phase_peak, lost, unlocked_cycles, coarse_code, medium_code, fine_code));
        clear_hooks();
    endtask

    // FRACTIONAL SPUR WITH AND WITHOUT DITHER
    // A cold start at the word, then SPUR_SAMPLES cycles of the DCO phase against the
    // reference in lock, a whole number of fractional periods. The line at the fractional
    // offset, folded below F_ref / 2, and the largest line are given as DCO sidebands.
    // Both depend on where in a TDC step the loop settles, which moves from start to start.
    // +spur_dump=PREFIX writes each record to PREFIX_CORNER_FCW_DITHER_RIPPLE.txt.
    localparam int SPUR_SAMPLES = 4096;

    task automatic run_spur(input int fcw_code, input bit dither, input int ripple_start, output real fraction_dbc,
                            output real largest_dbc);
        logic [15:0] status;
        string       dump;
        real         fcw;
        real         fraction_amplitude;
        real         largest;
        real         phase_peak;
        int          fraction_bin;
        int          largest_bin;
        int          fine_min;
        int          fine_max;
        int          fine_changes;
        int          fine_previous;
        int          unlocked_cycles;
        int          file;
        bit          pass;

        fcw = real'(fcw_code) / 128.0;
        clear_hooks();
        start_loop(fcw_code, ripple_start, RUN | MONITOR, dither ? OPTIONS_RESET | DITHER : OPTIONS_RESET);
        wait_for_lock(6000);
        repeat (1000) @(posedge fref);
        read_register(ADDRESS_STATUS, status);

        cycle           = 0;
        fine_min        = fine_code;
        fine_max        = fine_code;
        fine_previous   = fine_code;
        fine_changes    = 0;
        unlocked_cycles = 0;
        while (cycle < SPUR_SAMPLES) begin
            @(posedge fref);
            if (fine_code < fine_min) fine_min = fine_code;
            if (fine_code > fine_max) fine_max = fine_code;
            if (fine_code != fine_previous) fine_changes = fine_changes + 1;
            fine_previous = fine_code;
            if (!locked) unlocked_cycles = unlocked_cycles + 1;
        end
        recording = 1'b0;
        read_register(ADDRESS_STATUS, status);

        for (int k = 0; k < SPUR_SAMPLES; k++) deviation[k] = phase[k] - fcw * real'(k);
        fraction_bin = (fcw_code % 128) * (SPUR_SAMPLES / 128);
        if (2 * fraction_bin > SPUR_SAMPLES) fraction_bin = SPUR_SAMPLES - fraction_bin;
        fraction_amplitude = line_amplitude(deviation, 0, SPUR_SAMPLES, fraction_bin);
        largest_line(deviation, 0, SPUR_SAMPLES, largest, largest_bin);
        phase_peak         = peak_deviation(deviation, 0, SPUR_SAMPLES);

        if ($value$plusargs("spur_dump=%s", dump)) begin
            file = $fopen($sformatf("%s_%s_%0d_%0d_%0d.txt", dump, corner, fcw_code, dither, ripple_start), "w");
            if (file == 0) $fatal(1, "cannot write the spur record %s", dump);
            $fwrite(file, "# fcw_code %0d dither %0d ripple %0d corner %s, phase against the reference (UI) at each FREF rise\n",
                    fcw_code, dither, ripple_start, corner);
            for (int k = 0; k < SPUR_SAMPLES; k++) $fwrite(file, "%0.9f\n", deviation[k]);
            $fclose(file);
        end

        pass = status[LOCKED] && !status[LOSS] && unlocked_cycles == 0 && phase_peak >= 0.0 &&
               phase_peak < PHASE_LIMIT && fraction_amplitude >= 0.0 && largest >= 0.0 &&
               dco.overspeed_cycles == 0;
        if (dither) pass = pass && fine_changes > 0;
        fraction_dbc = sideband_dbc(fraction_amplitude);
        largest_dbc  = sideband_dbc(largest);
        report(pass, $sformatf("spur fcw=%0.4f dither=%0d ripple=%0d fraction_mhz=%0.3f fraction_dbc=%0.1f largest_mhz=%0.3f largest_dbc=%0.1f phase_ui=%0.3f fine=%0d/%0d fine_changes=%0d locked=%0d",
                               fcw, dither, ripple_start, real'(fraction_bin) * F_REF_MHZ / real'(SPUR_SAMPLES),
                               fraction_dbc, real'(largest_bin) * F_REF_MHZ / real'(SPUR_SAMPLES), largest_dbc,
                               phase_peak, fine_min, fine_max, fine_changes, status[LOCKED]));
        clear_hooks();
    endtask

    // LOSS OF LOCK CLEARED BY A READ OF STATUS
    // Follows the drift case, whose loss must still show after the relock. The drift stays
    // applied until the next case resets the loop, since removing it would step the locked
    // DCO by the whole drift.
    task automatic run_loss_clear();
        logic [15:0] other;
        logic [15:0] first;
        logic [15:0] second;
        bit          kept;
        bit          pass;

        read_register(ADDRESS_WORDS, other);
        kept = dut.loss_of_lock;
        read_register(ADDRESS_STATUS, first);
        read_register(ADDRESS_STATUS, second);
        pass = kept && first[LOSS] && !second[LOSS] && first[LOCKED] && second[LOCKED];
        report(pass, $sformatf("loss_clear after_other_read=%0d first_read=%0d second_read=%0d locked=%0d",
                               kept, first[LOSS], second[LOSS], second[LOCKED]));
    endtask

    // OPTIONS AFTER RESET, WRITTEN AND READ BACK
    task automatic run_options();
        logic [15:0] after_reset;
        logic [15:0] dither_only;
        logic [15:0] every_bit;
        bit          pass;

        clear_hooks();
        recording = 1'b0;
        rst_n     = 1'b0;
        repeat (4) @(posedge fref);
        @(negedge fref);
        rst_n = 1'b1;
        read_register(ADDRESS_OPTIONS, after_reset);
        write_register(ADDRESS_OPTIONS, DITHER);
        read_register(ADDRESS_OPTIONS, dither_only);
        write_register(ADDRESS_OPTIONS, 16'hffff);
        read_register(ADDRESS_OPTIONS, every_bit);
        pass = after_reset == OPTIONS_RESET && dither_only == DITHER && every_bit == (RECENTRE | DITHER);
        report(pass, $sformatf("options after_reset=%04h written=%04h read=%04h written=ffff read=%04h",
                               after_reset, DITHER, dither_only, every_bit));
    endtask

    // TRACE
    int trace_count = 0;

    always @(posedge fref) begin
        trace_count = trace_count + 1;
        if (trace && trace_count % 32 == 0)
            $display("trace %0t gear=%0d step=%0d words=%0d/%0d/%0d phase=%0d tv=%0d gain=%0d ckv_mhz=%0.2f en=%0d",
                     $time, dut.loop.gear, dut.loop.sequencer.step, coarse_code, medium_code, fine_code,
                     phase_error, dut.loop.tv, dut.loop.fine_gain, 1.0e6 / dco.period_ps, dco_en);
    end

    always @(posedge ckr)
        if (trace && dut.loop.filter.ratio_first)
            $display("trace %0t decide band=%0d bracketed=%0d", $time, coarse_code, dut.loop.filter.bracketed);

    // CASES
    // Every flop starts at zero in Verilator without an edge, so the loop reset is
    // raised through run first and then dropped to give the asynchronous reset its edge.
    localparam int SPUR_STARTS = 8;
    int spur_codes [2] = '{23 * 128 + 93, 20 * 128 + 1};
    int fcw_codes [7] = '{16 * 128, 16 * 128 + 12, 20 * 128 + 64, 23 * 128 + 77, 23 * 128 + 93,
                          23 * 128 + 109, 24 * 128};

    initial begin
        bit pass;

        phase            = new[MAX_CYCLES];
        fref_time        = new[MAX_CYCLES];
        frequency_errors = new[MAX_CYCLES];
        deviation        = new[MAX_CYCLES];
        trace            = $test$plusargs("trace");
        if ($test$plusargs("short")) case_set = "short";
        void'($value$plusargs("cases=%s", case_set));
        if (case_set != "full" && case_set != "short" && case_set != "starts" && case_set != "dead_coarse" && case_set != "bank" &&
            case_set != "scaled" && case_set != "recentre" && case_set != "spur")
            $fatal(1, "unknown case set %s", case_set);
        void'($value$plusargs("coarse_scale=%f", coarse_scale));
        if (coarse_scale < 0.5 || coarse_scale > 2.0) $fatal(1, "coarse scale %0.3f out of range", coarse_scale);
        void'($value$plusargs("corner=%s", corner));
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=PATH given");
        dco.load_table(table_path);
        probe.load_table(table_path);
        tdc.load_table(table_path);
        retimer.load_table(table_path);
        counter.load_table(table_path);
        outdiv.load_table(table_path);
        for (int i = 0; i < 6; i++) begin
            dco.coarse_ps[i]   = coarse_scale * dco.coarse_ps[i];
            probe.coarse_ps[i] = coarse_scale * probe.coarse_ps[i];
        end
        dco.refresh_loads();
        probe.refresh_loads();
        $display("corner %s, table %s, coarse weights times %0.3f, %s set", corner, table_path, coarse_scale, case_set);

        write_register(ADDRESS_CONTROL, RUN);
        rst_n = 1'b0;
        repeat (3) @(posedge fref);

        if (case_set == "starts") begin
            for (int k = 0; k < 7; k++) run_start("start", fcw_codes[k], k, pass);
        end else if (case_set == "short") begin
            run_start("start", 23 * 128 + 93, 3, pass);
            run_range(23 * 128 + 93, 24 * 128 + 1);
            run_stop();
            run_preset(7);
            run_unlockable("unreachable", 24 * 128, 4.0, 7'd0);
        end else if (case_set == "dead_coarse") begin
            int    dead_bit;
            string name;
            dead_bit = 3;
            void'($value$plusargs("dead_bit=%d", dead_bit));
            if (dead_bit < 0 || dead_bit > 5) $fatal(1, "no coarse bit %0d", dead_bit);
            name = "bank_dead_coarse";
            if (dead_bit != 3) name = $sformatf("bank_dead_coarse%0d", dead_bit);
            run_bank(name, 6'(1 << dead_bit), 7'd0, 1.0, untested_for(dead_bit));
        end else if (case_set == "bank") begin
            run_bank_cases();
        end else if (case_set == "recentre") begin
            run_recentre("recentre_off", 20 * 128 + 64, 1'b0);
            run_recentre("recentre", 20 * 128 + 64, 1'b1);
            run_recentre("recentre_down", 20 * 128 + 64, 1'b1, 1'b1);
        end else if (case_set == "spur") begin
            // every word and dither setting from SPUR_STARTS ripple states, with the spread printed
            foreach (spur_codes[k]) begin
                for (int dither = 0; dither < 2; dither++) begin
                    real fraction_dbc;
                    real largest_dbc;
                    real fraction_low;
                    real fraction_high;
                    real largest_low;
                    real largest_high;
                    fraction_low  = 999.0;
                    fraction_high = -999.0;
                    largest_low   = 999.0;
                    largest_high  = -999.0;
                    for (int ripple = 0; ripple < SPUR_STARTS; ripple++) begin
                        run_spur(spur_codes[k], dither[0], ripple, fraction_dbc, largest_dbc);
                        if (fraction_dbc < fraction_low)  fraction_low  = fraction_dbc;
                        if (fraction_dbc > fraction_high) fraction_high = fraction_dbc;
                        if (largest_dbc < largest_low)    largest_low   = largest_dbc;
                        if (largest_dbc > largest_high)   largest_high  = largest_dbc;
                    end
                    $display("spur_spread fcw=%0.4f dither=%0d starts=%0d fraction_dbc=%0.1f..%0.1f largest_dbc=%0.1f..%0.1f corner=%s",
                             real'(spur_codes[k]) / 128.0, dither, SPUR_STARTS, fraction_low, fraction_high,
                             largest_low, largest_high, corner);
                end
            end
        end else if (case_set == "scaled") begin
            // A start below the fastest word of the slowest band cannot lock and is left out.
            for (int k = 0; k < 7; k++) begin
                if (real'(fcw_codes[k]) / 128.0 * F_REF_MHZ < frequency_mhz(63, 0, 0))
                    $display("left out: scaled coarse_scale=%0.2f fcw=%0.4f below the slowest band, %0.1f MHz",
                             coarse_scale, real'(fcw_codes[k]) / 128.0, frequency_mhz(63, 0, 0));
                else
                    run_start($sformatf("scaled coarse_scale=%0.2f", coarse_scale), fcw_codes[k], k, pass);
            end
        end else begin
            for (int k = 0; k < 7; k++) run_start("start", fcw_codes[k], k, pass);
            if (corner == "tt")
                for (int ripple = 0; ripple < 8; ripple++) run_start("ripple", 20 * 128 + 64, ripple, pass);
            run_carry(62.5);
            run_carry(63.5);
            run_carry(64.5);
            run_start("start", 23 * 128 + 93, 2, pass);
            run_range(23 * 128 + 93, 15 * 128 + 127);
            run_range(23 * 128 + 93, 24 * 128 + 1);
            run_stop();
            run_start("start", 23 * 128 + 93, 1, pass);
            run_drift();
            run_loss_clear();
            run_preset(0);
            run_preset(5, "preset_late_tv", -1, 1'b1);
            run_preset(6, "preset_late_tv", 580, 1'b1);
            run_unlockable("unreachable", 24 * 128, 4.0, 7'd0);
            run_unlockable("calibration_impossible", 20 * 128 + 64, 1.0, 7'h7f);
            run_bank_cases();
            run_recentre("recentre_off", 20 * 128 + 64, 1'b0);
            run_recentre("recentre", 20 * 128 + 64, 1'b1);
            foreach (spur_codes[k]) begin
                for (int dither = 0; dither < 2; dither++) begin
                    real fraction_dbc;
                    real largest_dbc;
                    run_spur(spur_codes[k], dither[0], 3, fraction_dbc, largest_dbc);
                end
            end
            // These run last, because a case's figures depend on the simulated state it starts
            // from, and the cases above keep theirs.
            run_recentre("recentre_down", 20 * 128 + 64, 1'b1, 1'b1);
            run_options();
            run_fcw_running(18 * 128, 22 * 128 + 64);
        end

        $display("bench.cases = %0d", cases);
        $display("bench.failures = %0d", failures);
        $finish;
    end

endmodule
