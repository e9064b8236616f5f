// Frequency monitor: counts MON over a window of reference cycles after lock.
module notoru_monitor (
    input  logic               ckr,
    input  logic               rst_n,
    input  logic               mon,
    input  logic               start,
    input  logic [15:0]        window,
    input  logic [14:0]        fcw,
    input  logic signed [15:0] phase_error,
    input  logic [11:0]        phase_bound,
    output logic               done,
    output logic               fail,
    output logic               phase_flag,
    output logic [15:0]        count
);

    logic [15:0] mon_binary;
    logic [15:0] mon_gray;
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;
    logic [15:0] sync_binary;
    logic [15:0] first_count;
    logic [15:0] cycles;
    logic        active;
    logic [31:0] measured;
    logic [31:0] expected;
    logic [31:0] difference;
    logic [15:0] phase_magnitude;

    // GRAY COUNTER ON MON
    always_ff @(posedge mon or negedge rst_n) begin
        if (!rst_n) begin
            mon_binary <= '0;
            mon_gray   <= '0;
        end else begin
            mon_binary <= mon_binary + 16'd1;
            mon_gray   <= (mon_binary + 16'd1) ^ ((mon_binary + 16'd1) >> 1);
        end
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= mon_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        for (int i = 0; i < 16; i++) sync_binary[i] = ^(gray_sync >> i);
    end

    // WINDOW AND COMPARISON
    // Expected count is window * FCW / 16, compared in units of 1/2048 count.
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
        end else if (start && !active) begin
            active      <= 1'b1;
            done        <= 1'b0;
            fail        <= 1'b0;
            phase_flag  <= 1'b0;
            first_count <= sync_binary;
            cycles      <= '0;
        end else if (active) begin
            if (phase_magnitude > {4'd0, phase_bound}) phase_flag <= 1'b1;
            cycles <= cycles + 16'd1;
            if (cycles + 16'd1 == window) begin
                active <= 1'b0;
                count  <= sync_binary - first_count;
            end
        end else if (cycles != 0 && !done) begin
            done <= 1'b1;
            fail <= difference > 32'd2048;
        end
    end

endmodule
