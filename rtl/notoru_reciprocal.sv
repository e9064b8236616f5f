// Reciprocal of T_V for the TDC normaliser, two quotient bits a cycle.
module notoru_reciprocal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [10:0] tv,                 // taps, UQ7.4
    input  logic        load,               // take preset until the reciprocal of T_V is worked out
    input  logic [15:0] preset,
    output logic        ready,
    output logic [15:0] reciprocal          // 2^22 / T_V, T_V held at 65 or more
);

    localparam int          STEP      = 2;
    localparam int          STEPS     = 8;
    localparam logic [10:0] TV_RESET  = 11'd320;
    localparam logic [10:0] TV_LEAST  = 11'd65;
    // 2^22 leaves 2^(22 - STEP * STEPS) = 64 ahead of the first quotient bit.
    localparam logic [10:0] REMAINDER_START = 11'd64;

    logic [10:0]           tv_taken;
    logic [10:0]           remainder;         // no reset, set by every start
    logic [STEP*STEPS-1:0] quotient;          // no reset, shifted full by every division
    logic [2:0]            remaining;         // iterations left after this one, zero when idle
    logic                  start;
    logic                  loaded;            // a loaded value still to be replaced

    // ONE ITERATION
    // A new T_V starts its first iteration in the cycle that it appears. Between
    // starts tv equals tv_taken, so the divisor is taken from tv directly.
    logic [10:0]     divisor;
    logic [10:0]     remainder_now;
    logic [10:0]     partial [STEP+1];
    logic [STEP-1:0] digit;
    logic [12:0]     doubled;
    logic [12:0]     difference;

    assign start         = tv != tv_taken || loaded;
    assign divisor       = (tv < TV_LEAST) ? TV_LEAST : tv;
    assign remainder_now = start ? REMAINDER_START : remainder;

    // The borrow of the trial subtraction is the quotient digit.
    always_comb begin
        partial[0] = remainder_now;
        for (int i = 0; i < STEP; i++) begin
            doubled         = {1'b0, partial[i], 1'b0};
            difference      = doubled - {2'b0, divisor};
            digit[STEP-1-i] = !difference[12];
            partial[i+1]    = difference[12] ? doubled[10:0] : difference[10:0];
        end
    end

    always_ff @(posedge clk) begin
        remainder <= partial[STEP];
        quotient  <= {quotient[STEP*(STEPS-1)-1:0], digit};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tv_taken   <= TV_RESET;
            remaining  <= '0;
            loaded     <= 1'b0;
            reciprocal <= 16'd13107;
        end else begin
            tv_taken <= tv;
            if (start) begin
                loaded    <= 1'b0;
                remaining <= 3'(STEPS - 1);
            end else if (remaining != 3'd0) begin
                remaining <= remaining - 3'd1;
                if (remaining == 3'd1) reciprocal <= 16'({quotient[STEP*(STEPS-1)-1:0], digit});
            end
            if (load) begin
                reciprocal <= preset;
                loaded     <= 1'b1;
            end
        end
    end

    assign ready = !start && remaining == 3'd0;

endmodule
