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
localparam logic [4:0] ADDRESS_OPTIONS           = 5'h0d;
localparam logic [4:0] ADDRESS_STATUS            = 5'h10;
localparam logic [4:0] ADDRESS_FINE_GAIN         = 5'h11;
localparam logic [4:0] ADDRESS_TV                = 5'h12;
localparam logic [4:0] ADDRESS_WORDS             = 5'h13;
localparam logic [4:0] ADDRESS_MONITOR_COUNT     = 5'h14;
localparam logic [4:0] ADDRESS_BANK_FAILURES     = 5'h15;
localparam logic [4:0] ADDRESS_BANK_UNTESTED     = 5'h16;

// CONTROL AND STATUS BITS
localparam logic [15:0] RUN       = 16'h0001;
localparam logic [15:0] PRESET    = 16'h0002;
localparam logic [15:0] MONITOR   = 16'h0004;
localparam logic [15:0] BANK_TEST = 16'h0010;
localparam logic [15:0] RECENTRE      = 16'h0001;
localparam logic [15:0] DITHER        = 16'h0002;
localparam logic [15:0] OPTIONS_RESET = RECENTRE;
localparam int LOCKED       = 0;
localparam int LOSS         = 1;
localparam int CAL_DONE     = 2;
localparam int CAL_FAIL     = 3;
localparam int MONITOR_DONE = 4;
localparam int MONITOR_FAIL = 5;
localparam int FCW_REFUSED  = 9;
localparam int DCO_STOPPED  = 10;
localparam int LOCK_TIMEOUT = 11;
localparam int BANK_DONE    = 12;
localparam int BANK_FAIL    = 13;

// BUS
// The including module declares fref, address, write, read, write_data and read_data.
// A read holds the strobe for one FREF rise, which clears loss_of_lock after a read of STATUS.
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
    read    = 1'b1;
    #1;
    value = read_data;
    @(negedge fref);
    read = 1'b0;
endtask
