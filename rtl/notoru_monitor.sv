// Frequency monitor: counts MON after lock, and steps each coarse and medium bit with the loop open.
module notoru_monitor (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               mon,
    input  logic               start,
    input  logic [15:0]        window,
    input  logic [14:0]        fcw,
    input  logic signed [15:0] phase_error,
    input  logic [11:0]        phase_bound,
    input  logic               bank_start,
    input  logic [15:0]        fine_gain,          // F_ref / K_F, UQ12.4, from calibration
    input  logic               ckv_fast,           // CKV above 6.4 GHz over the last CKR cycles
    output logic               done,
    output logic               fail,
    output logic               phase_flag,
    output logic [15:0]        count,

    // BANK TEST
    output logic               bank_busy,          // the test owns the DCO words
    output logic               bank_done,
    output logic               bank_fail,
    output logic [12:0]        bank_failures,      // medium 6:0 in 12:6, coarse 5:0 in 5:0
    output logic [12:0]        bank_untested,      // same order
    output logic [5:0]         bank_coarse,
    output logic [6:0]         bank_medium,
    output logic [6:0]         bank_fine
);

    localparam int GRAY_BITS = 20;

    logic [GRAY_BITS-1:0] mon_binary;
    logic [GRAY_BITS-1:0] mon_gray;
    logic [GRAY_BITS-1:0] gray_meta;
    logic [GRAY_BITS-1:0] gray_sync;
    logic [GRAY_BITS-1:0] sync_binary;
    logic [GRAY_BITS-1:0] fall_binary;
    logic [GRAY_BITS-1:0] fall_gray;
    logic [GRAY_BITS-1:0] fall_meta;
    logic [GRAY_BITS-1:0] fall_sync;
    logic [GRAY_BITS-1:0] sync_fall_binary;
    logic [GRAY_BITS-1:0] sync_edges;          // rises and falls, for the bank test

    // GRAY COUNTERS ON MON
    always_ff @(posedge mon or negedge rst_n) begin
        if (!rst_n) begin
            mon_binary <= '0;
            mon_gray   <= '0;
        end else begin
            mon_binary <= mon_binary + 1'b1;
            mon_gray   <= (mon_binary + 1'b1) ^ ((mon_binary + 1'b1) >> 1);
        end
    end

    always_ff @(negedge mon or negedge rst_n) begin
        if (!rst_n) begin
            fall_binary <= '0;
            fall_gray   <= '0;
        end else begin
            fall_binary <= fall_binary + 1'b1;
            fall_gray   <= (fall_binary + 1'b1) ^ ((fall_binary + 1'b1) >> 1);
        end
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            fall_meta <= '0;
            fall_sync <= '0;
        end else begin
            gray_meta <= mon_gray;
            gray_sync <= gray_meta;
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
        end
    end

    always_comb begin
        for (int i = 0; i < GRAY_BITS; i++) sync_binary[i] = ^(gray_sync >> i);
        for (int i = 0; i < GRAY_BITS; i++) sync_fall_binary[i] = ^(fall_sync >> i);
    end

    assign sync_edges = sync_binary + sync_fall_binary;

    // SHARED MULTIPLIER AND DIVIDER
    // Each step starts on the done pulse of the one before. A_BITS is 20 because the bank
    // products take a 20-bit count or squared ratio as a.
    localparam int WIDTH         = 44;
    localparam int QUOTIENT_BITS = 38;     // step quotient at a fine gain of 1
    localparam int A_BITS        = 20;
    localparam int B_BITS        = 19;

    logic                     multiplier_start;
    logic [A_BITS-1:0]        multiplier_a;
    logic [B_BITS-1:0]        multiplier_b;
    logic                     multiplier_busy;
    logic                     multiplier_done;
    logic [A_BITS+B_BITS-1:0] product;

    logic                     divider_start;
    logic [WIDTH-1:0]         divider_numerator;
    logic [WIDTH-1:0]         divider_denominator;
    logic                     divider_done;
    logic [WIDTH-1:0]         divider_quotient;
    logic [QUOTIENT_BITS-1:0] quotient;

    notoru_multiplier #(.A_BITS(A_BITS), .B_BITS(B_BITS), .DIGIT(1)) bank_multiplier (
        .clk    (ckr),
        .rst_n  (rst_n),
        .start  (multiplier_start),
        .a      (multiplier_a),
        .b      (multiplier_b),
        .busy   (multiplier_busy),
        .done   (multiplier_done),
        .product(product)
    );

    notoru_divider #(.WIDTH(WIDTH), .QUOTIENT_BITS(QUOTIENT_BITS)) bank_divider (
        .clk        (ckr),
        .rst_n      (rst_n),
        .start      (divider_start),
        .numerator  (divider_numerator),
        .denominator(divider_denominator),
        .busy       (),
        .done       (divider_done),
        .quotient   (divider_quotient)
    );

    assign quotient = divider_quotient[QUOTIENT_BITS-1:0];

    // FREQUENCY CHECK AFTER LOCK
    // Expected count is window * FCW / 16, compared in units of 1/2048 count. The product is
    // taken at the start of the window, when the bank test is idle and the multiplier free.
    // With E = 2048 expected_whole + rest, |2048 count - E| <= 2048 holds exactly when
    // count - expected_whole is 0 or 1, or -1 with no rest.
    logic        check_start;
    logic        expect_pending;     // window * FCW still in the multiplier
    logic [15:0] first_count;
    logic [15:0] cycles;
    logic        active;
    logic [19:0] expected_whole;
    logic        expected_rest;
    logic [17:0] count_minuend;
    logic [17:0] count_subtrahend;
    logic [17:0] count_difference;   // count at the window end, then count - expected_whole
    logic [14:0] phase_magnitude;    // |phase_error|, less one when negative

    assign check_start      = start && !active && !bank_busy;
    assign count_minuend    = 18'(active ? sync_binary[15:0] : count);
    assign count_subtrahend = active ? 18'(first_count) : 18'(expected_whole[16:0]);
    assign count_difference = count_minuend - count_subtrahend;
    assign phase_magnitude  = phase_error[14:0] ^ {15{phase_error[15]}};

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            active         <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            phase_flag     <= 1'b0;
            first_count    <= '0;
            cycles         <= '0;
            count          <= '0;
            expect_pending <= 1'b0;
            expected_whole <= '0;
            expected_rest  <= 1'b0;
        end else begin
            if (expect_pending && multiplier_done) begin
                expected_whole <= product[30:11];
                expected_rest  <= product[10:0] != '0;
                expect_pending <= 1'b0;
            end

            if (check_start) begin
                active         <= 1'b1;
                done           <= 1'b0;
                fail           <= 1'b0;
                phase_flag     <= 1'b0;
                first_count    <= sync_binary[15:0];
                cycles         <= '0;
                expect_pending <= 1'b1;
            end else if (active) begin
                if ({phase_magnitude, phase_error[15]} > {3'd0, phase_bound, 1'b0}) phase_flag <= 1'b1;
                cycles <= cycles + 16'd1;
                if (cycles + 16'd1 == window) begin
                    active <= 1'b0;
                    count  <= count_difference[15:0];
                end
            // A window shorter than the product waits for it.
            end else if (cycles != 0 && !done && !expect_pending) begin
                done <= 1'b1;
                fail <= expected_whole[19:17] != '0 ||
                        !(count_difference[17:1] == '0 || count_difference == '1 && !expected_rest);
            end
        end
    end

    // BANK TEST
    // Each bit is switched on from every-bank-on less that bit, which keeps the open-loop
    // DCO below 6.4 GHz. A large coarse step moves the count far less than its linear
    // estimate d, so the expected step is taken on the period law, d c_base / (c_base + d).
    // Counts here are MON edges of both directions, so a window half as long holds the same
    // count as a rising-edge count would.
    localparam int          SETTLE_CYCLES = 8;
    localparam logic [17:0] WINDOW_MIN    = 18'd256;
    localparam logic [17:0] WINDOW_MAX    = 18'd131072;
    localparam int          SHIFT_MAX     = 10;     // coarse bit 5 against a medium LSB
    localparam int          BITS          = 13;

    typedef enum logic [3:0] {
        BANK_IDLE, BANK_SETTLE, BANK_COUNT, BANK_RATIO, BANK_LIMIT, BANK_DIVIDE, BANK_SQUARE,
        BANK_NEED, BANK_NEED_WAIT, BANK_STEP, BANK_CHECK, BANK_COMPARE, BANK_NEXT, BANK_ABORT
    } bank_state_t;

    bank_state_t          bank_state;
    logic [1:0]           phase;              // 0 pre-count, 1 reference, 2 bits
    logic [3:0]           bit_index;          // coarse 0 to 5, then medium 0 to 6
    logic [7:0]           reference_blocks;   // reference window over 2^SHIFT_MAX, 1 to 128
    logic [3:0]           window_shift;       // bit window is the reference window over 2^shift
    logic [17:0]          window_cycles;
    logic [17:0]          held;               // window length, then the step scale
    logic                 length_asked;
    logic                 length_ready;
    logic [GRAY_BITS-1:0] bank_count;         // first edge count, then the count of the window
    logic [GRAY_BITS-1:0] reference_count;
    logic [20:0]          on_work;            // reference count shifted, then m, then u
    logic                 round_bit;          // last bit shifted out of the reference count
    logic                 under;              // c_base <= c_on
    logic                 bound_over;         // the bound quotient is 2^38 or more
    logic                 bit_bad;
    logic                 aborted;            // the base ran above 6.4 GHz

    // A bit of weight 2^k medium LSBs (coarse bit k counts as 2^(k + 5)) gets the reference
    // window over 2^k, which holds half its step in 4 counts, but never under WINDOW_MIN.
    function automatic logic [3:0] shift_for(input logic [3:0] nominal, input logic [7:0] blocks);
        shift_for = '0;
        for (int k = 1; k <= SHIFT_MAX; k++)
            if (4'(k) <= nominal && ({blocks, 10'd0} >> k) >= WINDOW_MIN) shift_for = 4'(k);
    endfunction

    // Window from the weight-one need, rounded up to a multiple of 2^SHIFT_MAX
    function automatic logic [7:0] blocks_for(input logic [QUOTIENT_BITS-1:0] need);
        if (need > QUOTIENT_BITS'(WINDOW_MAX)) blocks_for = 8'(WINDOW_MAX >> SHIFT_MAX);
        else if (need == '0)                  blocks_for = 8'd1;
        else                                  blocks_for = 8'((need[17:0] + 18'((1 << SHIFT_MAX) - 1)) >> SHIFT_MAX);
    endfunction

    // WINDOW AND STEP SCALE
    // Both are the reference blocks times a power of two on the multiplier. The window takes
    // 2^(10 - shift), and the pre-count runs one block at shift 2. The step scale is w L / 256,
    // with w the weight in medium LSBs, so 5 2^(k + 5 - shift) for coarse bit k and
    // 2^(j + 2 - shift) for medium bit j. It is whole because the shift never exceeds the
    // nominal one of the bit.
    logic        coarse_bit;
    logic [3:0]  scale_shift;
    logic [10:0] scale_power;
    logic [10:0] scale_factor;

    assign coarse_bit   = bit_index < 4'd6;
    assign scale_shift  = (bank_state != BANK_DIVIDE) ? 4'd10 - window_shift :
                          coarse_bit ? bit_index + 4'd5 - window_shift : bit_index - 4'd4 - window_shift;
    assign scale_power  = 11'd1 << scale_shift;
    assign scale_factor = (bank_state == BANK_DIVIDE && coarse_bit) ? scale_power | scale_power << 2 : scale_power;

    // COUNTS
    // One subtractor forms the window count, m = c_base - c_on and u = c_base - 2 m. c_on is the
    // reference count over 2^shift, rounded, and is shifted down a bit a cycle early in the window.
    logic [20:0] difference_a;
    logic [20:0] difference_b;
    logic        difference_carry;
    logic [20:0] difference;
    logic        shifting;

    assign shifting = bank_state == BANK_COUNT && window_cycles[17:4] == '0 && window_cycles[3:0] < window_shift;

    always_comb begin
        difference_a     = 21'(bank_count);
        difference_b     = on_work;
        difference_carry = !round_bit;
        case (bank_state)
            BANK_COUNT: begin
                difference_a     = 21'(sync_edges);
                difference_b     = 21'(bank_count);
                difference_carry = phase != 2'd0;    // the pre-count takes one edge off
            end
            BANK_LIMIT: begin
                difference_b     = 21'(product[19:0]);
                difference_carry = 1'b0;
            end
            BANK_STEP: begin
                difference_b     = {on_work[19:0], 1'b0};
                difference_carry = 1'b1;
            end
            default: ;
        endcase
    end

    assign difference = 21'(({difference_a, 1'b1} + {~difference_b, difference_carry}) >> 1);

    // COMPARISON
    // Flag a step under half the expected one: 2 (c_base - c_on) (c_base + d) < d c_base.
    // With m = c_base - c_on, s = 16 d and u = 2 c_on - c_base this is 32 m c_base < s u, which
    // holds exactly when the bound floor(32 m c_base / s) is below u. The bound is read only
    // for u above zero, so m is then below 2^19 and fits the multiplier as b.
    logic       bit_skip;
    logic [5:0] coarse_above;
    logic [3:0] next_index;
    logic [2:0] next_medium;
    logic [3:0] next_shift;

    // A flagged or aborted coarse bit ends the coarse steps: with a bit missing, the bases of
    // the bits above it can run the DCO above 6.4 GHz. Those bits are marked untested.
    assign bit_skip     = aborted || bit_bad;
    assign coarse_above = 6'h3e << bit_index;
    assign next_index   = (coarse_bit && bit_skip) ? 4'd6 : bit_index + 4'd1;
    assign next_medium  = 3'(next_index - 4'd6);
    assign next_shift   = shift_for((phase != 2'd2) ? 4'd5 : (next_index < 4'd6) ? next_index + 4'd5 : 4'(next_medium),
                                    reference_blocks);

    // OPERANDS
    // The ratio q = (c - first) 2^26 / (fcw L) is taken over 4 above and below, since L is a
    // multiple of 4, and ratio^2 = q^2 / 2^16 in UQ4.16. The pre-count then takes the need
    // fine_gain 2^15 / ratio^2, and each bit s = ratio^2 (w L / 256) / fine_gain and the bound.
    logic                   on_results;       // operands from the last product or quotient
    logic                   on_blocks;        // reference blocks times a power of two
    logic [A_BITS-1:0]      result_a;
    logic [A_BITS-1:0]      input_a;
    logic [B_BITS-1:0]      result_b;
    logic [B_BITS-1:0]      input_b;

    assign on_results = bank_state == BANK_SQUARE || bank_state == BANK_NEED || bank_state == BANK_STEP;
    assign on_blocks  = bank_state == BANK_SETTLE || bank_state == BANK_COUNT || bank_state == BANK_DIVIDE;
    assign result_a   = (bank_state == BANK_STEP) ? bank_count :
                        (bank_state == BANK_NEED) ? product[35:16] : A_BITS'(quotient[17:0]);
    assign input_a    = on_blocks ? A_BITS'(reference_blocks) :
                        (bank_state == BANK_RATIO && phase == 2'd1) ? A_BITS'(3) : A_BITS'(fcw);
    assign result_b   = (bank_state == BANK_STEP) ? on_work[18:0] :
                        (bank_state == BANK_NEED) ? B_BITS'(held) : B_BITS'(quotient[17:0]);
    assign input_b    = on_blocks ? B_BITS'(scale_factor) :
                        (bank_state == BANK_IDLE) ? B_BITS'(window) : B_BITS'(held);
    assign multiplier_a = on_results ? result_a : input_a;
    assign multiplier_b = on_results ? result_b : input_b;

    logic divide_ratio;
    logic divide_need;

    assign divide_ratio        = bank_state == BANK_DIVIDE;
    assign divide_need         = bank_state == BANK_NEED;
    assign divider_numerator   = divide_ratio ? {bank_count, 24'd0} :
                                 divide_need ? WIDTH'(fine_gain) << 15 : {product[38:0], 5'd0};
    assign divider_denominator = divide_ratio ? WIDTH'(product[38:2]) :
                                 divide_need ? ((product[35:16] == '0) ? WIDTH'(1) : WIDTH'(product[35:16])) :
                                 (bank_state == BANK_STEP) ? WIDTH'({(fine_gain == '0) ? 16'd1 : fine_gain, 5'd0}) :
                                 WIDTH'(quotient);

    assign multiplier_start = check_start ||
                              ((bank_state == BANK_SETTLE || bank_state == BANK_COUNT) && !length_asked && !multiplier_busy) ||
                              bank_state == BANK_RATIO ||
                              (bank_state == BANK_DIVIDE && multiplier_done) ||
                              (bank_state == BANK_SQUARE && divider_done) ||
                              (bank_state == BANK_NEED && multiplier_done && phase == 2'd2) ||
                              (bank_state == BANK_STEP && multiplier_done);
    assign divider_start    = (bank_state == BANK_DIVIDE && multiplier_done) ||
                              (bank_state == BANK_NEED && multiplier_done && phase == 2'd0) ||
                              (bank_state == BANK_STEP && multiplier_done) ||
                              (bank_state == BANK_CHECK && divider_done);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            bank_state       <= BANK_IDLE;
            bank_busy        <= 1'b0;
            bank_done        <= 1'b0;
            bank_fail        <= 1'b0;
            bank_failures    <= '0;
            bank_untested    <= '0;
            aborted          <= 1'b0;
            bank_coarse      <= '1;
            bank_medium      <= '1;
            bank_fine        <= '1;
            phase            <= '0;
            bit_index        <= '0;
            reference_blocks <= '0;
            window_shift     <= '0;
            window_cycles    <= '0;
            held             <= '0;
            length_asked     <= 1'b0;
            length_ready     <= 1'b0;
            bank_count       <= '0;
            reference_count  <= '0;
            on_work          <= '0;
            round_bit        <= 1'b0;
            under            <= 1'b0;
            bound_over       <= 1'b0;
            bit_bad          <= 1'b0;
        end else begin
            // Window length, then the step scale
            if ((bank_state == BANK_SETTLE || bank_state == BANK_COUNT) && !length_asked && !multiplier_busy)
                length_asked <= 1'b1;
            if (multiplier_done && (length_asked && !length_ready || bank_state == BANK_SQUARE)) begin
                held         <= product[17:0];
                length_ready <= 1'b1;
            end

            if (shifting) begin
                on_work   <= on_work >> 1;
                round_bit <= on_work[0];
            end

            case (bank_state)
                BANK_IDLE: begin
                    if (bank_start) begin
                        bank_busy        <= 1'b1;
                        bank_done        <= 1'b0;
                        bank_fail        <= 1'b0;
                        bank_failures    <= '0;
                        bank_untested    <= '0;
                        aborted          <= 1'b0;
                        bank_coarse      <= '1;
                        bank_medium      <= '1;
                        bank_fine        <= '1;
                        phase            <= 2'd0;
                        reference_blocks <= 8'd1;
                        window_shift     <= 4'd2;
                        window_cycles    <= '0;
                        length_asked     <= 1'b0;
                        length_ready     <= 1'b0;
                        bank_state       <= BANK_SETTLE;
                    end
                end

                // COUNT
                // A base that runs CKV above 6.4 GHz is dropped at once for every bank on.
                BANK_SETTLE: begin
                    window_cycles <= window_cycles + 18'd1;
                    if (phase == 2'd2 && ckv_fast) begin
                        bank_coarse   <= '1;
                        bank_medium   <= '1;
                        aborted       <= 1'b1;
                        window_cycles <= '0;
                        bank_state    <= BANK_ABORT;
                    end else if (window_cycles == 18'(SETTLE_CYCLES - 1)) begin
                        window_cycles <= '0;
                        bank_count    <= sync_edges;
                        bank_state    <= BANK_COUNT;
                    end
                end
                BANK_COUNT: begin
                    window_cycles <= window_cycles + 18'd1;
                    if (phase == 2'd2 && ckv_fast) begin
                        bank_coarse   <= '1;
                        bank_medium   <= '1;
                        aborted       <= 1'b1;
                        window_cycles <= '0;
                        bank_state    <= BANK_ABORT;
                    end else if (length_ready && window_cycles + 18'd1 == held) begin
                        bank_count <= difference[19:0];
                        bank_state <= BANK_RATIO;
                    end
                end

                // f_base / f_cal = 1024 edges / (window FCW), FCW in 1/128
                BANK_RATIO: begin
                    on_work <= difference;
                    under   <= difference[20] || difference == '0;
                    if (phase == 2'd1) bank_state <= BANK_LIMIT;
                    else               bank_state <= BANK_DIVIDE;
                end

                // With every bank on above 6 GHz a medium base would reach 6.4 GHz, so no base
                // is switched and every bit is untested.
                BANK_LIMIT: begin
                    if (multiplier_done && !difference[20]) begin
                        bank_untested <= '1;
                        bank_busy     <= 1'b0;
                        bank_done     <= 1'b1;
                        bank_state    <= BANK_IDLE;
                    end else if (multiplier_done) begin
                        reference_count <= bank_count;
                        bit_index       <= '0;
                        bank_state      <= BANK_NEXT;
                    end
                end
                BANK_DIVIDE: if (multiplier_done) bank_state <= BANK_SQUARE;
                BANK_SQUARE: if (divider_done) bank_state <= BANK_NEED;

                // Pre-count: the window that gives half a medium LSB 4 counts at every-bank-on.
                // One count is taken off, so the windows err long.
                BANK_NEED: begin
                    if (multiplier_done) begin
                        if (phase == 2'd0) bank_state <= BANK_NEED_WAIT;
                        else               bank_state <= BANK_STEP;
                    end
                end
                BANK_NEED_WAIT: begin
                    if (divider_done) begin
                        reference_blocks <= blocks_for(quotient);
                        window_shift     <= '0;
                        phase            <= 2'd1;
                        window_cycles    <= '0;
                        length_asked     <= 1'b0;
                        length_ready     <= 1'b0;
                        bank_state       <= BANK_SETTLE;
                    end
                end

                // Linear step d = window weight (f_base / f_cal)^2 16 / fine_gain edges, UQ.4
                BANK_STEP: begin
                    if (multiplier_done) begin
                        on_work    <= difference;
                        bank_state <= BANK_CHECK;
                    end
                end
                BANK_CHECK: begin
                    if (divider_done) begin
                        bound_over <= quotient <= QUOTIENT_BITS'(product[38:33]);
                        bank_state <= BANK_COMPARE;
                    end
                end
                BANK_COMPARE: begin
                    if (divider_done) begin
                        bit_bad    <= under || !bound_over && !on_work[20] && quotient < QUOTIENT_BITS'(on_work[19:0]);
                        bank_state <= BANK_NEXT;
                    end
                end

                // The words settle at every bank on before the next base.
                BANK_ABORT: begin
                    window_cycles <= window_cycles + 18'd1;
                    if (window_cycles == 18'(SETTLE_CYCLES - 1)) bank_state <= BANK_NEXT;
                end

                // Flag the bit just measured, then set up the next base
                BANK_NEXT: begin
                    aborted <= 1'b0;
                    if (phase == 2'd2) begin
                        if (!aborted && bit_bad) begin
                            bank_failures[bit_index] <= 1'b1;
                            bank_fail                <= 1'b1;
                        end
                        if (coarse_bit && bit_skip)
                            bank_untested[5:0] <= bank_untested[5:0] | coarse_above | (6'(aborted) << bit_index);
                        else if (aborted)
                            bank_untested[bit_index] <= 1'b1;
                        bit_index <= next_index;
                    end
                    phase <= 2'd2;
                    if (phase == 2'd2 && bit_index == 4'(BITS - 1)) begin
                        bank_coarse <= '1;
                        bank_medium <= '1;
                        bank_fine   <= '1;
                        bank_busy   <= 1'b0;
                        bank_done   <= 1'b1;
                        bank_state  <= BANK_IDLE;
                    end else begin
                        bank_coarse   <= '1;
                        bank_medium   <= '1;
                        window_cycles <= '0;
                        window_shift  <= next_shift;
                        length_asked  <= 1'b0;
                        length_ready  <= 1'b0;
                        on_work       <= 21'(reference_count);
                        round_bit     <= 1'b0;
                        bank_state    <= BANK_SETTLE;
                        if (phase != 2'd2)          bank_coarse[0]               <= 1'b0;
                        else if (next_index < 4'd6) bank_coarse[next_index[2:0]] <= 1'b0;
                        else                        bank_medium[next_medium]     <= 1'b0;
                    end
                end

                default: bank_state <= BANK_IDLE;
            endcase
        end
    end

endmodule
