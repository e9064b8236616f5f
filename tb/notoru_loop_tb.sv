`timescale 1ps/1fs
module notoru_loop_tb;
    import notoru_measure_pkg::*;

    localparam real REF_PERIOD_PS    = 4000.0;
    localparam real F_REF_MHZ        = 250.0;
    localparam int  TAPS             = 48;
    localparam int  MAX_CYCLES       = 8192;
    localparam int  FREQUENCY_WINDOW = 128;      // reference cycles
    localparam int  PHASE_WINDOW     = 64;
    localparam real SETTLE_LIMIT     = 50.0e-6;
    localparam real SETTLE_BUDGET_US = 12.0;
    localparam real GAIN_LIMIT       = 0.065;
    localparam real PHASE_LIMIT      = 0.125;    // UI
    localparam real TV_LIMIT         = 0.03;
    localparam real START_PHASE      = 0.3;      // UI

    // FIRST-CUT MODEL, TYPICAL CORNER
    localparam real T0_PS       = 100.0;
    localparam real K_PS_PER_FF = 1.0;
    localparam real C_COARSE_FF = 5.167;
    localparam real C_MEDIUM_FF = 0.1017;
    localparam real C_FINE_FF   = 0.01271;
    localparam real TAP_PS      = 8.0;

    bit    trace       = 1'b0;
    int    trace_count = 0;
    string corner     = "tt";
    real   ring_scale = 1.0;
    real   cap_scale  = 1.0;

    // REGISTER MAP
    localparam logic [4:0] ADDRESS_CONTROL           = 5'h00;
    localparam logic [4:0] ADDRESS_FCW               = 5'h01;
    localparam logic [4:0] ADDRESS_PRESET_COARSE     = 5'h02;
    localparam logic [4:0] ADDRESS_PRESET_MEDIUM     = 5'h03;
    localparam logic [4:0] ADDRESS_PRESET_FINE       = 5'h04;
    localparam logic [4:0] ADDRESS_PRESET_INTEGRATOR = 5'h05;
    localparam logic [4:0] ADDRESS_PRESET_TV         = 5'h06;
    localparam logic [4:0] ADDRESS_PRESET_FINE_GAIN  = 5'h07;
    localparam logic [4:0] ADDRESS_PRESET_PHASE      = 5'h08;
    localparam logic [4:0] ADDRESS_STATUS            = 5'h10;
    localparam logic [4:0] ADDRESS_FINE_GAIN         = 5'h11;
    localparam logic [4:0] ADDRESS_TV                = 5'h12;
    localparam logic [4:0] ADDRESS_WORDS             = 5'h13;
    localparam logic [4:0] ADDRESS_MONITOR_COUNT     = 5'h14;

    logic               rst_n      = 1'b1;
    logic               fref       = 1'b0;
    logic               write      = 1'b0;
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

    notoru_dco_model #(
        .T0_PS      (T0_PS),
        .K_PS_PER_FF(K_PS_PER_FF),
        .C_COARSE_FF(C_COARSE_FF),
        .C_MEDIUM_FF(C_MEDIUM_FF),
        .C_FINE_FF  (C_FINE_FF)
    ) dco (
        .en    (dco_en),
        .coarse_code(coarse_code),
        .medium_code(medium_code),
        .fine_code  (fine_code),
        .ckv   (ckv)
    );

    notoru_tdc_model #(.TAPS(TAPS), .TAP_PS(TAP_PS)) tdc (.ckv(ckv), .fref(fref), .t(t));
    notoru_retimer_model retimer (.fref(fref), .ckv(ckv), .ckr(ckr));
    notoru_counter_model counter (.ckv(ckv), .ckr(ckr), .s(s), .q2(q2));
    notoru_outdiv_model outdiv (.ckv(ckv), .clkout(clkout), .mon(mon));

    notoru_ctrl #(.TAPS(TAPS)) dut (
        .rst_n      (rst_n),
        .fref       (fref),
        .write      (write),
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

    // DCO PHASE AT EVERY FREF RISE
    // Each FREF time is held until the next CKV rise, then placed between the two rises.
    real    phase [MAX_CYCLES];
    real    fref_time [MAX_CYCLES];
    int     cycle         = 0;
    bit     recording     = 1'b0;
    bit     pending       = 1'b0;
    real    pending_fref  = 0.0;
    real    last_rise     = 0.0;
    longint rise_count    = 0;

    real logic_phase [MAX_CYCLES];

    always @(posedge fref) if (recording && cycle >= 2 && cycle < MAX_CYCLES + 2) logic_phase[cycle - 2] = real'(phase_error) / 128.0;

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

    // OVERSPEED AND LARGE GEAR END
    localparam real OVERSPEED_PERIOD_PS = 1.0e6 / 6400.0;

    int  overspeed_cycles = 0;
    real large_end_time   = -1.0;

    always @(posedge ckv) if (recording && dco.period_ps < OVERSPEED_PERIOD_PS) overspeed_cycles++;

    always @(posedge ckr) if (recording && large_end_time < 0.0 && dut.loop.gear == 2'd2) large_end_time = $realtime;

    // BUS
    task automatic write_register(input logic [4:0] where, input logic [15:0] value);
        @(negedge fref);
        address    = where;
        write_data = value;
        write      = 1'b1;
        @(negedge fref);
        write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] where, output logic [15:0] value);
        @(negedge fref);
        address = where;
        write   = 1'b0;
        #1;
        value = read_data;
    endtask

    function automatic real frequency_mhz(input int c, input int m, input int f);
        return 1.0e6 / (ring_scale * (T0_PS + K_PS_PER_FF * cap_scale *
                                      (C_COARSE_FF * c + C_MEDIUM_FF * m + C_FINE_FF * f)));
    endfunction

    // RESULTS
    int  failures = 0;
    int  cases    = 0;
    int  last_coarse;
    int  last_medium;
    int  last_fine;
    int  last_gain;
    int  last_tv;
    real frequency_errors [MAX_CYCLES];

    // FULL START: reset release, calibration and lock
    task automatic run_start(input string name, input int fcw_code, input int ripple_start, input bit reachable);
        real         fcw;
        real         release_time;
        real         settle_us;
        real         large_us;
        real         final_phase;
        real         km_measured;
        real         km_true;
        real         km_error;
        real         tv_true;
        real         tv_error;
        int          settle;
        int          run_cycles;
        logic [15:0] status;
        logic [15:0] gain;
        logic [15:0] tv_code;
        logic [15:0] words;
        logic [15:0] monitor_count;
        bit          pass;
        real         deviation [MAX_CYCLES];

        fcw        = real'(fcw_code) / 128.0;
        run_cycles = 5000;
        cases      = cases + 1;

        rst_n     = 1'b0;
        recording = 1'b0;
        counter.load(ripple_start);
        repeat (4) @(posedge fref);
        @(negedge fref);
        rst_n        = 1'b1;
        release_time = $realtime;
        cycle            = 0;
        overspeed_cycles = 0;
        large_end_time   = -1.0;
        recording        = 1'b1;
        write_register(ADDRESS_FCW, 16'(fcw_code));
        write_register(ADDRESS_CONTROL, 16'h0005);
        repeat (run_cycles) @(posedge fref);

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

        // medium gain from calibration against the model
        last_coarse = int'(words[12:7]);
        last_medium = int'(words[6:0]);
        last_fine   = int'(fine_code);
        last_gain   = int'(gain);
        last_tv     = int'(tv_code);
        km_measured = (gain == 0) ? 0.0 : 8.0 * F_REF_MHZ / (real'(gain) / 16.0);
        km_true     = frequency_mhz(last_coarse, last_medium, last_fine) -
                      frequency_mhz(last_coarse, last_medium + 1, last_fine);
        km_error    = km_measured / km_true - 1.0;
        tv_true     = 1.0e6 / (fcw * F_REF_MHZ) / tdc.tap_ps;
        tv_error    = (real'(tv_code) / 16.0) / tv_true - 1.0;

        large_us = (large_end_time < 0.0) ? -1.0 : (large_end_time - release_time) * 1.0e-6;

        if (reachable) begin
            pass = overspeed_cycles == 0 && status[0] && status[2] && !status[3] && status[4] && !status[5] &&
                   settle >= 0 && settle_us <= SETTLE_BUDGET_US &&
                   km_error <= GAIN_LIMIT && km_error >= -GAIN_LIMIT &&
                   final_phase >= 0.0 && final_phase <= PHASE_LIMIT &&
                   tv_error <= TV_LIMIT && tv_error >= -TV_LIMIT;
        end else begin
            pass = status[3] && !status[0];
        end

        $display("%s %s fcw=%0.4f ripple=%0d large_us=%0.2f settle_us=%0.2f km_mhz=%0.3f km_true_mhz=%0.3f km_error=%0.2f%% phase_ui=%0.3f tv_error=%0.2f%% locked=%0d cal_fail=%0d monitor=%0d/%0d count=%0d words=%0d/%0d/%0d fine_gain=%0.2f tv_taps=%0.3f overspeed=%0d",
                 pass ? "PASS" : "FAIL", name, fcw, ripple_start, large_us, settle_us, km_measured, km_true,
                 100.0 * km_error, final_phase, 100.0 * tv_error, status[0], status[3], status[4], status[5],
                 monitor_count, last_coarse, last_medium, last_fine, real'(gain) / 16.0, real'(tv_code) / 16.0,
                 overspeed_cycles);
        if (!pass) failures = failures + 1;
    endtask

    // PRESET START: words within three CKR cycles, then the start phase pulled to zero
    task automatic run_preset(input string name, input int fcw_code, input int ripple_start);
        real         fcw;
        real         start_error;
        real         final_error;
        real         step;
        real         final_phase;
        int          edges;
        int          lock_cycle;
        bit          taken;
        bit          pass;
        real         deviation [MAX_CYCLES];

        fcw   = real'(fcw_code) / 128.0;
        cases = cases + 1;

        rst_n     = 1'b0;
        recording = 1'b0;
        counter.load(ripple_start);
        repeat (4) @(posedge fref);
        @(negedge fref);
        rst_n = 1'b1;
        write_register(ADDRESS_FCW, 16'(fcw_code));
        write_register(ADDRESS_PRESET_COARSE, 16'(last_coarse));
        write_register(ADDRESS_PRESET_MEDIUM, 16'(last_medium));
        write_register(ADDRESS_PRESET_FINE, 16'(last_fine));
        write_register(ADDRESS_PRESET_INTEGRATOR, 16'(last_fine * 256));
        write_register(ADDRESS_PRESET_TV, 16'(last_tv));
        write_register(ADDRESS_PRESET_FINE_GAIN, 16'(last_gain));
        write_register(ADDRESS_PRESET_PHASE, 16'($rtoi(START_PHASE * 128.0)));
        repeat (4) @(posedge fref);

        cycle     = 0;
        recording = 1'b1;
        @(negedge fref);
        address    = ADDRESS_CONTROL;
        write_data = 16'h0003;
        write      = 1'b1;
        @(posedge fref);
        #1;
        write = 1'b0;

        edges = 0;
        taken = 1'b0;
        while (edges < 8 && !taken) begin
            @(posedge ckr);
            #1;
            edges = edges + 1;
            taken = (coarse_code == 6'(last_coarse)) && (medium_code == 7'(last_medium)) && (fine_code == 7'(last_fine));
        end

        lock_cycle = -1;
        for (int k = 0; k < 600; k++) begin
            @(posedge fref);
            if (locked && lock_cycle < 0) lock_cycle = k;
        end
        recording = 1'b0;

        for (int k = 0; k < cycle; k++) deviation[k] = phase[k] - fcw * real'(k);
        start_error = deviation[5];
        if (trace) for (int k = 0; k < 600; k += (k < 40 ? 1 : 40)) $display("preset %0d deviation %0.4f logic %0.4f", k, deviation[k] - deviation[5], logic_phase[k]);
        final_error = 0.0;
        for (int k = cycle - PHASE_WINDOW; k < cycle; k++) final_error += deviation[k];
        final_error = final_error / real'(PHASE_WINDOW);
        step        = final_error - start_error;
        final_phase = peak_deviation(deviation, cycle - PHASE_WINDOW, PHASE_WINDOW);

        pass = taken && edges <= 3 && lock_cycle >= 0 && locked &&
               step > START_PHASE - 0.1 && step < START_PHASE + 0.1 && final_phase <= PHASE_LIMIT;
        $display("%s %s fcw=%0.4f ripple=%0d preset_edges=%0d lock_cycles=%0d phase_step_ui=%0.3f phase_ui=%0.3f locked=%0d",
                 pass ? "PASS" : "FAIL", name, fcw, ripple_start, edges, lock_cycle, step, final_phase, locked);
        if (!pass) failures = failures + 1;
    endtask

    // TRACE

    initial trace = $test$plusargs("trace");

    always @(posedge fref) begin
        if (trace && recording) begin
            trace_count = trace_count + 1;
            if (trace_count % 32 == 0 || (dut.loop.gear == 2'd1 && dut.loop.sequencer.step == 6))
                $display("trace %0t gear=%0d step=%0d words=%0d/%0d/%0d phase=%0d tv=%0d gain=%0d ckv_mhz=%0.2f en=%0d rst=%0d/%0d",
                         $time, dut.loop.gear, dut.loop.sequencer.step, coarse_code, medium_code, fine_code, phase_error,
                         dut.loop.tv, dut.loop.fine_gain, 1.0e6 / dco.period_ps, dco_en, rst_n, dut.loop_rst_n);
        end
    end

    // LOSS OF LOCK: a frequency step beyond the fine range while locked
    task automatic run_loss(input string name);
        logic [15:0] status;
        bit          was_locked;
        bit          pass;
        cases      = cases + 1;
        was_locked = locked;
        dco.set_bank(1.02 * T0_PS * ring_scale, K_PS_PER_FF * ring_scale, C_COARSE_FF * cap_scale,
                     C_MEDIUM_FF * cap_scale, C_FINE_FF * cap_scale);
        repeat (400) @(posedge fref);
        read_register(ADDRESS_STATUS, status);
        dco.set_bank(T0_PS * ring_scale, K_PS_PER_FF * ring_scale, C_COARSE_FF * cap_scale,
                     C_MEDIUM_FF * cap_scale, C_FINE_FF * cap_scale);
        pass = was_locked && !locked && status[1] && !status[0];
        $display("%s %s locked_before=%0d locked_after=%0d loss_of_lock=%0d fine=%0d",
                 pass ? "PASS" : "FAIL", name, was_locked, locked, status[1], fine_code);
        if (!pass) failures = failures + 1;
    endtask

    // CASES
    // Every flop starts at zero in Verilator without an edge, so the loop reset is
    // raised through run first and then dropped to give the asynchronous reset its edge.
    // A corner scales the ring (drive and capacitors) and the tap delay from the typical model.
    initial begin
        if ($value$plusargs("corner=%s", corner)) begin
            if (corner == "ss") begin
                ring_scale = 1.0 / 0.70;
                cap_scale  = 1.10;
                tdc.tap_ps = 12.0;
            end else if (corner == "ff") begin
                ring_scale = 1.0 / 1.44;
                cap_scale  = 0.90;
                tdc.tap_ps = 6.0;
            end else if (corner != "tt") begin
                $fatal(1, "unknown corner %s", corner);
            end
        end
        dco.set_bank(T0_PS * ring_scale, K_PS_PER_FF * ring_scale, C_COARSE_FF * cap_scale,
                     C_MEDIUM_FF * cap_scale, C_FINE_FF * cap_scale);
        void'($value$plusargs("aperture_ps=%f", tdc.aperture_ps));
        $display("corner %s, TDC aperture %0.2f ps", corner, tdc.aperture_ps);

        write_register(ADDRESS_CONTROL, 16'h0001);
        rst_n = 1'b0;
        repeat (3) @(posedge fref);
        run_start("start", 16 * 128, 0, 1'b1);
        run_start("start", 20 * 128 + 64, 1, 1'b1);
        run_start("start", 24 * 128, 2, 1'b1);
        run_start("start", 23 * 128 + 93, 3, 1'b1);
        for (int ripple = 0; ripple < 8; ripple++) run_preset("preset", 23 * 128 + 93, ripple);
        run_loss("loss");

        // every band at least 10 % too slow for FCW 24, so calibration must fail
        dco.set_bank(1.0e6 / (0.9 * 24.0 * F_REF_MHZ), K_PS_PER_FF * ring_scale, C_COARSE_FF * cap_scale,
                     C_MEDIUM_FF * cap_scale, C_FINE_FF * cap_scale);
        run_start("unreachable", 24 * 128, 4, 1'b0);

        $display("logic.cases = %0d", cases);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
