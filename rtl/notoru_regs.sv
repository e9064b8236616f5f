// Register block on FREF, written and read over a simple synchronous bus.
module notoru_regs (
    input  logic        fref,
    input  logic        rst_n,
    input  logic        write,
    input  logic        read,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // SETTINGS
    output logic        run,
    output logic        preset_start,
    output logic        monitor_enable,
    output logic        sleep,
    output logic        bank_test,
    output logic [14:0] fcw,
    output logic [5:0]  preset_coarse,
    output logic [6:0]  preset_medium,
    output logic [6:0]  preset_fine,
    output logic [14:0] preset_integrator,
    output logic [10:0] preset_tv,
    output logic        preset_tv_changed,  // a write of PRESET_TV that moves it
    output logic [15:0] preset_fine_gain,
    output logic [11:0] preset_phase,
    output logic [15:0] coarse_gain,
    output logic [15:0] medium_gain,
    output logic [15:0] monitor_window,
    output logic [11:0] monitor_bound,
    output logic        recentre_enable,
    output logic        dither_enable,

    // STATUS
    output logic        fcw_refused,      // the last FCW write came while running or out of range
    input  logic        loss_toggle,      // flips on every loss of lock, already on FREF
    output logic        loss_of_lock,     // held until STATUS is read
    input  logic [14:0] status,           // already on FREF
    input  logic [15:0] fine_gain,
    input  logic [10:0] tv,
    input  logic [12:0] words,
    input  logic [15:0] monitor_count,
    input  logic [12:0] bank_failures,
    input  logic [12:0] bank_untested
);

    localparam logic [4:0] ADDRESS_CONTROL           = 5'h00;
    localparam logic [4:0] ADDRESS_FCW               = 5'h01;
    localparam logic [4:0] ADDRESS_PRESET_COARSE     = 5'h02;
    localparam logic [4:0] ADDRESS_PRESET_MEDIUM     = 5'h03;
    localparam logic [4:0] ADDRESS_PRESET_FINE       = 5'h04;
    localparam logic [4:0] ADDRESS_PRESET_INTEGRATOR = 5'h05;
    localparam logic [4:0] ADDRESS_PRESET_TV         = 5'h06;
    localparam logic [4:0] ADDRESS_PRESET_FINE_GAIN  = 5'h07;
    localparam logic [4:0] ADDRESS_PRESET_PHASE      = 5'h08;
    localparam logic [4:0] ADDRESS_COARSE_GAIN       = 5'h09;
    localparam logic [4:0] ADDRESS_MEDIUM_GAIN       = 5'h0a;
    localparam logic [4:0] ADDRESS_MONITOR_WINDOW    = 5'h0b;
    localparam logic [4:0] ADDRESS_MONITOR_BOUND     = 5'h0c;
    localparam logic [4:0] ADDRESS_OPTIONS           = 5'h0d;
    localparam logic [4:0] ADDRESS_STATUS            = 5'h10;
    localparam logic [4:0] ADDRESS_FINE_GAIN         = 5'h11;
    localparam logic [4:0] ADDRESS_TV                = 5'h12;
    localparam logic [4:0] ADDRESS_WORDS             = 5'h13;
    localparam logic [4:0] ADDRESS_MONITOR_COUNT     = 5'h14;
    localparam logic [4:0] ADDRESS_BANK_FAILURES     = 5'h15;
    localparam logic [4:0] ADDRESS_BANK_UNTESTED     = 5'h16;

    localparam logic [15:0] FCW_MIN = 16'd2048;     // 16.0
    localparam logic [15:0] FCW_MAX = 16'd3072;     // 24.0

    // WRITE
    // The settings from FCW to MONITOR_BOUND are read by the loop core without a
    // synchroniser, so a write to them while run is set is dropped. FCW flags it, as
    // it does a word outside 16.0 to 24.0, and the loop keeps the word it has.
    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            run               <= 1'b0;
            preset_start      <= 1'b0;
            monitor_enable    <= 1'b1;
            sleep             <= 1'b0;
            bank_test         <= 1'b0;
            fcw               <= 15'd2560;      // 20.0
            fcw_refused       <= 1'b0;
            preset_coarse     <= 6'd32;
            preset_medium     <= 7'd64;
            preset_fine       <= 7'd64;
            preset_integrator <= 15'd16384;     // 64.0
            preset_tv         <= 11'd333;       // 20.8 taps
            preset_fine_gain  <= 16'd12582;     // 786.4
            preset_phase      <= '0;
            coarse_gain       <= 16'd31;        // 1.94
            medium_gain       <= 16'd1573;      // 98.3
            monitor_window    <= 16'd256;
            monitor_bound     <= 12'd64;        // 0.5 UI
            recentre_enable   <= 1'b1;
            dither_enable     <= 1'b0;
        end else if (write && address == ADDRESS_CONTROL) begin
            run            <= write_data[0];
            preset_start   <= write_data[1];
            monitor_enable <= write_data[2];
            sleep          <= write_data[3];
            bank_test      <= write_data[4];
        end else if (write && address == ADDRESS_OPTIONS) begin
            recentre_enable <= write_data[0];
            dither_enable   <= write_data[1];
        end else if (write && address == ADDRESS_FCW) begin
            if (!run && write_data >= FCW_MIN && write_data <= FCW_MAX) begin
                fcw         <= write_data[14:0];
                fcw_refused <= 1'b0;
            end else begin
                fcw_refused <= 1'b1;
            end
        end else if (write && !run) begin
            case (address)
                ADDRESS_PRESET_COARSE:     preset_coarse     <= write_data[5:0];
                ADDRESS_PRESET_MEDIUM:     preset_medium     <= write_data[6:0];
                ADDRESS_PRESET_FINE:       preset_fine       <= write_data[6:0];
                ADDRESS_PRESET_INTEGRATOR: preset_integrator <= write_data[14:0];
                ADDRESS_PRESET_TV:         preset_tv         <= write_data[10:0];
                ADDRESS_PRESET_FINE_GAIN:  preset_fine_gain  <= write_data;
                ADDRESS_PRESET_PHASE:      preset_phase      <= write_data[11:0];
                ADDRESS_COARSE_GAIN:       coarse_gain       <= write_data;
                ADDRESS_MEDIUM_GAIN:       medium_gain       <= write_data;
                ADDRESS_MONITOR_WINDOW:    monitor_window    <= write_data;
                ADDRESS_MONITOR_BOUND:     monitor_bound     <= write_data[11:0];
                default: ;
            endcase
        end
    end

    assign preset_tv_changed = write && !run && address == ADDRESS_PRESET_TV && write_data[10:0] != preset_tv;

    // LOSS OF LOCK
    // A loss in the same cycle as the read of STATUS keeps the flag set, so it is not missed.
    logic loss_toggle_previous;

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            loss_toggle_previous <= 1'b0;
            loss_of_lock         <= 1'b0;
        end else begin
            loss_toggle_previous <= loss_toggle;
            if (loss_toggle != loss_toggle_previous)    loss_of_lock <= 1'b1;
            else if (read && address == ADDRESS_STATUS) loss_of_lock <= 1'b0;
        end
    end

    // READ
    // The settings and the status words are selected apart on the low address bits,
    // which is smaller than one decode of all five.
    logic [15:0] setting_data;
    logic [15:0] status_data;

    always_comb begin
        case (address[3:0])
            ADDRESS_CONTROL[3:0]:           setting_data = {11'd0, bank_test, sleep, monitor_enable, preset_start, run};
            ADDRESS_FCW[3:0]:               setting_data = {1'b0, fcw};
            ADDRESS_PRESET_COARSE[3:0]:     setting_data = {10'd0, preset_coarse};
            ADDRESS_PRESET_MEDIUM[3:0]:     setting_data = {9'd0, preset_medium};
            ADDRESS_PRESET_FINE[3:0]:       setting_data = {9'd0, preset_fine};
            ADDRESS_PRESET_INTEGRATOR[3:0]: setting_data = {1'b0, preset_integrator};
            ADDRESS_PRESET_TV[3:0]:         setting_data = {5'd0, preset_tv};
            ADDRESS_PRESET_FINE_GAIN[3:0]:  setting_data = preset_fine_gain;
            ADDRESS_PRESET_PHASE[3:0]:      setting_data = {4'd0, preset_phase};
            ADDRESS_COARSE_GAIN[3:0]:       setting_data = coarse_gain;
            ADDRESS_MEDIUM_GAIN[3:0]:       setting_data = medium_gain;
            ADDRESS_MONITOR_WINDOW[3:0]:    setting_data = monitor_window;
            ADDRESS_MONITOR_BOUND[3:0]:     setting_data = {4'd0, monitor_bound};
            ADDRESS_OPTIONS[3:0]:           setting_data = {14'd0, dither_enable, recentre_enable};
            default:                        setting_data = '0;
        endcase

        case (address[2:0])
            ADDRESS_STATUS[2:0]:        status_data = {1'b0, status};
            ADDRESS_FINE_GAIN[2:0]:     status_data = fine_gain;
            ADDRESS_TV[2:0]:            status_data = {5'd0, tv};
            ADDRESS_WORDS[2:0]:         status_data = {3'd0, words};
            ADDRESS_MONITOR_COUNT[2:0]: status_data = monitor_count;
            ADDRESS_BANK_FAILURES[2:0]: status_data = {3'd0, bank_failures};
            ADDRESS_BANK_UNTESTED[2:0]: status_data = {3'd0, bank_untested};
            default:                    status_data = '0;
        endcase

        if (!address[4])      read_data = setting_data;
        else if (!address[3]) read_data = status_data;
        else                  read_data = '0;
    end

endmodule
