`timescale 1ps/1fs
// Ring DCO model: each half period follows T = T0 + k * C of the banks switched in.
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

    real    t0_ps       = T0_PS;
    real    k_ps_per_ff = K_PS_PER_FF;
    real    c_coarse_ff = C_COARSE_FF;
    real    c_medium_ff = C_MEDIUM_FF;
    real    c_fine_ff   = C_FINE_FF;
    real    period_ps;
    longint rises       = 0;

    // Bits at 1 switch capacitance in, so a larger code is a lower frequency.
    function automatic real capacitance_ff(input logic [5:0] c, input logic [6:0] m, input logic [6:0] f);
        return c_coarse_ff * real'(c) + c_medium_ff * real'(m) + c_fine_ff * real'(f);
    endfunction

    function automatic real period_at(input logic [5:0] c, input logic [6:0] m, input logic [6:0] f);
        return t0_ps + k_ps_per_ff * capacitance_ff(c, m, f);
    endfunction

    // CORNER AND FIT
    task automatic set_bank(input real t0, input real k, input real c_coarse, input real c_medium,
                            input real c_fine);
        t0_ps       = t0;
        k_ps_per_ff = k;
        c_coarse_ff = c_coarse;
        c_medium_ff = c_medium;
        c_fine_ff   = c_fine;
    endtask

    // OSCILLATION
    // The words are read once a period, at the rise, as the bank switches settle
    // within a stage delay.
    initial begin
        ckv = 1'b0;
        forever begin
            wait (en === 1'b1);
            #(START_DELAY_PS);
            while (en === 1'b1) begin
                if ((^{coarse_code, medium_code, fine_code}) === 1'bx) begin
                    $display("DCO model: unknown bank word at %0t", $time);
                    wait ((^{coarse_code, medium_code, fine_code}) !== 1'bx);
                end
                period_ps = period_at(coarse_code, medium_code, fine_code);
                ckv       = 1'b1;
                rises     = rises + 1;
                #(period_ps * DUTY);
                ckv = 1'b0;
                #(period_ps * (1.0 - DUTY));
            end
        end
    end

endmodule
