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

    localparam logic [15:0] LOCK_BOUND   = 16'd16;    // 1/8 UI
    localparam logic [15:0] UNLOCK_BOUND = 16'd64;    // 1/2 UI

    logic [5:0]  lock_count;
    logic [2:0]  unlock_count;
    logic [4:0]  rail_count;
    logic [15:0] magnitude;
    logic        on_rail;

    assign magnitude = phase[15] ? 16'(-phase) : 16'(phase);
    assign on_rail   = fine_code == 7'd0 || fine_code == 7'd127;
    assign loss      = check && locked && (unlock_count == 3'd3 && magnitude > UNLOCK_BOUND ||
                                           rail_count == 5'd15 && on_rail);
    assign retry     = check && !locked && rail_count == 5'd15 && on_rail;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            locked       <= 1'b0;
            lock_count   <= '0;
            unlock_count <= '0;
            rail_count   <= '0;
        end else if (check) begin
            if (magnitude < LOCK_BOUND) begin
                if (lock_count != 6'd32) lock_count <= lock_count + 6'd1;
                // The unwrapped phase can settle on a whole-cycle alias of the reference
                // when calibration failed, so lock is never declared then.
                if (lock_count == 6'd31 && !cal_fail) locked <= 1'b1;
            end else begin
                lock_count <= '0;
            end
            unlock_count <= (magnitude > UNLOCK_BOUND) ? unlock_count + 3'd1 : '0;
            rail_count   <= on_rail ? rail_count + 5'd1 : '0;
            if (loss) begin
                locked     <= 1'b0;
                lock_count <= '0;
            end
            if (loss || retry) rail_count <= '0;
        end
    end

endmodule
