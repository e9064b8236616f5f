`timescale 1ps/1fs
module reset_test;

    localparam int TAPS = 48;

    logic              rst_n      = 1'b1;
    logic              fref       = 1'b0;
    logic              write      = 1'b0;
    logic              read       = 1'b0;
    logic [4:0]        address    = 5'h10;      // status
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

    always #2000 fref = ~fref;

    `include "notoru_registers.svh"

    int unknown_outputs = 0;
    int ckr_edges       = 0;

    always @(posedge ckr) ckr_edges = ckr_edges + 1;

    task automatic count_unknown(input string when);
        int previous;
        previous = unknown_outputs;
        if ($isunknown(dco_en))      unknown_outputs = unknown_outputs + 1;
        if ($isunknown(coarse_code)) unknown_outputs = unknown_outputs + 1;
        if ($isunknown(medium_code)) unknown_outputs = unknown_outputs + 1;
        if ($isunknown(fine_code))   unknown_outputs = unknown_outputs + 1;
        if ($isunknown(locked))      unknown_outputs = unknown_outputs + 1;
        if ($isunknown(phase_error)) unknown_outputs = unknown_outputs + 1;
        if ($isunknown(read_data))   unknown_outputs = unknown_outputs + 1;
        $display("%s: %0d unknown, ckr edges %0d, en %b words %h/%h/%h locked %b phase %h status %h",
                 when, unknown_outputs - previous, ckr_edges, dco_en, coarse_code, medium_code, fine_code,
                 locked, phase_error, read_data);
    endtask

    // Reset falls just after time 0, where a simulator may miss an edge on an initial value.
    initial begin
        #10;
        rst_n = 1'b0;
        repeat (2) @(posedge fref);
        count_unknown("in reset");

        // release, then start the loop over the bus
        @(negedge fref);
        rst_n = 1'b1;
        write_register(ADDRESS_CONTROL, RUN);
        address = ADDRESS_STATUS;
        repeat (300) @(posedge fref);
        count_unknown("after release");

        if (ckr_edges == 0) begin
            $display("no CKR edge: the DCO model never started");
            unknown_outputs = unknown_outputs + 1;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
