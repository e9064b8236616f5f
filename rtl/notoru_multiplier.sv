// Sequential unsigned multiplier, one digit of the second operand a cycle.
module notoru_multiplier #(
    parameter int A_BITS       = 16,
    parameter int B_BITS       = 24,
    parameter int DIGIT        = 8,
    parameter bit LOAD_DIGIT   = 1'b0,  // set: the first digit is taken from the inputs on the load cycle
    parameter bit HOLD_A       = 1'b1,  // clear: a held by the caller until done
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
    localparam int STEPS      = LOAD_DIGIT ? DIGITS - 1 : DIGITS;
    localparam int COUNT_BITS = $clog2(STEPS + 1);

    logic                     load;
    logic [A_BITS-1:0]        multiplicand;   // loaded on start
    logic [A_BITS-1:0]        upper;          // loaded on start
    logic [B_PADDED-1:0]      lower;          // loaded on start, multiplier digits out and product digits in
    logic [B_PADDED-1:0]      b_padded;
    logic [COUNT_BITS-1:0]    remaining;
    logic [A_BITS-1:0]        factor;
    logic [DIGIT-1:0]         digit;
    logic [A_BITS-1:0]        addend;
    logic [A_BITS+DIGIT-1:0]  sum;
    logic [A_BITS+B_BITS-1:0] total;

    assign load     = start && !busy;
    assign b_padded = B_PADDED'(b);

    // Least significant digit first, so the adder spans the multiplicand and one digit
    assign factor = (!HOLD_A || LOAD_DIGIT && load) ? a : multiplicand;
    assign digit  = (LOAD_DIGIT && load) ? b_padded[DIGIT-1:0] : lower[DIGIT-1:0];
    assign addend = (LOAD_DIGIT && load) ? '0 : upper;
    assign sum    = (A_BITS+DIGIT)'(addend) + (A_BITS+DIGIT)'(factor * digit);
    assign total  = (A_BITS+B_BITS)'({sum, lower[B_PADDED-1:DIGIT]});

    // CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (load) begin
                remaining <= COUNT_BITS'(STEPS);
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
        if (load) begin
            if (LOAD_DIGIT) begin
                upper <= sum[A_BITS+DIGIT-1:DIGIT];
                lower <= {sum[DIGIT-1:0], b_padded[B_PADDED-1:DIGIT]};
            end else begin
                upper <= '0;
                lower <= b_padded;
            end
        end else if (busy) begin
            upper <= sum[A_BITS+DIGIT-1:DIGIT];
            lower <= {sum[DIGIT-1:0], lower[B_PADDED-1:DIGIT]};
        end
    end

    if (HOLD_A) begin : held_a
        always_ff @(posedge clk) begin
            if (load) multiplicand <= a;
        end
    end else begin : direct_a
        assign multiplicand = a;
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
