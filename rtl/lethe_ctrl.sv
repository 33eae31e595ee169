`timescale 1ns / 1ps

module lethe_ctrl (
    // ref is a keyword in systemverilog, so the reference clock is ref_clk
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    input  logic [28:0] sample,
    input  logic        take,
    input  logic        fb,

    output logic [4:0]  n,
    output logic [2:0]  band,
    output logic [5:0]  code,
    output logic        range,
    output logic        preset,
    output logic        count_en,
    output logic        count_rst,
    output logic [3:0]  dither,
    output logic        irq,
    output logic        lock
);

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_NDIV   = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_CODE   = 3'd3;
    localparam logic [2:0] ADDR_STATUS = 3'd4;

    localparam int WINDOW_LENGTH = 32;
    localparam int BLANK_CYCLES  = 500;
    localparam int ACC_WIDTH     = 14;
    localparam int OFF_WINDOWS   = 8;

    // register file
    logic       enable, cal_enable, force_band, force_code, preset_hold;
    logic [1:0] preset_time;
    logic       relock;
    logic       lol, n_error;

    logic write_ctrl, write_ndiv, write_status;
    logic n_legal;

    assign write_ctrl   = we && addr == ADDR_CTRL;
    assign write_ndiv   = we && addr == ADDR_NDIV;
    assign write_status = we && addr == ADDR_STATUS;
    assign n_legal      = wdata >= 8'd10 && wdata <= 8'd20;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            cal_enable  <= 1'b0;
            force_band  <= 1'b0;
            force_code  <= 1'b0;
            preset_hold <= 1'b0;
            preset_time <= 2'd0;
            relock      <= 1'b0;
            n           <= 5'd20;
            band        <= 3'd4;
            code        <= 6'd32;
            range       <= 1'b1;
        end else begin
            relock <= write_ctrl && wdata[4];
            if (write_ctrl) begin
                enable      <= wdata[0];
                cal_enable  <= wdata[1];
                force_band  <= wdata[2];
                force_code  <= wdata[3];
                preset_hold <= wdata[5];
                preset_time <= wdata[7:6];
            end
            if (write_ndiv && n_legal)
                n <= wdata[4:0];
            if (we && addr == ADDR_BAND)
                band <= wdata[2:0];
            if (we && addr == ADDR_CODE) begin
                code  <= wdata[5:0];
                range <= wdata[6];
            end
        end
    end

    // restart on enable, relock or a new n
    logic enable_last, restart;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            enable_last <= 1'b0;
        else
            enable_last <= enable;
    end

    assign restart = (enable && !enable_last) || relock || (write_ndiv && n_legal);

    // preset timer, 16 << preset_time cycles
    // preset_time 3 skips the preset, for a start from a control voltage already set
    logic [7:0] preset_count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            preset_count <= 8'd0;
        else if (!enable)
            preset_count <= 8'd0;
        else if (restart)
            preset_count <= preset_time == 2'd3 ? 8'd0 : 8'd16 << preset_time;
        else if (preset_count != 8'd0)
            preset_count <= preset_count - 8'd1;
    end

    logic counting;
    assign counting = enable && !restart && preset_count == 8'd0 && !preset_hold;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            preset    <= 1'b1;
            count_en  <= 1'b0;
            count_rst <= 1'b1;
        end else begin
            preset    <= !counting;
            count_en  <= enable;
            count_rst <= !enable;
        end
    end

    // sample decode
    // each copy is unreliable within a sixth of its own edge, so fine states 5 and 0,
    // next to a rising ph0 edge, read the falling copy and the others the rising one
    function automatic logic [3:0] ones_count(input logic [7:0] bits);
        ones_count = 4'd0;
        for (int i = 0; i < 8; i++)
            ones_count = ones_count + {3'd0, bits[i]};
    endfunction

    logic [2:0]  phases, fine;
    logic        use_falling;
    logic [12:0] copy;
    logic [4:0]  gray;
    logic [3:0]  johnson_ones;
    logic [8:0]  periods;

    assign phases = sample[2:0];

    always_comb
        case (phases)
            3'b011:  fine = 3'd0;
            3'b001:  fine = 3'd1;
            3'b101:  fine = 3'd2;
            3'b100:  fine = 3'd3;
            3'b110:  fine = 3'd4;
            3'b010:  fine = 3'd5;
            default: fine = 3'd0;
        endcase

    assign use_falling  = fine == 3'd0 || fine == 3'd5;
    assign copy         = use_falling ? sample[28:16] : sample[15:3];
    assign gray         = copy[12:8];
    assign johnson_ones = ones_count(copy[7:0]);

    // both copies count one edge past the strobe, the falling copy two once the
    // strobe is past the falling edge
    assign periods = {gray[4], ^gray[4:3], ^gray[4:2], ^gray[4:1], ^gray[4:0],
                      copy[7] ? 4'd0 - johnson_ones : johnson_ones}
                   - (fine == 3'd5 ? 9'd2 : 9'd1);

    // window count of vco periods
    logic [8:0]           last_count;
    logic [2:0]           first_fine;
    logic                 have_last;
    logic [4:0]           window_index;
    logic [ACC_WIDTH-1:0] window_sum, window_next;
    logic                 window_done;

    assign window_next = window_sum + {{(ACC_WIDTH - 9){1'b0}}, periods - last_count};
    assign window_done = counting && take && have_last && window_index == 5'(WINDOW_LENGTH - 1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            last_count   <= 9'd0;
            first_fine   <= 3'd0;
            have_last    <= 1'b0;
            window_index <= 5'd0;
            window_sum   <= '0;
        end else if (!counting) begin
            have_last    <= 1'b0;
            window_index <= 5'd0;
            window_sum   <= '0;
        end else if (take) begin
            last_count <= periods;
            have_last  <= 1'b1;
            if (!have_last || window_done)
                first_fine <= fine;
            if (have_last) begin
                window_index <= window_index + 5'd1;
                window_sum   <= window_done ? '0 : window_next;
            end
        end
    end

    // dither, bit-reversed window index
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            dither <= 4'd0;
        else if (!counting)
            dither <= 4'd0;
        else
            dither <= {window_index[0], window_index[1], window_index[2], window_index[3]};
    end

    // lock and loss of lock
    logic signed [ACC_WIDTH:0] period_error;
    logic                      fine_up, fine_down, window_good, window_bad;
    logic [1:0]                good_run;
    logic                      bad_last;
    logic [2:0]                off_run;
    logic [8:0]                blank_count;

    // the window error in sixths is 6 period_error + fine - first_fine, as the fine
    // parts of the samples in between cancel; with that fine term within five sixths,
    // the limits of one and four periods need only the period error and the fine order
    assign period_error = $signed({1'b0, window_next}) - $signed({{(ACC_WIDTH - 9){1'b0}}, n, 5'd0});
    assign fine_up      = fine > first_fine;
    assign fine_down    = fine < first_fine;

    assign window_good = period_error == 0
                      || (period_error == 1 && !fine_up)
                      || (period_error == -1 && !fine_down);
    assign window_bad  = period_error > 4 || period_error < -4
                      || (period_error == 4 && fine_up)
                      || (period_error == -4 && fine_down);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lock        <= 1'b0;
            good_run    <= 2'd0;
            bad_last    <= 1'b0;
            off_run     <= 3'd0;
            blank_count <= 9'd0;
            lol         <= 1'b0;
        end else begin
            if (write_status && wdata[1])
                lol <= 1'b0;

            if (!enable || restart) begin
                lock        <= 1'b0;
                good_run    <= 2'd0;
                bad_last    <= 1'b0;
                off_run     <= 3'd0;
                blank_count <= 9'(BLANK_CYCLES);
            end else begin
                if (blank_count != 9'd0)
                    blank_count <= blank_count - 9'd1;

                if (window_done) begin
                    if (!window_good)
                        good_run <= 2'd0;
                    else if (good_run != 2'd3)
                        good_run <= good_run + 2'd1;
                    bad_last <= window_bad;

                    if (window_good && good_run == 2'd3) begin
                        lock        <= 1'b1;
                        blank_count <= 9'd0;
                    end

                    if (window_bad && bad_last) begin
                        lock <= 1'b0;
                        if (blank_count == 9'd0)
                            lol <= 1'b1;
                    end

                    // a saturated oscillator can sit between one and four periods
                    // off, so a long run of windows outside lock also counts as lost
                    if (window_good || blank_count != 9'd0)
                        off_run <= 3'd0;
                    else
                        off_run <= off_run + 3'd1;

                    if (!window_good && blank_count == 9'd0 && off_run == 3'(OFF_WINDOWS - 1)) begin
                        lock <= 1'b0;
                        lol  <= 1'b1;
                    end
                end
            end
        end
    end

    // error flags and interrupt
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            n_error <= 1'b0;
        else if (write_ndiv && !n_legal)
            n_error <= 1'b1;
        else if (write_status && wdata[5])
            n_error <= 1'b0;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            irq <= 1'b0;
        else
            irq <= lol || n_error;
    end

    // read port
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 8'd0;
        else
            case (addr)
                ADDR_CTRL:   rdata <= {preset_time, preset_hold, 1'b0, force_code, force_band, cal_enable, enable};
                ADDR_NDIV:   rdata <= {3'd0, n};
                ADDR_BAND:   rdata <= {5'd0, band};
                ADDR_CODE:   rdata <= {1'b0, range, code};
                ADDR_STATUS: rdata <= {2'd0, n_error, 3'd0, lol, lock};
                default:     rdata <= 8'd0;
            endcase
    end

endmodule
