// Sequential unsigned divider, one quotient bit a cycle.
module notoru_divider #(
    parameter int WIDTH         = 32,
    parameter int QUOTIENT_BITS = WIDTH,  // the caller keeps the quotient below 2^QUOTIENT_BITS
    parameter int DIVISOR_BITS  = WIDTH,  // the caller keeps the denominator below 2^DIVISOR_BITS
    parameter bit HOLD_INPUTS   = 1'b1    // clear: denominator held by the caller while busy, quotient valid with done only
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] numerator,
    input  logic [WIDTH-1:0] denominator,
    output logic             busy,
    output logic             done,        // one-cycle pulse with the quotient valid
    output logic [WIDTH-1:0] quotient
);

    localparam int COUNT_BITS = $clog2(QUOTIENT_BITS + 1);

    logic [DIVISOR_BITS-1:0]  remainder;   // loaded on start
    logic [QUOTIENT_BITS-1:0] dividend;    // loaded on start, numerator bits out and quotient bits in
    logic [DIVISOR_BITS-1:0]  divisor;
    logic [COUNT_BITS-1:0]    remaining;
    logic [DIVISOR_BITS:0]    trial;
    logic [QUOTIENT_BITS-1:0] quotient_next;

    assign trial         = {remainder, dividend[QUOTIENT_BITS-1]} - {1'b0, divisor};
    assign quotient_next = QUOTIENT_BITS'({dividend, ~trial[DIVISOR_BITS]});

    // CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remaining <= COUNT_BITS'(QUOTIENT_BITS);
                busy      <= 1'b1;
            end else if (busy) begin
                remaining <= remaining - 1'b1;
                if (remaining == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

    // DATAPATH
    // The leading quotient bits are known to be zero, so their steps are skipped and the
    // remainder starts from the numerator bits above them.
    always_ff @(posedge clk) begin
        if (start && !busy) begin
            remainder <= DIVISOR_BITS'({{WIDTH{1'b0}}, numerator} >> QUOTIENT_BITS);
            dividend  <= numerator[QUOTIENT_BITS-1:0];
        end else if (busy) begin
            if (!trial[DIVISOR_BITS]) remainder <= trial[DIVISOR_BITS-1:0];
            else                      remainder <= DIVISOR_BITS'({remainder, dividend[QUOTIENT_BITS-1]});
            dividend <= quotient_next;
        end
    end

    if (HOLD_INPUTS) begin : held
        logic [QUOTIENT_BITS-1:0] quotient_held;

        always_ff @(posedge clk) begin
            if (start && !busy) divisor <= denominator[DIVISOR_BITS-1:0];
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)                       quotient_held <= '0;
            else if (busy && remaining == 1)  quotient_held <= quotient_next;
        end

        assign quotient = WIDTH'(quotient_held);
    end else begin : direct
        assign divisor  = denominator[DIVISOR_BITS-1:0];
        assign quotient = WIDTH'(dividend);
    end

endmodule
