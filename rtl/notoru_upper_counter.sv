// Upper bits of the variable phase, counted on q2 and chosen by the sampled ripple bits.
module notoru_upper_counter (
    input  logic       q2,
    input  logic       ckr,
    input  logic       rst_n,
    input  logic [2:0] s,          // ripple bits captured on the CKR fall
    output logic [4:0] upper
);

    logic [4:0] count_wrap;        // U, advances when the ripple wraps 7 to 0
    logic [4:0] count_half;        // V, copy of U at the 3 to 4 step
    logic [4:0] sampled_wrap;
    logic [4:0] sampled_half;

    // Q2 DOMAIN
    always_ff @(negedge q2 or negedge rst_n) begin
        if (!rst_n) count_wrap <= '0;
        else        count_wrap <= count_wrap + 5'd1;
    end

    always_ff @(posedge q2 or negedge rst_n) begin
        if (!rst_n) count_half <= '0;
        else        count_half <= count_wrap;
    end

    // SAMPLE AT CKR RISE
    // Both copies are sampled without a synchroniser. The choice below only ever
    // uses a copy that has been stable for two CKV periods around the caught edge.
    // The samples keep their reset, because the loop bench's wrapper reads R_v from the
    // stage register in every cycle, valid or not.
    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            sampled_wrap <= '0;
            sampled_half <= '0;
        end else begin
            sampled_wrap <= count_wrap;
            sampled_half <= count_half;
        end
    end

    // CHOOSE THE STABLE COPY
    always_comb begin
        case (s)
            3'd2, 3'd3, 3'd4, 3'd5: upper = sampled_wrap;
            3'd6, 3'd7:             upper = sampled_half;
            default:                upper = sampled_half + 5'd1;
        endcase
    end

endmodule
