`timescale 1ps/1fs
// Loop logic closed around the fitted block models, with edge records for the model bench.
module model_bench;

    localparam real REF_PERIOD_PS = 4000.0;
    localparam int  TAPS          = 48;
    localparam real PI            = 3.14159265358979;

    logic              rst_n      = 1'b1;
    logic              fref       = 1'b0;
    logic              write      = 1'b0;
    logic              read       = 1'b0;
    logic [4:0]        address    = '0;
    logic [15:0]       write_data = '0;
    wire  [15:0]       read_data;
    wire               ckv;
    wire               ckr;
    wire               q2;
    wire               mon;
    wire               clkout;
    wire  [2:0]        s;
    wire  [TAPS-1:0]   t;
    wire               dco_en;
    wire  [5:0]        coarse_code;
    wire  [6:0]        medium_code;
    wire  [6:0]        fine_code;
    wire               locked;
    wire signed [11:0] phase_error;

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

    // SETTINGS
    string table_path;
    string out_path;
    string mode       = "settle";
    int    fcw_code   = 2560;
    int    cycles     = 5000;
    int    ripple     = 0;
    real   amplitude  = 25.0;        // ps of reference phase
    int    lock_limit = 6000;        // reference cycles to wait for lock
    int    preset_coarse;
    int    preset_medium;
    int    preset_fine;
    int    preset_integrator;
    int    preset_tv;
    int    preset_gain;
    int    preset_phase;
    int    out;

    // MODULATION TONES (MHz)
    localparam int TONES = 16;
    real tone_mhz [TONES] = '{0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 7.0, 10.0, 30.0};

    // REFERENCE WITH PHASE MODULATION
    // Edge k lies at k * T plus the tone's offset. A new tone starts at zero phase.
    longint ref_count   = 0;
    int     tone        = -1;
    longint tone_start  = 0;
    real    ref_offset  = 0.0;

    initial begin
        real next_rise;
        forever begin
            if (tone >= 0)
                ref_offset = amplitude * $sin(2.0 * PI * tone_mhz[tone] * 1.0e-6 * REF_PERIOD_PS *
                                              real'(ref_count - tone_start));
            else
                ref_offset = 0.0;
            next_rise = real'(ref_count) * REF_PERIOD_PS + 1000.0 + ref_offset;
            #(next_rise - $realtime);
            fref = 1'b1;
            #(REF_PERIOD_PS / 2.0);
            fref = 1'b0;
            ref_count = ref_count + 1;
        end
    end

    // DCO PHASE ON THE NOMINAL GRID
    // The DCO phase is taken at the unmodulated edge times, between the two CKV rises
    // around each of them.
    longint ckv_rises   = 0;
    real    last_rise   = -1.0;
    bit     grid_pending = 1'b0;
    real    grid_time;
    longint grid_index;
    int     grid_tone;
    real    grid_offset;
    bit     recording   = 1'b0;
    bit     edge_record = 1'b0;

    initial begin
        longint k;
        k = 0;
        forever begin
            #(real'(k) * REF_PERIOD_PS + 1000.0 - $realtime);
            if (recording) begin
                if (grid_pending) $fwrite(out, "X %0d\n", grid_index);
                grid_pending = 1'b1;
                grid_time    = $realtime;
                grid_index   = k;
                grid_tone    = tone;
                grid_offset  = ref_offset;
            end
            k = k + 1;
            #1;
        end
    end

    always @(posedge ckv) begin
        if (recording && grid_pending && last_rise >= 0.0) begin
            $fwrite(out, "C %0d %0d %0.6f %0.6f %0d %0d %0d %0d %0d\n", grid_index, grid_tone, grid_offset,
                    real'(ckv_rises - 1) + (grid_time - last_rise) / ($realtime - last_rise),
                    coarse_code, medium_code, fine_code, locked, dut.loop.gear);
            grid_pending = 1'b0;
        end
        if (edge_record) $fwrite(out, "V %0.4f\n", $realtime);
        ckv_rises = ckv_rises + 1;
        last_rise = $realtime;
    end

    always @(posedge fref) if (edge_record) $fwrite(out, "F %0.4f %0d %0d %0d\n", $realtime, coarse_code,
                                                      medium_code, fine_code);

    `include "notoru_registers.svh"

    task automatic report_status();
        logic [15:0] status;
        logic [15:0] gain;
        logic [15:0] tv;
        logic [15:0] words;
        read_register(ADDRESS_STATUS, status);
        read_register(ADDRESS_FINE_GAIN, gain);
        read_register(ADDRESS_TV, tv);
        read_register(ADDRESS_WORDS, words);
        $fwrite(out, "S locked=%0d loss=%0d cal_done=%0d cal_fail=%0d fine_gain=%0d tv=%0d coarse=%0d medium=%0d fine=%0d overspeed=%0d bubbles=%0d\n",
                status[0], status[1], status[2], status[3], gain, tv, words[12:7], words[6:0], fine_code,
                dco.overspeed_cycles, tdc.bubble_errors);
    endtask

    // Every flop starts at zero in Verilator without an edge, so the loop reset is
    // raised through run first and then dropped to give the asynchronous reset its edge.
    task automatic reset_loop();
        write_register(ADDRESS_CONTROL, RUN);
        rst_n = 1'b0;
        counter.load(ripple);
        repeat (4) @(posedge fref);
        @(negedge fref);
        rst_n = 1'b1;
    endtask

    // COLD START
    task automatic cold_start();
        reset_loop();
        $fwrite(out, "R %0d %0.4f\n", ref_count, $realtime);
        recording = 1'b1;
        write_register(ADDRESS_FCW, 16'(fcw_code));
        write_register(ADDRESS_CONTROL, RUN | MONITOR);
    endtask

    // PRESET START
    task automatic preset_start();
        reset_loop();
        write_register(ADDRESS_FCW, 16'(fcw_code));
        write_register(ADDRESS_PRESET_COARSE, 16'(preset_coarse));
        write_register(ADDRESS_PRESET_MEDIUM, 16'(preset_medium));
        write_register(ADDRESS_PRESET_FINE, 16'(preset_fine));
        write_register(ADDRESS_PRESET_INTEGRATOR, 16'(preset_integrator));
        write_register(ADDRESS_PRESET_TV, 16'(preset_tv));
        write_register(ADDRESS_PRESET_FINE_GAIN, 16'(preset_gain));
        write_register(ADDRESS_PRESET_PHASE, 16'(preset_phase));
        // The preset reciprocal is ready eight reference cycles after PRESET_TV.
        repeat (16) @(posedge fref);
        edge_record = 1'b1;
        $fwrite(out, "R %0d %0.4f\n", ref_count, $realtime);
        write_register(ADDRESS_CONTROL, RUN | PRESET);
    endtask

    // The preset words reach the DCO after reset has set every bank on
    always @(coarse_code or medium_code or fine_code)
        if (edge_record && !(coarse_code == '1 && medium_code == '1 && fine_code == '1))
            $fwrite(out, "P %0.4f %0d %0d %0d\n", $realtime, coarse_code, medium_code, fine_code);

    initial begin
        int waited;
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model bench: no +table");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model bench: no +out");
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("fcw=%d", fcw_code));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("ripple=%d", ripple));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("lock_limit=%d", lock_limit));

        dco.load_table(table_path);
        tdc.load_table(table_path);
        retimer.load_table(table_path);
        counter.load_table(table_path);
        outdiv.load_table(table_path);
        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "model bench: cannot write %s", out_path);
        $fwrite(out, "M %s %0d\n", mode, fcw_code);

        if (mode == "settle") begin
            cold_start();
            repeat (cycles) @(posedge fref);
            report_status();
        end else if (mode == "response") begin
            cold_start();
            waited = 0;
            while (!locked && waited < lock_limit) begin
                @(posedge fref);
                waited = waited + 1;
            end
            if (!locked) begin
                report_status();
                $fwrite(out, "E no lock after %0d cycles\n", waited);
                $fclose(out);
                $fatal(1, "model bench: no lock at FCW code %0d", fcw_code);
            end
            repeat (1024) @(posedge fref);
            report_status();
            for (int k = 0; k < TONES; k++) begin
                int period;
                int settle;
                int measure;
                period  = $rtoi(250.0 / tone_mhz[k]);
                settle  = (period > 256) ? period : 256;
                measure = 3 * ((period > 128) ? period : 128);
                @(posedge fref);
                tone_start = ref_count;
                tone       = k;
                $fwrite(out, "T %0d %0.4f %0d %0d %0d\n", k, tone_mhz[k], ref_count, settle, measure);
                repeat (settle + measure) @(posedge fref);
            end
            tone = -1;
            report_status();
        end else if (mode == "preset") begin
            if (!$value$plusargs("coarse=%d", preset_coarse) || !$value$plusargs("medium=%d", preset_medium) ||
                !$value$plusargs("fine=%d", preset_fine) || !$value$plusargs("integrator=%d", preset_integrator) ||
                !$value$plusargs("tv=%d", preset_tv) || !$value$plusargs("gain=%d", preset_gain) ||
                !$value$plusargs("phase=%d", preset_phase))
                $fatal(1, "model bench: a preset setting is missing");
            preset_start();
            repeat (cycles) @(posedge fref);
            edge_record = 1'b0;
            report_status();
        end else begin
            $fatal(1, "model bench: unknown mode %s", mode);
        end

        $fwrite(out, "D %0d\n", ref_count);
        $fclose(out);
        $finish;
    end

endmodule
