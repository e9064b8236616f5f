`timescale 1ps/1fs
module model_check;

    localparam int TAPS = 48;

    logic            en     = 1'b0;
    logic [5:0]      coarse_code = 6'd5;
    logic [6:0]      medium_code = 7'd3;
    logic [6:0]      fine_code   = 7'd64;
    logic            fref   = 1'b0;
    wire             ckv;
    wire             ckr;
    wire             q2;
    wire             clkout;
    wire             mon;
    wire [2:0]       s;
    wire [TAPS-1:0]  t;
    string           table_path;

    notoru_dco_model dco (.en(en), .coarse_code(coarse_code), .medium_code(medium_code), .fine_code(fine_code), .ckv(ckv));
    notoru_tdc_model #(.TAPS(TAPS)) tdc (.ckv(ckv), .fref(fref), .t(t));
    notoru_retimer_model retimer (.fref(fref), .ckv(ckv), .ckr(ckr));
    notoru_counter_model counter (.ckv(ckv), .ckr(ckr), .s(s), .q2(q2));
    notoru_outdiv_model outdiv (.ckv(ckv), .clkout(clkout), .mon(mon));

    // EDGE TIMES
    real enable_time = 0.0;
    real first_rise  = -1.0;
    real last_rise   = -1.0;
    real last_fall   = -1.0;
    real ckr_delay   = -1.0;
    real high_ps     = -1.0;
    real period_seen = -1.0;
    real s_delay     = -1.0;
    real ckr_rise    = -1.0;

    always @(posedge ckv) begin
        if (first_rise < 0.0) first_rise = $realtime;
        if (last_rise >= 0.0) period_seen = $realtime - last_rise;
        last_rise = $realtime;
    end
    always @(negedge ckv) begin
        last_fall = $realtime;
        high_ps   = $realtime - last_rise;
    end
    always @(posedge ckr) begin
        ckr_delay = $realtime - last_fall;
        ckr_rise  = $realtime;
    end
    always @(s) if (ckr_rise >= 0.0) s_delay = $realtime - ckr_rise;

    task automatic settle(input int cycles);
        repeat (cycles) @(posedge ckv);
    endtask

    initial begin
        longint rises_before;
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
        dco.load_table(table_path);
        tdc.load_table(table_path);
        retimer.load_table(table_path);
        counter.load_table(table_path);
        outdiv.load_table(table_path);
        $display("loaded %s", table_path);

        // start delay and period
        #1000;
        enable_time = $realtime;
        en = 1'b1;
        settle(4);
        $display("start_ps = %0.4f", first_rise - enable_time);
        $display("period_ps = %0.6f", dco.period_ps);
        $display("period_seen_ps = %0.6f", period_seen);
        $display("duty = %0.6f", high_ps / period_seen);

        // hooks
        dco.drift = 1.01;
        settle(3);
        $display("drift_period_ps = %0.6f", period_seen);
        dco.drift = 1.0;
        dco.dead_coarse = 6'b000100;
        settle(3);
        $display("dead_coarse_period_ps = %0.6f", period_seen);
        dco.dead_coarse = '0;
        dco.dead_medium = 7'b0000010;
        settle(3);
        $display("dead_medium_period_ps = %0.6f", period_seen);
        dco.dead_medium = '0;
        dco.stopped = 1'b1;
        #2000;
        rises_before = dco.rises;
        #2000;
        $display("stopped_rises = %0d", dco.rises - rises_before);
        $display("stopped_level = %0d", ckv);
        dco.stopped = 1'b0;
        settle(3);

        // overspeed
        coarse_code = '0;
        medium_code = '0;
        fine_code   = '0;
        settle(5);
        $display("overspeed_cycles = %0d", dco.overspeed_cycles);
        coarse_code = 6'd20;
        settle(3);

        // retimer and counter delays
        repeat (3) begin
            #1700 fref = 1'b1;
            #2000 fref = 1'b0;
        end
        $display("retimer_delay_ps = %0.4f", ckr_delay);
        $display("counter_sample_delay_ps = %0.4f", s_delay);

        // thermometer check
        $display("bubbles_clean = %0d", tdc.bubbles({24{2'b01}}));
        $display("bubbles_one = %0d", tdc.bubbles({{20{2'b01}}, 2'b11, 2'b01, {2{2'b10}}, {2{2'b01}}}));
        $display("bubble_errors = %0d", tdc.bubble_errors);
        $display("done");
        $finish;
    end

endmodule
