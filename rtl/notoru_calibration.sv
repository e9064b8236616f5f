// Gain calibration: medium word averages at FCW and FCW +- 8/128, and the fine gain from their change.
module notoru_calibration #(
    parameter int AVERAGE = 256
) (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic [6:0]  medium_code,
    input  logic        period_full,
    input  logic [6:0]  period_sample,
    input  logic [15:0] gain_medium,        // design F_ref / K_M at this FCW, UQ12.4
    input  logic        preset,
    input  logic [15:0] preset_fine_gain,

    // COMMANDS, EACH ON A REFERENCE CYCLE
    input  logic        restart,
    input  logic        rail,               // a band or word on its rail
    input  logic        clear,
    input  logic        accumulate,
    input  logic        sample_tv,
    input  logic        first_done,
    input  logic        finish,
    input  logic [6:0]  medium_bad,         // medium bits that the bank test flagged

    output logic [15:0] average_total,      // this average, including the current word
    output logic [6:0]  first_medium,       // first average, rounded
    output logic [14:0] tv_sum,             // whole-period samples during the first average
    output logic [8:0]  tv_samples,
    output logic [15:0] fine_gain,          // F_ref / K_F, UQ12.4
    output logic        cal_done,
    output logic        cal_fail,
    output logic        out_of_range        // a rail since the last restart
);

    logic [15:0] medium_total;       // cleared by clear ahead of every average
    logic [15:0] first_total;        // written at the end of the first average, read after it
    logic [16:0] total_difference;
    logic [16:0] medium_change;
    logic [6:0]  previous_code;      // written on every settling cycle, ahead of any average
    logic [6:0]  span;               // medium bits that moved during the averages, cleared ahead of them
    logic        second_average;
    logic        span_bad;
    logic        fail_now;

    assign average_total    = medium_total + {9'd0, medium_code};
    assign first_medium     = 7'((first_total + 16'd128) >> 8);
    assign total_difference = {1'b0, medium_total} - {1'b0, first_total};
    assign medium_change    = total_difference[16] ? 17'(-total_difference) : total_difference;

    // STEP OF THE WRONG SIZE
    // The averages follow the medium word over the codes it visits, so a medium bit that
    // moves during them and steps by the wrong amount makes the change of the averages,
    // and K_M, wrong by up to the whole step. The design range of K_M over the corners is
    // wider than that error, so the averages alone cannot show it. The bank test can:
    // a flagged medium bit that moved during the averages fails calibration, and the
    // design gain is kept in place of the measured one.
    assign span_bad = (span & medium_bad) != '0;

    // An average that ends on a rail, or a change under one LSB, fails calibration.
    assign fail_now = out_of_range || span_bad || medium_change < 17'(AVERAGE) ||
                      first_total < 16'(AVERAGE) || first_total > 16'(126 * AVERAGE) ||
                      medium_total < 16'(AVERAGE) || medium_total > 16'(126 * AVERAGE);

    // AVERAGES
    // medium_total, tv_sum and tv_samples are cleared on every settling cycle ahead of an
    // average and read only at its end.
    always_ff @(posedge ckr) begin
        if (clear) begin
            medium_total <= '0;
            tv_sum       <= '0;
            tv_samples   <= '0;
        end
        if (accumulate) medium_total <= average_total;
        if (first_done) first_total <= average_total;
        if (clear || accumulate) previous_code <= medium_code;

        // The span covers both averages, each code against the one before it.
        if (preset || restart || clear && !second_average) span <= '0;
        else if (accumulate)                                span <= span | (medium_code ^ previous_code);

        // T_V refinement takes whole periods only, since a half period carries the duty error
        if (sample_tv && period_full) begin
            tv_sum     <= tv_sum + {8'd0, period_sample};
            tv_samples <= tv_samples + 9'd1;
        end
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            out_of_range   <= 1'b0;
            second_average <= 1'b0;
            fine_gain      <= '0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            if (preset) begin
                fine_gain <= preset_fine_gain;
                cal_done  <= 1'b1;
            end

            if (restart) begin
                out_of_range   <= 1'b0;
                second_average <= 1'b0;
            end

            if (accumulate && (medium_code == 7'd0 || medium_code == 7'd127)) out_of_range <= 1'b1;

            if (rail) out_of_range <= 1'b1;

            if (first_done) second_average <= 1'b1;

            // K_F = K_M / 8, so F_ref / K_F is 128 |dOTW_M|, 16 |delta total| / 256 in UQ12.4
            if (finish) begin
                cal_done       <= 1'b1;
                cal_fail       <= fail_now;
                second_average <= 1'b0;
                if (fail_now) begin
                    fine_gain <= {gain_medium[12:0], 3'd0};
                end else begin
                    fine_gain <= (medium_change > 17'd8191) ? 16'hffff : 16'(medium_change << 3);
                end
            end else if (cal_done && !cal_fail && span_bad) begin
                cal_fail  <= 1'b1;
                fine_gain <= {gain_medium[12:0], 3'd0};
            end
        end
    end

endmodule
