// Sequential unsigned multiplier, one digit of the second operand a cycle.
module notoru_multiplier #(
    parameter int A_BITS       = 16,
    parameter int B_BITS       = 24,
    parameter int DIGIT        = 8,
    parameter bit HOLD_PRODUCT = 1'b1   // clear: product valid from done until the next start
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

    logic [A_BITS-1:0]       multiplicand;   // loaded on start
    logic [A_BITS-1:0]       upper;          // cleared on start
    logic [B_PADDED-1:0]     lower;          // loaded on start, multiplier digits out and product digits in
    logic [COUNT_BITS-1:0]   remaining;
    logic [A_BITS+DIGIT-1:0] sum;
    logic [A_BITS+B_BITS-1:0] total;

    // Least significant digit first, so the adder spans the multiplicand and one digit.
    assign sum   = (A_BITS+DIGIT)'(upper) + (A_BITS+DIGIT)'(multiplicand * lower[DIGIT-1:0]);
    assign total = (A_BITS+B_BITS)'({sum, lower[B_PADDED-1:DIGIT]});

    // CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remaining <= COUNT_BITS'(DIGITS);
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
    always_ff @(posedge clk) begin
        if (start && !busy) begin
            multiplicand <= a;
            upper        <= '0;
            lower        <= B_PADDED'(b);
        end else if (busy) begin
            upper <= sum[A_BITS+DIGIT-1:DIGIT];
            lower <= {sum[DIGIT-1:0], lower[B_PADDED-1:DIGIT]};
        end
    end

    if (HOLD_PRODUCT) begin : held
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)                      product <= '0;
            else if (busy && remaining == 1) product <= total;
        end
    end else begin : direct
        assign product = (A_BITS+B_BITS)'({upper, lower});
    end

endmodule
