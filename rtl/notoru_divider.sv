// Sequential unsigned divider, one quotient bit a cycle.
module notoru_divider #(
    parameter int WIDTH         = 32,
    parameter int QUOTIENT_BITS = WIDTH   // the caller keeps the quotient below 2^QUOTIENT_BITS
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

    localparam int COUNT_BITS = $clog2(WIDTH + 1);

    logic [WIDTH-1:0]      remainder;
    logic [WIDTH-1:0]      dividend;
    logic [WIDTH-1:0]      divisor;
    logic [COUNT_BITS-1:0] remaining;
    logic [WIDTH:0]        trial;

    assign trial = {remainder, dividend[WIDTH-1]} - {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            dividend  <= '0;
            divisor   <= '0;
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            // The leading quotient bits are known to be zero, so their steps are skipped.
            if (start && !busy) begin
                remainder <= WIDTH'({{WIDTH{1'b0}}, numerator} >> QUOTIENT_BITS);
                dividend  <= numerator << (WIDTH - QUOTIENT_BITS);
                divisor   <= denominator;
                remaining <= COUNT_BITS'(QUOTIENT_BITS);
                busy      <= 1'b1;
            end else if (busy) begin
                if (!trial[WIDTH]) remainder <= trial[WIDTH-1:0];
                else               remainder <= {remainder[WIDTH-2:0], dividend[WIDTH-1]};
                dividend  <= {dividend[WIDTH-2:0], ~trial[WIDTH]};
                remaining <= remaining - 1'b1;
                if (remaining == 1) begin
                    busy     <= 1'b0;
                    done     <= 1'b1;
                    quotient <= {dividend[WIDTH-2:0], ~trial[WIDTH]};
                end
            end
        end
    end

endmodule
