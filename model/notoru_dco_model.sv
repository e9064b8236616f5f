`timescale 1ps/1fs
// Ring DCO model: each bank bit has its own period weight on a fitted period law.
module notoru_dco_model #(
    parameter real T0_PS          = 100.0,     // period with every bank off
    parameter real K_PS_PER_FF    = 1.0,       // period per fF switched in
    parameter real C_COARSE_FF    = 5.167,     // coarse LSB
    parameter real C_MEDIUM_FF    = 0.1017,    // medium LSB
    parameter real C_FINE_FF      = 0.01271,   // fine LSB, 1/8 of medium
    parameter real DUTY           = 0.5,
    parameter real START_DELAY_PS = 50000.0
) (
    input  logic       en,
    input  logic [5:0] coarse_code,
    input  logic [6:0] medium_code,
    input  logic [6:0] fine_code,
    output logic       ckv
);

    import notoru_table_pkg::*;

    localparam real OVERSPEED_PS = 1.0e6 / 6400.0;

    // FITTED PARAMETERS
    real t0_ps       = T0_PS;
    real k_ps_per_ff = K_PS_PER_FF;
    real c_coarse_ff = C_COARSE_FF;
    real c_medium_ff = C_MEDIUM_FF;
    real c_fine_ff   = C_FINE_FF;
    real law         = 0.0;            // curvature of the period law, 0 for linear
    real duty        = DUTY;
    real start_ps    = START_DELAY_PS;
    real coarse_ps [6];                // period added by each bit alone
    real medium_ps [7];
    real fine_ps [7];
    real coarse_load [6];              // the same bits on the law's linear axis
    real medium_load [7];
    real fine_load [7];

    // TEST HOOKS
    bit       stopped          = 1'b0;    // holds CKV low
    real      drift            = 1.0;     // period multiplier
    bit [5:0] dead_coarse      = '0;      // bits that switch nothing in
    bit [6:0] dead_medium      = '0;
    bit [6:0] swapped_medium   = '0;      // two bits set: each switches the other's capacitor
    bit       overspeed_fatal  = 1'b0;
    int       overspeed_cycles = 0;
    int       unknown_words    = 0;
    real      period_ps        = T0_PS;
    longint   rises            = 0;

    // PERIOD LAW
    // A bank capacitor sits behind its switch, so it loads the ring less when the
    // edges are fast: T = t0 + X (1 - law t0 / T), X the linear load of the bits
    // switched in. A table gives each bit's period alone, so its load is the inverse.
    function automatic real law_period(input real load);
        real total;
        real root;
        total = t0_ps + load;
        root  = total * total - 4.0 * load * law * t0_ps;
        if (root < 0.0) $fatal(1, "DCO model: load %0.4f ps lies beyond the law %0.4f", load, law);
        return (total + root ** 0.5) / 2.0;
    endfunction

    function automatic real law_load(input real added_ps);
        real period;
        period = t0_ps + added_ps;
        if (period - law * t0_ps <= 0.0) $fatal(1, "DCO model: weight %0.4f ps lies beyond the law %0.4f", added_ps, law);
        return period * added_ps / (period - law * t0_ps);
    endfunction

    function automatic void refresh_loads();
        for (int i = 0; i < 6; i++) coarse_load[i] = law_load(coarse_ps[i]);
        for (int i = 0; i < 7; i++) begin
            medium_load[i] = law_load(medium_ps[i]);
            fine_load[i]   = law_load(fine_ps[i]);
        end
    endfunction

    // The capacitor that medium bit i switches, with a swapped pair crossed over
    function automatic int medium_cell(input int i);
        if (!swapped_medium[i] || $countones(swapped_medium) != 2) return i;
        for (int j = 0; j < 7; j++) if (swapped_medium[j] && j != i) return j;
        return i;
    endfunction

    // Bits at 1 switch capacitance in, so a larger code is a lower frequency.
    function automatic real period_at(input logic [5:0] c, input logic [6:0] m, input logic [6:0] f);
        real load = 0.0;
        for (int i = 0; i < 6; i++) if (c[i] && !dead_coarse[i]) load += coarse_load[i];
        for (int i = 0; i < 7; i++) begin
            if (m[i] && !dead_medium[i]) load += medium_load[medium_cell(i)];
            if (f[i]) load += fine_load[i];
        end
        return drift * law_period(load);
    endfunction

    // CORNER AND FIT
    // Binary weights on a linear law, as the first-cut model had.
    task automatic set_bank(input real t0, input real k, input real c_coarse, input real c_medium,
                            input real c_fine);
        t0_ps       = t0;
        k_ps_per_ff = k;
        c_coarse_ff = c_coarse;
        c_medium_ff = c_medium;
        c_fine_ff   = c_fine;
        law         = 0.0;
        for (int i = 0; i < 6; i++) coarse_ps[i] = k * c_coarse * real'(1 << i);
        for (int i = 0; i < 7; i++) begin
            medium_ps[i] = k * c_medium * real'(1 << i);
            fine_ps[i]   = k * c_fine * real'(1 << i);
        end
        refresh_loads();
    endtask

    task automatic load_table(input string path);
        string owner = "DCO model";

        t0_ps = table_real(owner, path, "t0_ps");
        for (int i = 0; i < 6; i++) coarse_ps[i] = table_real(owner, path, "coarse_ps", 6, i);
        for (int i = 0; i < 7; i++) medium_ps[i] = table_real(owner, path, "medium_ps", 7, i);
        for (int i = 0; i < 7; i++) fine_ps[i] = table_real(owner, path, "fine_ps", 7, i);
        law  = table_real(owner, path, "law");
        duty = table_real(owner, path, "duty");
        if (duty <= 0.0 || duty >= 1.0) $fatal(1, "DCO model: %s: garbled duty", path);
        start_ps = table_real(owner, path, "start_ps");
        if (start_ps < 0.0) $fatal(1, "DCO model: %s: garbled start_ps", path);
        if (t0_ps <= 0.0) $fatal(1, "DCO model: %s: t0_ps %0.3f is not positive", path, t0_ps);
        refresh_loads();
    endtask

    initial set_bank(T0_PS, K_PS_PER_FF, C_COARSE_FF, C_MEDIUM_FF, C_FINE_FF);

    // OSCILLATION
    // The words are read once a period, at the rise, as the bank switches settle
    // within a stage delay.
    initial begin
        ckv = 1'b0;
        forever begin
            wait (en === 1'b1 && !stopped);
            #(start_ps);
            while (en === 1'b1 && !stopped) begin
                if ((^{coarse_code, medium_code, fine_code}) === 1'bx) begin
                    unknown_words = unknown_words + 1;
                    $error("DCO model: unknown bank word %b/%b/%b at %0t", coarse_code, medium_code,
                           fine_code, $time);
                    wait ((^{coarse_code, medium_code, fine_code}) !== 1'bx);
                end
                period_ps = period_at(coarse_code, medium_code, fine_code);
                if (period_ps < OVERSPEED_PS) begin
                    if (overspeed_cycles == 0)
                        $display("DCO model: period %0.2f ps is above 6.4 GHz at %0t", period_ps, $time);
                    overspeed_cycles = overspeed_cycles + 1;
                    if (overspeed_fatal) $error("DCO model: overspeed, period %0.2f ps", period_ps);
                end
                ckv   = 1'b1;
                rises = rises + 1;
                #(period_ps * duty);
                ckv = 1'b0;
                #(period_ps * (1.0 - duty));
            end
        end
    end

    final if (overspeed_cycles > 0) $display("DCO model: %0d cycles above 6.4 GHz", overspeed_cycles);

endmodule
