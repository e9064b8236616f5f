// Watchdog on FREF: restarts a stopped DCO and flags a lock that comes late.
module notoru_watchdog (
    input  logic fref,
    input  logic rst_n,
    input  logic ckr,
    input  logic run,
    input  logic sleep,
    input  logic locked,           // already on FREF
    input  logic testing,          // bank test running, already on FREF
    output logic dco_enable,
    output logic restart,          // holds the loop core in reset
    output logic ckr_stopped,      // held until run is cleared
    output logic lock_timeout
);

    localparam int          STOP_CYCLES  = 8;
    localparam int          START_CYCLES = 64;         // first CKR after an enable
    localparam logic [2:0]  OFF_CYCLES   = 3'd4;
    localparam logic [11:0] LOCK_CYCLES  = 12'd4000;   // 16 us

    // CKR ACTIVITY
    logic ckr_toggle;
    logic toggle_meta;
    logic toggle_sync;
    logic toggle_previous;
    logic ckr_moved;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) ckr_toggle <= 1'b0;
        else        ckr_toggle <= !ckr_toggle;
    end

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            toggle_meta     <= 1'b0;
            toggle_sync     <= 1'b0;
            toggle_previous <= 1'b0;
        end else begin
            toggle_meta     <= ckr_toggle;
            toggle_sync     <= toggle_meta;
            toggle_previous <= toggle_sync;
        end
    end

    assign ckr_moved = toggle_sync != toggle_previous;

    // STOP, RESTART AND LOCK TIMER
    // Stop detection waits for CKR once after every enable, so a DCO that is still
    // starting is not taken for a stopped one.
    logic        active;
    logic        seen;
    logic [6:0]  idle_cycles;
    logic [2:0]  off_cycles;
    logic [11:0] lock_cycles;
    logic        stop_now;

    assign active   = run && !sleep;
    assign restart  = off_cycles != '0;
    // The idle count rises from zero after every change of seen, so the one bit of
    // each limit is enough to find it.
    assign stop_now = active && !restart && (seen ? idle_cycles[$clog2(STOP_CYCLES)] : idle_cycles[$clog2(START_CYCLES)]);

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            dco_enable   <= 1'b1;
            seen         <= 1'b0;
            idle_cycles  <= '0;
            off_cycles   <= '0;
            lock_cycles  <= '0;
            ckr_stopped  <= 1'b0;
            lock_timeout <= 1'b0;
        end else begin
            dco_enable <= !(run && sleep) && !stop_now && (off_cycles <= 3'd1);

            if (!active) begin
                seen        <= 1'b0;
                idle_cycles <= '0;
                off_cycles  <= '0;
                lock_cycles <= '0;
                if (!run) begin
                    ckr_stopped  <= 1'b0;
                    lock_timeout <= 1'b0;
                end
            end else if (stop_now) begin
                ckr_stopped <= 1'b1;
                seen        <= 1'b0;
                idle_cycles <= '0;
                off_cycles  <= OFF_CYCLES;
                lock_cycles <= '0;
            end else if (restart) begin
                off_cycles <= off_cycles - 3'd1;
            end else begin
                // Neither count saturates. The idle count is stopped by stop_now at its
                // limit, and once lock_timeout is set the lock count is not looked at
                // until run is cleared. The lock count rises from zero, so it meets the
                // one bits of LOCK_CYCLES - 1 first at that value.
                if (ckr_moved) begin
                    seen        <= 1'b1;
                    idle_cycles <= '0;
                end else begin
                    idle_cycles <= idle_cycles + 7'd1;
                end

                if (locked || testing) begin
                    lock_cycles <= '0;
                end else begin
                    lock_cycles <= lock_cycles + 12'd1;
                    if (&(lock_cycles | ~(LOCK_CYCLES - 12'd1))) lock_timeout <= 1'b1;
                end
            end
        end
    end

endmodule
