// Sequential unsigned multiplier, one digit of the second operand a cycle.
module notoru_multiplier #(
    parameter int A_BITS = 16,
    parameter int B_BITS = 24,
    parameter int DIGIT  = 8
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic [A_BITS-1:0]        a,
    input  logic [B_BITS-1:0]        b,
    output logic                     busy,
    output logic                     done,      // one-cycle pulse with the product valid
    output logic [A_BITS+B_BITS-1:0] product
);

    localparam int DIGITS     = (B_BITS + DIGIT - 1) / DIGIT;
    localparam int B_PADDED   = DIGITS * DIGIT;
    localparam int COUNT_BITS = $clog2(DIGITS + 1);

    logic [A_BITS-1:0]          multiplicand;
    logic [B_PADDED-1:0]        multiplier;
    logic [A_BITS+B_BITS-1:0]   total;
    logic [COUNT_BITS-1:0]      remaining;
    logic [A_BITS+DIGIT-1:0]    partial;
    logic [A_BITS+B_BITS-1:0]   total_next;

    // Most significant digit first, so the running total only shifts left.
    assign partial    = multiplicand * multiplier[B_PADDED-1 -: DIGIT];
    assign total_next = (total << DIGIT) + (A_BITS + B_BITS)'(partial);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            multiplicand <= '0;
            multiplier   <= '0;
            total        <= '0;
            remaining    <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            product      <= '0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                multiplicand <= a;
                multiplier   <= B_PADDED'(b);
                total        <= '0;
                remaining    <= COUNT_BITS'(DIGITS);
                busy         <= 1'b1;
            end else if (busy) begin
                total      <= total_next;
                multiplier <= multiplier << DIGIT;
                remaining  <= remaining - 1'b1;
                if (remaining == 1) begin
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    product <= total_next;
                end
            end
        end
    end

endmodule
