// Frequency monitor: counts MON after lock, and times each medium and coarse bit with the loop open.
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

    // GRAY COUNTER ON MON
    // A CKR cycle holds at most two MON rises, so two Gray bits give the rises of every
    // cycle exactly, and the window counts are summed on CKR.
    logic [1:0] mon_gray;

    always_ff @(posedge mon or negedge rst_n) begin
        if (!rst_n) mon_gray <= '0;
        else        mon_gray <= {mon_gray[0], ~mon_gray[1]};
    end

    // SYNCHRONISER
    // Written on every CKR edge, reset or not, and read only inside a window, which opens
    // many cycles after reset, so the two stages carry no reset.
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] edges;               // MON rises modulo 4

    always_ff @(posedge ckr) begin
        gray_meta <= mon_gray;
        gray_sync <= gray_meta;
    end

    logic [1:0] edges_previous;      // written on every cycle
    logic [1:0] rises;

    assign edges = {gray_sync[1], gray_sync[1] ^ gray_sync[0]};
    assign rises = edges - edges_previous;

    always_ff @(posedge ckr) edges_previous <= edges;

    // SHARED WINDOW REGISTERS
    // The frequency check and the bank test never run together: a bank test that starts
    // drops a check in progress, and a check is not started while the test runs. Each
    // register below is written before it is read, so none carries a reset. counted is
    // cleared at the opening of every window. cycles is loaded at the opening of every
    // window and settling wait. In held, the check's residue is cleared at check_start,
    // the test's reference is written by its first window and its nominal by its second.
    logic [15:0] counted;            // rises before this cycle, cleared at every window opening
    logic [17:0] cycles;
    logic [33:0] held;
    logic [17:0] held_sum;
    logic [17:0] cycles_next;
    logic [15:0] elapsed;
    logic [17:0] cycle_weight;
    logic        cycles_out;         // a window or wait loaded with its length less one, inverted, ends

    assign cycles_next = cycles + cycle_weight;
    assign cycles_out  = &cycles_next[15:0];
    assign elapsed     = counted + 16'(rises);

    // FREQUENCY CHECK AFTER LOCK
    // The count must lie within one of W FCW / 16. The residue, in units of 1/2048 count,
    // gains FCW a cycle and loses 2048 a MON rise, so it ends at W FCW - 2048 count, and
    // the check passes when that lies within +-2048. A residue that leaves +-2^16 fails at once.
    logic        check_start;
    logic        active;
    logic        ending;             // the window closed on the last cycle
    logic        far;                // cleared at check_start
    logic [17:0] residue;
    logic [17:0] residue_next;
    logic [14:0] phase_magnitude;    // |phase_error|, less one when negative

    assign check_start     = start && !active && !bank_busy && !bank_start;
    assign residue         = held[17:0];
    assign residue_next    = held_sum;
    assign phase_magnitude = phase_error[14:0] ^ {15{phase_error[15]}};

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            ending     <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            phase_flag <= 1'b0;
            count      <= '0;
        end else begin
            ending <= 1'b0;
            if (bank_start) begin
                active <= 1'b0;
            end else if (check_start) begin
                active     <= 1'b1;
                done       <= 1'b0;
                fail       <= 1'b0;
                phase_flag <= 1'b0;
            end else if (active) begin
                if ({phase_magnitude, phase_error[15]} > {3'd0, phase_bound, 1'b0}) phase_flag <= 1'b1;
                if (cycles_out) begin
                    active <= 1'b0;
                    ending <= 1'b1;
                    count  <= elapsed;
                end
            end else if (ending) begin
                done <= 1'b1;
                fail <= far || (residue[17] ? residue[16:11] != '1 : residue[16:11] != '0 && residue != 18'd2048);
            end
        end
    end

    // BANK TEST
    // Every window counts 2^(15 - scale) MON rises and times them in CKR cycles, so a step
    // reads as a period change, linear in the capacitance switched. The reference window
    // at every bank on counts from zero, and its time is kept inverted (-1 less the time).
    // Every base window starts from that and adds 2^scale a cycle, so it ends on the step
    // inverted, the step being the reference time less the base time in units of the
    // longest window. Each base is every bank on less one bit, which keeps the DCO below
    // 6.4 GHz.
    localparam int           SETTLE_CYCLES = 8;
    localparam logic [16:0]  FAST_CYCLES   = 17'd21846;  // 2^15 rises above 6 GHz
    localparam logic [16:0]  TOP_CYCLES    = 17'd43691;  // 2^15 rises above 3 GHz

    typedef enum logic [2:0] {
        BANK_IDLE, BANK_SETTLE, BANK_COUNT, BANK_JUDGE, BANK_ABORT, BANK_NEXT
    } bank_state_t;

    // Items in order: the reference, the whole medium bank off, medium bits 0 to 6 and
    // coarse bits 0 to 5.
    localparam logic [3:0] ITEM_REFERENCE = 4'd0;
    localparam logic [3:0] ITEM_SPAN      = 4'd1;
    localparam logic [3:0] ITEM_MEDIUM    = 4'd2;
    localparam logic [3:0] ITEM_COARSE    = 4'd9;
    localparam logic [3:0] ITEM_LAST      = 4'd14;

    bank_state_t bank_state;
    logic [3:0]  item;
    logic        aborted;
    logic        bad;                // written in BANK_JUDGE, read in BANK_NEXT
    logic [16:0] reference;
    logic [16:0] nominal;

    logic        medium_item;
    logic        coarse_item;
    logic [2:0]  bit_index;
    logic [3:0]  scale;
    logic [15:0] window_mask;
    logic        window_end;
    logic        base_fast;

    assign reference    = ~held[33:17];
    assign nominal      = held[16:0];
    assign medium_item  = item >= ITEM_MEDIUM && item < ITEM_COARSE;
    assign coarse_item  = item >= ITEM_COARSE;
    assign bit_index    = coarse_item ? 3'(item - ITEM_COARSE) : 3'(item - ITEM_MEDIUM);
    assign scale        = (item == ITEM_SPAN) ? 4'd4 : coarse_item ? 4'(bit_index) + 4'd3 : medium_item ? 4'(bit_index) : 4'd0;
    assign cycle_weight = (bank_state == BANK_COUNT) ? 18'd1 << scale : 18'd1;
    assign window_mask  = ~(16'hffff >> (scale + 4'd1));
    assign window_end   = (elapsed & window_mask) != '0;
    assign base_fast    = (bank_state == BANK_SETTLE || bank_state == BANK_COUNT) && item != ITEM_REFERENCE && ckv_fast;

    // STEP AND JUDGEMENT
    // Medium bit k is judged against the sum of the steps of bits 0 to k-1 plus one LSB,
    // with its nominal standing in for a flagged bit. The first nominal is the whole
    // bank's step over 128, 127/128 of an LSB. Coarse bit k weighs 40 2^k medium LSBs by
    // design, so bit 0 takes 5/16 of the medium sum after bit 6, doubled at every bit.
    logic [17:0] step;
    logic        step_low;
    logic        step_high;
    logic [16:0] addend;
    logic [17:0] nominal_sum;
    logic [17:0] held_addend;

    assign step        = ~cycles;
    assign step_low    = step[17] || {step[16:0], 1'b0} < {1'b0, nominal};
    assign step_high   = !step[17] && {1'b0, step[16:0]} > {nominal, 1'b0};
    assign addend      = (bank_state == BANK_SETTLE) ? nominal << 2 : bad ? nominal : step[16:0];
    assign nominal_sum = held_sum;

    // One adder on held serves the residue during a check and the nominal in the test.
    // The residue takes FCW less the rises at bit 11 as one addend.
    assign held_addend = active ? {7'(fcw[14:11]) - 7'(rises), fcw[10:0]} : {1'b0, addend};
    assign held_sum    = {active && held[17], held[16:0]} + held_addend;

    always_ff @(posedge ckr) begin
        if (check_start) begin
            held[17:0] <= '0;
        end else if (active) begin
            held[17:0] <= residue_next;
        end else if (bank_state == BANK_JUDGE) begin
            if (item == ITEM_REFERENCE) held[33:17] <= ~cycles[16:0];
        end else if (bank_state == BANK_SETTLE) begin
            if (item == ITEM_COARSE && cycles[3:0] == ~4'(SETTLE_CYCLES)) held[16:0] <= 17'(nominal_sum >> 4);
        end else if (bank_state == BANK_NEXT) begin
            if (item == ITEM_SPAN)   held[16:0] <= step[17] ? '0 : 17'(step[16:7]);
            if (medium_item)         held[16:0] <= nominal_sum[16:0];
            else if (coarse_item)    held[16:0] <= nominal << 1;
        end
    end

    always_ff @(posedge ckr) begin
        if (bank_state == BANK_JUDGE) bad <= step_low || step_high;
    end

    always_ff @(posedge ckr) begin
        if (check_start)                                 far <= 1'b0;
        else if (active && residue_next[17] != residue_next[16]) far <= 1'b1;
    end

    // TOP COARSE BASE
    // The base of coarse bit 5 runs near 6.4 GHz at the fast corner with a healthy bank,
    // and a medium bit that switches too little takes it above, by less than ckv_fast can
    // see. The base lies about 1.7 times above every bank on at every corner, so with a
    // flagged medium bit it is not run when every bank on lies above 3 GHz.
    logic top_skip;

    assign top_skip = item == ITEM_COARSE + 4'd4 && reference < TOP_CYCLES && bank_failures[12:6] != '0;

    // UNTESTED BITS AFTER A BASE
    logic [12:0] untested_next;

    always_comb begin
        untested_next = '0;
        if (aborted && item == ITEM_SPAN) begin
            untested_next = '1;
        end else if (aborted && medium_item) begin
            untested_next[4'(bit_index) + 4'd6] = 1'b1;
        end else if (coarse_item && (aborted || bad)) begin
            for (int j = 0; j < 6; j++)
                untested_next[j] = 3'(j) > bit_index || aborted && 3'(j) == bit_index;
        end else if (top_skip) begin
            untested_next[5] = 1'b1;
        end
    end

    // WORDS
    // A bit at 1 switches its capacitor in, so a base switches one bit off. The words
    // follow the item, and read every bank on outside the test and after an abort.
    logic [3:0] next_item;

    assign next_item = item + 4'd1;

    always_comb begin
        bank_coarse = '1;
        bank_medium = '1;
        if (bank_busy && !aborted) begin
            if (item == ITEM_SPAN) bank_medium = '0;
            else if (coarse_item)  bank_coarse[bit_index] = 1'b0;
            else if (medium_item)  bank_medium[bit_index] = 1'b0;
        end
    end

    assign bank_fine = '1;

    // CONTROL
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            bank_state    <= BANK_IDLE;
            bank_busy     <= 1'b0;
            bank_done     <= 1'b0;
            bank_fail     <= 1'b0;
            bank_failures <= '0;
            bank_untested <= '0;
            item          <= ITEM_REFERENCE;
            aborted       <= 1'b0;
        end else begin
            case (bank_state)
                BANK_IDLE: begin
                    if (bank_start) begin
                        bank_busy     <= 1'b1;
                        bank_done     <= 1'b0;
                        bank_fail     <= 1'b0;
                        bank_failures <= '0;
                        bank_untested <= '0;
                        item          <= ITEM_REFERENCE;
                        aborted       <= 1'b0;
                        bank_state    <= BANK_SETTLE;
                    end
                end

                // A base that runs CKV above 6.4 GHz is dropped at once for every bank on.
                BANK_SETTLE, BANK_COUNT: begin
                    if (base_fast) begin
                        aborted    <= 1'b1;
                        bank_state <= BANK_ABORT;
                    end else if (bank_state == BANK_SETTLE) begin
                        if (cycles_out) bank_state <= BANK_COUNT;
                    end else if (item == ITEM_REFERENCE && &cycles[16:0]) begin
                        bank_untested <= '1;
                        bank_state    <= BANK_NEXT;
                    end else if (window_end) begin
                        bank_state <= BANK_JUDGE;
                    end
                end

                // With every bank on above 6 GHz a base would reach 6.4 GHz, so no base is
                // switched and every bit is untested.
                BANK_JUDGE: begin
                    if (item == ITEM_REFERENCE && cycles[16:0] < FAST_CYCLES) bank_untested <= '1;
                    if ((medium_item || coarse_item) && (step_low || step_high)) begin
                        bank_failures[coarse_item ? 4'(bit_index) : 4'(bit_index) + 4'd6] <= 1'b1;
                        bank_fail <= 1'b1;
                    end
                    bank_state <= BANK_NEXT;
                end

                // The words settle at every bank on before the next base.
                BANK_ABORT: begin
                    if (cycles_out) bank_state <= BANK_NEXT;
                end

                // Next base. A flagged or aborted coarse bit ends the test, since with a bit
                // missing the bases of the bits above it can run the DCO above 6.4 GHz, and
                // those bits read untested. An aborted span leaves nothing to judge against.
                default: begin
                    aborted       <= 1'b0;
                    bank_untested <= bank_untested | untested_next;

                    if (item == ITEM_LAST || bank_untested == '1 || aborted && item == ITEM_SPAN ||
                        coarse_item && (aborted || bad) || top_skip) begin
                        bank_busy  <= 1'b0;
                        bank_done  <= 1'b1;
                        bank_state <= BANK_IDLE;
                    end else begin
                        item       <= next_item;
                        bank_state <= BANK_SETTLE;
                    end
                end
            endcase
        end
    end

    // CYCLE COUNTER
    // One counter times the check's window and every settling wait and window of the test,
    // and holds the step while it is judged. The base windows of the test open at the
    // inverted reference time, a settling wait and the check's window at their lengths
    // inverted, so that each ends on all ones.
    always_ff @(posedge ckr) begin
        if (check_start)
            cycles <= ~18'(window);
        else if (bank_start && bank_state == BANK_IDLE || bank_state == BANK_NEXT || base_fast)
            cycles <= ~18'(SETTLE_CYCLES);
        else if (bank_state == BANK_SETTLE && cycles_out)
            cycles <= (item == ITEM_REFERENCE) ? '0 : {1'b1, held[33:17]};
        else if (bank_state != BANK_JUDGE)
            cycles <= cycles_next;
    end

    always_ff @(posedge ckr) begin
        counted <= (check_start || bank_state == BANK_SETTLE) ? '0 : elapsed;
    end

endmodule
