// Lock and loss-of-lock detection on the Small-gear phase and the fine word.
module notoru_lock_detector (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               check,              // a Small-gear reference cycle
    input  logic signed [15:0] phase,              // UI, SQ8.7
    input  logic [6:0]         fine_code,
    input  logic               cal_fail,
    output logic               locked,
    output logic               loss,               // one cycle, lock just lost
    output logic               retry               // one cycle, the fine word railed before lock
);

    localparam logic signed [15:0] LOCK_BOUND   = 16'sd16;    // 1/8 UI
    localparam logic signed [15:0] UNLOCK_BOUND = 16'sd64;    // 1/2 UI

    // The unlock count stays below 4 while locked, since lock is declared only on a small
    // phase, and the rail count below 16, since the sixteenth cycle on a rail clears it.
    logic [5:0]  lock_count;
    logic [1:0]  unlock_count;
    logic [3:0]  rail_count;
    logic        near;
    logic        far;
    logic        on_rail;

    assign near    = phase < LOCK_BOUND && phase > -LOCK_BOUND;
    assign far     = phase > UNLOCK_BOUND || phase < -UNLOCK_BOUND;
    assign on_rail = fine_code == 7'd0 || fine_code == 7'd127;
    assign loss    = check && locked && (unlock_count == 2'd3 && far || rail_count == 4'd15 && on_rail);
    assign retry   = check && !locked && rail_count == 4'd15 && on_rail;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            locked       <= 1'b0;
            lock_count   <= '0;
            unlock_count <= '0;
            rail_count   <= '0;
        end else if (check) begin
            if (near) begin
                if (lock_count != 6'd32) lock_count <= lock_count + 6'd1;
                // The unwrapped phase can settle on a whole-cycle alias of the reference
                // when calibration failed, so lock is never declared then.
                if (lock_count == 6'd31 && !cal_fail) locked <= 1'b1;
            end else begin
                lock_count <= '0;
            end
            unlock_count <= far ? unlock_count + 2'd1 : '0;
            rail_count   <= on_rail ? rail_count + 4'd1 : '0;
            if (loss) begin
                locked     <= 1'b0;
                lock_count <= '0;
            end
            if (loss || retry) rail_count <= '0;
        end
    end

endmodule
