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

    // FREQUENCY CHECK AFTER LOCK
    // Expected count is window * FCW / 16, compared in units of 1/2048 count.
    logic [15:0] first_count;
    logic [15:0] cycles;
    logic        active;
    logic [31:0] measured;
    logic [31:0] expected;
    logic [31:0] difference;
    logic [15:0] phase_magnitude;

    assign measured        = 32'({count, 11'd0});
    assign expected        = window * fcw;
    assign difference      = (measured > expected) ? measured - expected : expected - measured;
    assign phase_magnitude = phase_error[15] ? 16'(-phase_error) : 16'(phase_error);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            active      <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            phase_flag  <= 1'b0;
            first_count <= '0;
            cycles      <= '0;
            count       <= '0;
        end else if (start && !active && !bank_busy) begin
            active      <= 1'b1;
            done        <= 1'b0;
            fail        <= 1'b0;
            phase_flag  <= 1'b0;
            first_count <= sync_binary[15:0];
            cycles      <= '0;
        end else if (active) begin
            if (phase_magnitude > {4'd0, phase_bound}) phase_flag <= 1'b1;
            cycles <= cycles + 16'd1;
            if (cycles + 16'd1 == window) begin
                active <= 1'b0;
                count  <= sync_binary[15:0] - first_count;
            end
        end else if (cycles != 0 && !done) begin
            done <= 1'b1;
            fail <= difference > 32'd2048;
        end
    end

    // BANK TEST
    // Each bit is switched on from every-bank-on less that bit, which keeps the open-loop
    // DCO below 6.4 GHz. A large coarse step moves the count far less than its linear
    // estimate d, so the expected step is taken on the period law, d c_base / (c_base + d).
    // Counts here are MON edges of both directions, so a window half as long holds the same
    // count as a rising-edge count would.
    localparam int          SETTLE_CYCLES = 8;
    localparam logic [17:0] WINDOW_FIRST  = 18'd256;
    localparam logic [17:0] WINDOW_MIN    = 18'd256;
    localparam logic [17:0] WINDOW_MAX    = 18'd131072;
    localparam int          SHIFT_MAX     = 10;     // coarse bit 5 against a medium LSB
    localparam int          BITS          = 13;
    localparam int          WIDTH         = 48;

    typedef enum logic [3:0] {
        BANK_IDLE, BANK_SETTLE, BANK_COUNT, BANK_RATIO, BANK_SQUARE, BANK_NEED,
        BANK_NEED_WAIT, BANK_STEP, BANK_CHECK, BANK_NEXT, BANK_ABORT
    } bank_state_t;

    bank_state_t          bank_state;
    logic [1:0]           phase;              // 0 pre-count, 1 reference, 2 bits
    logic [3:0]           bit_index;          // coarse 0 to 5, then medium 0 to 6
    logic [17:0]          window_length;
    logic [17:0]          reference_length;   // a multiple of 2^SHIFT_MAX
    logic [3:0]           window_shift;       // bit window is the reference window over 2^shift
    logic [17:0]          window_cycles;
    logic [GRAY_BITS-1:0] bank_first;
    logic [GRAY_BITS-1:0] bank_count;
    logic [GRAY_BITS-1:0] reference_count;
    logic [GRAY_BITS-1:0] base_count;
    logic [GRAY_BITS-1:0] on_count;
    logic [19:0]          ratio_square;       // UQ4.16
    logic [WIDTH-1:0]     step_linear;        // nominal linear step, counts, UQ.4
    logic [10:0]          weight;             // designed weight in medium LSBs
    logic                 aborted;            // the base ran above 6.4 GHz

    logic                 divider_start;
    logic [WIDTH-1:0]     divider_numerator;
    logic [WIDTH-1:0]     divider_denominator;
    logic                 divider_done;
    logic [WIDTH-1:0]     divider_quotient;

    notoru_divider #(.WIDTH(WIDTH)) bank_divider (
        .clk        (ckr),
        .rst_n      (rst_n),
        .start      (divider_start),
        .numerator  (divider_numerator),
        .denominator(divider_denominator),
        .busy       (),
        .done       (divider_done),
        .quotient   (divider_quotient)
    );

    // WEIGHTS AND WINDOWS
    // The coarse LSB is a 16 fF plain cell and the medium LSB a 0.4 fF divider step.
    always_comb begin
        if (bit_index < 4'd6) weight = 11'(40) << bit_index;
        else                  weight = 11'(1) << (bit_index - 4'd6);
    end

    // A bit of weight 2^k medium LSBs (coarse bit k counts as 2^(k + 5)) gets the reference
    // window over 2^k, which holds half its step in 4 counts, but never under WINDOW_MIN.
    function automatic logic [3:0] shift_for(input logic [3:0] nominal, input logic [17:0] length);
        shift_for = '0;
        for (int k = 1; k <= SHIFT_MAX; k++)
            if (4'(k) <= nominal && (length >> k) >= WINDOW_MIN) shift_for = 4'(k);
    endfunction

    // Window from the weight-one need, rounded up to a multiple of 2^SHIFT_MAX
    function automatic logic [17:0] reference_for(input logic [47:0] need);
        logic [47:0] rounded;
        rounded = ((need + 48'((1 << SHIFT_MAX) - 1)) >> SHIFT_MAX) << SHIFT_MAX;
        if (rounded > 48'(WINDOW_MAX))      reference_for = WINDOW_MAX;
        else if (rounded == '0)             reference_for = 18'(1 << SHIFT_MAX);
        else                                reference_for = rounded[17:0];
    endfunction

    // COMPARISON
    // Flag a step under half the expected one: 2 (c_base - c_on) (c_base + d) < d c_base.
    logic [GRAY_BITS-1:0] measured_step;
    logic [63:0]          check_left;
    logic [63:0]          check_right;
    logic                 bit_bad;
    logic                 bit_skip;
    logic [5:0]           coarse_above;
    logic [3:0]           next_index;
    logic [2:0]           next_medium;
    logic [3:0]           next_shift;

    assign measured_step = base_count - on_count;
    assign check_left    = 64'(measured_step) * (64'(base_count) * 64'd16 + 64'(step_linear)) * 64'd2;
    assign check_right   = 64'(step_linear) * 64'(base_count);
    assign bit_bad       = base_count <= on_count || check_left < check_right;
    // A flagged or aborted coarse bit ends the coarse steps: with a bit missing, the bases of
    // the bits above it can run the DCO above 6.4 GHz. Those bits are marked untested.
    assign bit_skip      = aborted || bit_bad;
    assign coarse_above  = 6'h3e << bit_index;
    assign next_index    = (bit_index < 4'd6 && bit_skip) ? 4'd6 : bit_index + 4'd1;
    assign next_medium   = 3'(next_index - 4'd6);
    assign next_shift    = shift_for((phase != 2'd2) ? 4'd5 : (next_index < 4'd6) ? next_index + 4'd5 : 4'(next_medium),
                                     reference_length);

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            bank_state          <= BANK_IDLE;
            bank_busy           <= 1'b0;
            bank_done           <= 1'b0;
            bank_fail           <= 1'b0;
            bank_failures       <= '0;
            bank_untested       <= '0;
            aborted             <= 1'b0;
            bank_coarse         <= '1;
            bank_medium         <= '1;
            bank_fine           <= '1;
            phase               <= '0;
            bit_index           <= '0;
            window_length       <= '0;
            reference_length    <= '0;
            window_shift        <= '0;
            window_cycles       <= '0;
            bank_first          <= '0;
            bank_count          <= '0;
            reference_count     <= '0;
            base_count          <= '0;
            on_count            <= '0;
            ratio_square        <= '0;
            step_linear         <= '0;
            divider_start       <= 1'b0;
            divider_numerator   <= '0;
            divider_denominator <= '0;
        end else begin
            divider_start <= 1'b0;
            case (bank_state)
                BANK_IDLE: begin
                    if (bank_start) begin
                        bank_busy     <= 1'b1;
                        bank_done     <= 1'b0;
                        bank_fail     <= 1'b0;
                        bank_failures <= '0;
                        bank_untested <= '0;
                        aborted       <= 1'b0;
                        bank_coarse   <= '1;
                        bank_medium   <= '1;
                        bank_fine     <= '1;
                        phase         <= 2'd0;
                        window_length <= WINDOW_FIRST;
                        window_shift  <= '0;
                        window_cycles <= '0;
                        bank_state    <= BANK_SETTLE;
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
                        bank_first    <= sync_edges;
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
                    end else if (window_cycles + 18'd1 == window_length) begin
                        bank_count <= sync_edges - bank_first;
                        bank_state <= BANK_RATIO;
                    end
                end

                // f_base / f_cal = 1024 edges / (window FCW), FCW in 1/128
                // With every bank on above 6 GHz a medium base would reach 6.4 GHz, so no base
                // is switched and every bit is untested.
                BANK_RATIO: begin
                    if (phase == 2'd1 && WIDTH'(bank_count) > WIDTH'(window_length) * WIDTH'(3)) begin
                        bank_untested <= '1;
                        bank_busy     <= 1'b0;
                        bank_done     <= 1'b1;
                        bank_state    <= BANK_IDLE;
                    end else if (phase == 2'd1) begin
                        reference_count <= bank_count;
                        bit_index       <= '0;
                        bank_state      <= BANK_NEXT;
                    end else begin
                        divider_start       <= 1'b1;
                        divider_numerator   <= (WIDTH'(bank_count) - WIDTH'(phase == 2'd0)) << 26;
                        divider_denominator <= WIDTH'(fcw) * WIDTH'(window_length);
                        base_count          <= bank_count;
                        on_count            <= GRAY_BITS'((WIDTH'(reference_count) +
                                                           ((WIDTH'(1) << window_shift) >> 1)) >> window_shift);
                        bank_state          <= BANK_SQUARE;
                    end
                end
                BANK_SQUARE: begin
                    if (divider_done) begin
                        ratio_square <= 20'((40'(divider_quotient[17:0]) * 40'(divider_quotient[17:0])) >> 16);
                        if (phase == 2'd0) bank_state <= BANK_NEED;
                        else               bank_state <= BANK_STEP;
                    end
                end

                // Pre-count: the window that gives half a medium LSB 4 counts at every-bank-on.
                // One count is taken off, so the windows err long.
                BANK_NEED: begin
                    divider_start       <= 1'b1;
                    divider_numerator   <= WIDTH'(fine_gain) << 15;
                    divider_denominator <= (ratio_square == '0) ? WIDTH'(1) : WIDTH'(ratio_square);
                    bank_state          <= BANK_NEED_WAIT;
                end
                BANK_NEED_WAIT: begin
                    if (divider_done) begin
                        reference_length <= reference_for(divider_quotient);
                        window_length    <= reference_for(divider_quotient);
                        window_shift     <= '0;
                        phase            <= 2'd1;
                        window_cycles    <= '0;
                        bank_state       <= BANK_SETTLE;
                    end
                end

                // Linear step d = window weight (f_base / f_cal)^2 16 / fine_gain edges, UQ.4
                BANK_STEP: begin
                    divider_start       <= 1'b1;
                    divider_numerator   <= WIDTH'(weight) * WIDTH'(ratio_square) * WIDTH'(window_length);
                    divider_denominator <= ((fine_gain == '0) ? WIDTH'(1) : WIDTH'(fine_gain)) << 8;
                    bank_state          <= BANK_CHECK;
                end
                BANK_CHECK: begin
                    if (divider_done) begin
                        step_linear <= divider_quotient;
                        bank_state  <= BANK_NEXT;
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
                        if (bit_index < 4'd6 && bit_skip)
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
                        window_length <= reference_length >> next_shift;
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
