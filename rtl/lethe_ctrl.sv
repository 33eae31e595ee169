`timescale 1ns / 1ps

module lethe_ctrl (
    // ref is a keyword in systemverilog, so the reference clock is ref_clk
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    output logic [7:0]  rdata,

    input  logic [33:0] sample,
    input  logic        take,

    output logic        en,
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
    localparam logic [2:0] ADDR_CAL_DL = 3'd5;
    localparam logic [2:0] ADDR_CAL_DH = 3'd6;

    // sequence timing in reference cycles
    localparam int BIAS_CYCLES       = 100;
    localparam int SETTLE_CYCLES     = 20;
    localparam int CAL_SETTLE_CYCLES = 100;
    localparam int BLANK_CYCLES      = 500;
    localparam int OFF_WINDOWS       = 8;

    // calibration windows, in samples after sample 0
    localparam int CAL_SAMPLES    = 256;
    localparam int TAIL_FIRST     = 225;
    localparam int MOMENT_SAMPLES = 64;

    // targets of the 2.5 MHz loop in sixths of a vco period and reference cycles (lethe.logic.targets):
    // twice -D_target, and the span of tz in whole cycles that the gain table covers
    localparam int D_TARGET_2 = 982;
    localparam int TZ_LOW     = 7;
    localparam int TZ_HIGH    = 29;

    // pump setting in 0.75 uA steps with four fraction bits; codes 16 to 63 of either range
    localparam logic [12:0] SETTING_MIN   = 13'd248;
    localparam logic [12:0] SETTING_MAX   = 13'd2031;
    localparam logic [12:0] RANGE1_FIRST  = 13'd1016;
    localparam logic [10:0] SETTING_RESET = 11'd1024;

    // (tz_target / tz)^0.9 x 4096 at tz = 7 to 29 cycles and its step to the next cycle,
    // from lethe.logic.gain_table()
    function automatic logic [12:0] gain_table(input logic [4:0] index);
        case (index)
            5'd0:    gain_table = 13'd7819;
            5'd1:    gain_table = 13'd6934;
            5'd2:    gain_table = 13'd6236;
            5'd3:    gain_table = 13'd5672;
            5'd4:    gain_table = 13'd5206;
            5'd5:    gain_table = 13'd4814;
            5'd6:    gain_table = 13'd4479;
            5'd7:    gain_table = 13'd4190;
            5'd8:    gain_table = 13'd3938;
            5'd9:    gain_table = 13'd3716;
            5'd10:   gain_table = 13'd3518;
            5'd11:   gain_table = 13'd3342;
            5'd12:   gain_table = 13'd3183;
            5'd13:   gain_table = 13'd3040;
            5'd14:   gain_table = 13'd2909;
            5'd15:   gain_table = 13'd2790;
            5'd16:   gain_table = 13'd2680;
            5'd17:   gain_table = 13'd2580;
            5'd18:   gain_table = 13'd2487;
            5'd19:   gain_table = 13'd2400;
            5'd20:   gain_table = 13'd2320;
            5'd21:   gain_table = 13'd2245;
            default: gain_table = 13'd2176;
        endcase
    endfunction

    function automatic logic [9:0] gain_slope(input logic [4:0] index);
        case (index)
            5'd0:     gain_slope = 10'd885;
            5'd1:     gain_slope = 10'd698;
            5'd2:     gain_slope = 10'd564;
            5'd3:     gain_slope = 10'd466;
            5'd4:     gain_slope = 10'd392;
            5'd5:     gain_slope = 10'd335;
            5'd6:     gain_slope = 10'd289;
            5'd7:     gain_slope = 10'd252;
            5'd8:     gain_slope = 10'd222;
            5'd9:     gain_slope = 10'd198;
            5'd10:    gain_slope = 10'd176;
            5'd11:    gain_slope = 10'd159;
            5'd12:    gain_slope = 10'd143;
            5'd13:    gain_slope = 10'd131;
            5'd14:    gain_slope = 10'd119;
            5'd15:    gain_slope = 10'd110;
            5'd16:    gain_slope = 10'd100;
            5'd17:    gain_slope = 10'd93;
            5'd18:    gain_slope = 10'd87;
            5'd19:    gain_slope = 10'd80;
            5'd20:    gain_slope = 10'd75;
            default: gain_slope = 10'd69;
        endcase
    endfunction

    // {range, code}, rounded once
    function automatic logic [6:0] pump_setting(input logic [12:0] units);
        if (units < RANGE1_FIRST)
            pump_setting = {1'b0, 6'((units + 13'd8) >> 4)};
        else
            pump_setting = {1'b1, 6'((units + 13'd16) >> 5)};
    endfunction

    typedef enum logic [3:0] {
        OFF, BIAS, SEARCH_SETTLE, SEARCH_COUNT, HOLD, CLOSED,
        CAL_SETTLE, CAL_FIRST, CAL_SECOND, CAL_MATH
    } state_t;

    state_t state;

    // register file
    logic        enable, cal_enable, force_band, force_code, preset_hold;
    logic [1:0]  preset_time;
    logic [4:0]  n_program, n_program_next;
    logic        lol, cal_done, cal_fail, band_fail, n_error;
    logic [15:0] cal_d;
    logic [7:0]  cal_tz;

    logic write_ctrl, write_ndiv, write_band, write_code, write_status;
    logic ndiv_legal, band_legal, code_legal, bad_write;
    logic n_write, relock;

    assign write_ctrl   = we && addr == ADDR_CTRL;
    assign write_ndiv   = we && addr == ADDR_NDIV;
    assign write_band   = we && addr == ADDR_BAND;
    assign write_code   = we && addr == ADDR_CODE;
    assign write_status = we && addr == ADDR_STATUS;

    // band and code belong to the sequencer while it runs, unless forced
    assign ndiv_legal = wdata >= 8'd10 && wdata <= 8'd20;
    assign band_legal = wdata[7:3] == 5'd0 && (force_band || !enable);
    assign code_legal = !wdata[7] && wdata[5:0] >= 6'd16 && (force_code || !enable);
    assign bad_write  = (write_ndiv && !ndiv_legal) || (write_band && !band_legal)
                     || (write_code && !code_legal) || (we && addr >= ADDR_CAL_DL);

    assign n_write        = write_ndiv && ndiv_legal && wdata[4:0] != n_program;
    assign n_program_next = n_write ? wdata[4:0] : n_program;
    assign relock         = write_ctrl && wdata[4];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            cal_enable  <= 1'b0;
            force_band  <= 1'b0;
            force_code  <= 1'b0;
            preset_hold <= 1'b0;
            preset_time <= 2'd0;
            n_program   <= 5'd20;
        end else begin
            if (write_ctrl) begin
                enable      <= wdata[0];
                cal_enable  <= wdata[1];
                force_band  <= wdata[2];
                force_code  <= wdata[3];
                preset_hold <= wdata[5];
                preset_time <= wdata[7:6];
            end
            n_program <= n_program_next;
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
    logic [3:0]  johnson_ones, johnson;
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
    assign johnson_ones = ones_count(copy[7:0]);
    assign johnson      = copy[7] ? 4'd0 - johnson_ones : johnson_ones;

    // the gray count moves after the johnson state wraps, so just after a wrap the late copy,
    // taken about four periods on, holds the right count
    assign gray = johnson <= 4'd1 ? sample[33:29] : copy[12:8];

    // both copies count one edge past the strobe, the falling copy two once the
    // strobe is past the falling edge
    assign periods = {gray[4], ^gray[4:3], ^gray[4:2], ^gray[4:1], ^gray[4:0], johnson}
                   - (fine == 3'd5 ? 9'd2 : 9'd1);

    // counting front end
    // count_rst is held two cycles with the oscillator running, and the sample taken across its
    // release is dropped; a sample that comes with take at one edge was strobed after the one before
    logic               restart_count, reset_held, count_rst_last;
    logic               sample_ok, have_last, step_ok, arm;
    logic [8:0]         last_periods;
    logic [2:0]         last_fine;
    logic signed [9:0]  period_step;
    logic signed [12:0] increment;
    logic [8:0]         sample_index;
    logic signed [14:0] window_sum, window_error;
    logic [13:0]        error_magnitude;
    logic               window_done;
    logic [3:0]         dither_index;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count_en       <= 1'b0;
            count_rst      <= 1'b1;
            reset_held     <= 1'b0;
            count_rst_last <= 1'b1;
        end else begin
            count_en       <= state != OFF && state != BIAS;
            count_rst_last <= count_rst;
            if (state == OFF || state == BIAS) begin
                count_rst  <= 1'b1;
                reset_held <= 1'b0;
            end else if (restart_count) begin
                count_rst  <= 1'b1;
                reset_held <= 1'b1;
            end else if (reset_held)
                reset_held <= 1'b0;
            else
                count_rst <= 1'b0;
        end
    end

    assign sample_ok = take && !count_rst && !count_rst_last && !restart_count;
    assign step_ok   = sample_ok && have_last;
    assign arm       = !count_rst && count_rst_last;

    // sixths counted since the last sample, less n periods
    assign period_step = $signed({1'b0, 9'(periods - last_periods)}) - $signed({5'd0, n});
    assign increment   = 13'(period_step) * 13'sd6 + 13'($signed({1'b0, fine}) - $signed({1'b0, last_fine}));

    assign window_done     = step_ok && sample_index[4:0] == 5'd31;
    assign window_error    = window_sum + 15'(increment);
    assign error_magnitude = 14'(window_error[14] ? -window_error : window_error);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            have_last    <= 1'b0;
            last_periods <= 9'd0;
            last_fine    <= 3'd0;
            sample_index <= 9'd0;
            window_sum   <= '0;
        end else if (count_rst) begin
            have_last    <= 1'b0;
            sample_index <= 9'd0;
            window_sum   <= '0;
        end else if (sample_ok) begin
            have_last    <= 1'b1;
            last_periods <= periods;
            last_fine    <= fine;
            if (have_last) begin
                sample_index <= sample_index + 9'd1;
                window_sum   <= window_done ? '0 : window_error;
            end
        end
    end

    // dither, the bit-reversed cycle count from the release of count_rst, so that every window
    // sees the same codes in the same order
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            dither_index <= 4'd0;
        else if (count_rst)
            dither_index <= 4'd0;
        else
            dither_index <= dither_index + 4'd1;
    end

    assign dither = {dither_index[0], dither_index[1], dither_index[2], dither_index[3]};

    // lock and loss of lock, within one period of 32 n and more than four periods off
    logic       monitor, restart_monitor, window_good, window_bad;
    logic [1:0] good_run;
    logic       bad_last;
    logic [2:0] off_run;
    logic [8:0] blank_count;
    logic       lol_event;

    assign monitor     = state == CLOSED || state == CAL_SETTLE || state == CAL_FIRST
                      || state == CAL_SECOND || state == CAL_MATH;
    assign window_good = error_magnitude <= 14'd6;
    assign window_bad  = error_magnitude > 14'd24;
    assign lol_event   = monitor && !restart_monitor && window_done && blank_count == 9'd0
                      && ((window_bad && bad_last) || (!window_good && off_run == 3'(OFF_WINDOWS - 1)));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lock        <= 1'b0;
            good_run    <= 2'd0;
            bad_last    <= 1'b0;
            off_run     <= 3'd0;
            blank_count <= 9'd0;
        end else if (!monitor || restart_monitor) begin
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

                if ((window_bad && bad_last) || lol_event)
                    lock <= 1'b0;

                if (window_good || blank_count != 9'd0)
                    off_run <= 3'd0;
                else
                    off_run <= off_run + 3'd1;
            end
        end
    end

    // calibration sums
    // the increments enter with sign -s in the first window and s in the second, so that the sums
    // come out as -D and -M. With the baseline taken from samples 225 to 256, -D weighs the residual
    // R(k) by -1 up to sample 224 and by 7 after it, and -M by -k up to sample 64 and by 65 from
    // sample 225; the -k part is A(1) + ... + A(63) - 64 A(64), A being the running sum of R
    logic               step_up, accumulate, window_end, negate;
    logic [8:0]         k;
    logic signed [12:0] sum_increment;
    logic signed [9:0]  residual;
    logic signed [13:0] residual_next;
    logic               overflow;
    logic signed [15:0] running, running_next;
    logic signed [19:0] minus_d;
    logic signed [24:0] minus_m;

    assign accumulate    = step_ok && (state == CAL_FIRST || state == CAL_SECOND) && k <= 9'(CAL_SAMPLES);
    assign window_end    = accumulate && k == 9'(CAL_SAMPLES);
    assign k             = sample_index + 9'd1;
    assign negate        = (state == CAL_SECOND) != step_up;
    // the increment is held off the sums outside the windows, which saves their switching power
    assign sum_increment = accumulate ? increment : '0;
    assign residual_next = 14'(residual) + (14'(sum_increment) ^ {14{negate}}) + 14'(negate);
    assign running_next  = running + 16'(residual_next);

    // one adder each, subtracting through the inverted operand and a carry in
    logic               d_subtract, m_subtract;
    logic signed [19:0] d_operand;
    logic signed [24:0] m_operand;

    assign d_subtract = k < 9'(TAIL_FIRST);
    assign d_operand  = d_subtract ? ~20'(residual_next) : 20'(residual_next) * 20'sd7;
    assign m_subtract = k == 9'(MOMENT_SAMPLES);

    always_comb
        if (k < 9'(MOMENT_SAMPLES))
            m_operand = 25'(running_next);
        else if (m_subtract)
            m_operand = ~(25'(running_next) <<< 6);
        else if (k >= 9'(TAIL_FIRST))
            m_operand = 25'(residual_next) * 25'sd65;
        else
            m_operand = '0;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            residual <= '0;
            overflow <= 1'b0;
            running  <= '0;
            minus_d  <= '0;
            minus_m  <= '0;
        end else if (state != CAL_FIRST && state != CAL_SECOND && state != CAL_MATH) begin
            residual <= '0;
            overflow <= 1'b0;
            running  <= '0;
            minus_d  <= '0;
            minus_m  <= '0;
        end else if (count_rst) begin
            residual <= '0;
            running  <= '0;
        end else if (accumulate) begin
            residual <= 10'(residual_next);
            running  <= running_next;
            if (residual_next[13:9] != {5{residual_next[9]}})
                overflow <= 1'b1;
            minus_d <= minus_d + d_operand + 20'(d_subtract);
            minus_m <= minus_m + m_operand + 25'(m_subtract);
        end
    end

    // shared multiply and divide, one bit a cycle
    // multiply: p starts as the 13-bit multiplier and ends as x times it
    // divide: p starts as a dividend below x << 13 and ends as {remainder, 13-bit quotient}
    logic [35:0] alu_p;
    logic [22:0] alu_x;
    logic [3:0]  alu_steps;
    logic        alu_divide, alu_idle;
    logic [23:0] alu_sum, alu_upper, alu_difference;

    assign alu_sum        = {1'b0, alu_p[35:13]} + (alu_p[0] ? {1'b0, alu_x} : 24'd0);
    assign alu_upper      = alu_p[35:12];
    assign alu_difference = alu_upper - {1'b0, alu_x};
    assign alu_idle       = alu_steps == 4'd0;

    // calibration arithmetic, and the stored setting scaled to the present n; both truncate, and the
    // code is rounded once from the four fraction bits
    typedef enum logic [3:0] {
        MATH_IDLE, MATH_CHECK, MATH_TZ, MATH_SCALE_D, MATH_SCALE_G, MATH_SCALE_N,
        MATH_RESULT, MATH_RESCALE_MUL, MATH_RESCALE_DIV
    } math_t;

    math_t              math;
    logic               start_cal, start_rescale, math_abort, math_calibrating;
    logic               math_done, math_pass;
    logic [12:0]        math_result;
    logic [35:0]        tz_dividend;
    logic [4:0]         gain_index;
    logic [12:0]        gain;
    logic [10:0]        setting;
    logic [4:0]         setting_n;
    logic               setting_known;
    logic [12:0]        applied_units;
    logic [4:0]         n_step;
    logic [14:0]        divisor;

    assign tz_dividend   = 36'(minus_m) << 6;
    assign math_result   = alu_p[12:0] < SETTING_MIN ? SETTING_MIN : alu_p[12:0] > SETTING_MAX ? SETTING_MAX : alu_p[12:0];
    assign applied_units = range ? {6'd0, code, 1'b0} << 4 : {7'd0, code} << 4;
    assign n_step        = step_up ? n_program + 5'd1 : n_program - 5'd1;
    assign divisor       = 15'(D_TARGET_2 * {10'd0, n_step});

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            math             <= MATH_IDLE;
            math_calibrating <= 1'b0;
            math_done        <= 1'b0;
            math_pass        <= 1'b0;
            alu_p            <= '0;
            alu_x            <= '0;
            alu_steps        <= 4'd0;
            alu_divide       <= 1'b0;
            gain_index       <= 5'd0;
            gain             <= 13'd0;
            cal_d            <= 16'd0;
            cal_tz           <= 8'd0;
        end else begin
            math_done <= 1'b0;

            if (!alu_idle) begin
                alu_steps <= alu_steps - 4'd1;
                if (alu_divide)
                    alu_p <= alu_difference[23] ? {alu_upper[22:0], alu_p[11:0], 1'b0}
                                                : {alu_difference[22:0], alu_p[11:0], 1'b1};
                else
                    alu_p <= {alu_sum, alu_p[12:1]};
            end

            if (math_abort) begin
                math             <= MATH_IDLE;
                math_calibrating <= 1'b0;
                alu_steps        <= 4'd0;
            end else if (start_cal) begin
                math             <= MATH_CHECK;
                math_calibrating <= 1'b1;
            end else if (start_rescale) begin
                alu_p            <= {30'd0, n_program, 1'b0};
                alu_x            <= {12'd0, setting};
                alu_divide       <= 1'b0;
                alu_steps        <= 4'd13;
                math             <= MATH_RESCALE_MUL;
                math_calibrating <= 1'b0;
            end else if (alu_idle)
                case (math)
                    MATH_CHECK: begin
                        // the sums hold -D and -M while the arithmetic runs
                        cal_d  <= minus_d < -20'sd32767 ? 16'h7fff : minus_d > 20'sd32768 ? 16'h8000 : 16'(-minus_d);
                        cal_tz <= 8'd0;
                        // D between four times and a quarter of D_target, a moment of the same sign,
                        // and tz below 128 cycles
                        if (overflow || minus_d[19] || 23'(minus_d) * 8 < 23'(D_TARGET_2)
                            || minus_d > 20'(2 * D_TARGET_2) || minus_m[24] || minus_m == 25'sd0
                            || tz_dividend[35:13] >= 23'(minus_d)) begin
                            math      <= MATH_IDLE;
                            math_done <= 1'b1;
                            math_pass <= 1'b0;
                        end else begin
                            alu_p      <= tz_dividend;
                            alu_x      <= 23'(minus_d);
                            alu_divide <= 1'b1;
                            alu_steps  <= 4'd13;
                            math       <= MATH_TZ;
                        end
                    end
                    MATH_TZ: begin
                        // tz in 64ths of a reference cycle, and a straight line between whole
                        // cycles of the table
                        cal_tz     <= alu_p[12:11] != 2'd0 ? 8'hff : alu_p[10:3];
                        gain_index <= 5'(alu_p[11:6] - 6'(TZ_LOW));
                        alu_p      <= {30'd0, alu_p[5:0]};
                        alu_x      <= {13'd0, gain_slope(5'(alu_p[11:6] - 6'(TZ_LOW)))};
                        alu_divide <= 1'b0;
                        alu_steps  <= 4'd13;
                        math       <= MATH_SCALE_D;
                        if (alu_p[12:0] < 13'(64 * TZ_LOW) || alu_p[12:0] >= 13'(64 * TZ_HIGH)) begin
                            alu_steps <= 4'd0;
                            math      <= MATH_IDLE;
                            math_done <= 1'b1;
                            math_pass <= 1'b0;
                        end
                    end
                    MATH_SCALE_D: begin
                        gain      <= gain_table(gain_index) - 13'(alu_p >> 6);
                        alu_p     <= {16'd0, minus_d};
                        alu_x     <= {10'd0, applied_units};
                        alu_steps <= 4'd13;
                        math      <= MATH_SCALE_G;
                    end
                    MATH_SCALE_G: begin
                        alu_p     <= {23'd0, gain};
                        alu_x     <= alu_p[22:0];
                        alu_steps <= 4'd13;
                        math      <= MATH_SCALE_N;
                    end
                    MATH_SCALE_N: begin
                        alu_p     <= {30'd0, n_program, 1'b0};
                        alu_x     <= alu_p[34:12];
                        alu_steps <= 4'd13;
                        math      <= MATH_RESULT;
                    end
                    MATH_RESULT:
                        // quotient by -D_target (N + s)
                        if (alu_divide) begin
                            math_pass   <= alu_p[12:0] >= SETTING_MIN && alu_p[12:0] <= SETTING_MAX;
                            math_done   <= 1'b1;
                            math        <= MATH_IDLE;
                        end else if (alu_p[35:13] >= 23'(divisor)) begin
                            math      <= MATH_IDLE;
                            math_done <= 1'b1;
                            math_pass <= 1'b0;
                        end else begin
                            alu_x      <= {8'd0, divisor};
                            alu_divide <= 1'b1;
                            alu_steps  <= 4'd13;
                        end
                    MATH_RESCALE_MUL: begin
                        alu_x      <= {17'd0, setting_n, 1'b0};
                        alu_divide <= 1'b1;
                        alu_steps  <= 4'd13;
                        math       <= MATH_RESCALE_DIV;
                    end
                    MATH_RESCALE_DIV: begin
                        math_pass   <= 1'b1;
                        math_done   <= 1'b1;
                        math        <= MATH_IDLE;
                    end
                    default: ;
                endcase
        end
    end

    // sequencer
    logic        active, calibrating, bias_done, restart_search, n_relock, cal_abort;
    logic        close_loop, second_step, stepped, cal_result;
    logic [8:0]  timer, settle_cycles;
    logic [2:0]  search_bit, search_result, trial, result_next, chosen;
    logic [13:0] fast_error, slow_error, fast_next, slow_next;
    logic        have_fast, have_slow, too_fast, search_done, search_fail;
    logic [4:0]  n_search, n_next;
    logic [5:0]  n_distance;
    logic        in_band, searched, cal_pending, rescale_pending, force_code_last;
    logic [6:0]  new_setting;

    assign active      = state != OFF && state != BIAS;
    assign calibrating = state == CAL_SETTLE || state == CAL_FIRST || state == CAL_SECOND || state == CAL_MATH;
    assign bias_done   = enable && state == BIAS && timer == 9'd0;

    // a write of n within a tenth of the last search's n stays in the band
    assign n_distance = wdata[4:0] > n_search ? 6'(wdata[4:0] - n_search) : 6'(n_search - wdata[4:0]);
    assign in_band    = searched && (force_band || 7'(n_distance) * 7'd10 <= {2'd0, n_search});

    assign restart_search = enable && active && (lol_event || relock || (write_band && band_legal)
                                                  || (n_write && !in_band));
    assign n_relock       = enable && n_write && in_band && (state == CLOSED || calibrating);
    assign cal_abort      = enable && calibrating && (!cal_enable || preset_hold
                                                      || (!lock && (state == CAL_SETTLE || state == CAL_FIRST)));
    assign cal_result     = math_done && math_calibrating;
    assign start_cal      = enable && state == CAL_SECOND && window_end && !restart_search && !n_relock && !cal_abort;
    assign math_abort     = math_calibrating && (!enable || restart_search || n_relock || cal_abort);
    assign start_rescale  = rescale_pending && math == MATH_IDLE && alu_idle && !math_done && !start_cal;

    // band search: too fast keeps the trial bit, since band 0 is the fastest
    assign settle_cycles   = 9'(SETTLE_CYCLES) << preset_time;
    assign trial           = search_result | search_bit;
    assign too_fast        = !window_error[14] && window_error != 15'sd0;
    assign result_next     = search_bit != 3'd0 && too_fast ? trial : search_result;
    assign fast_next       = too_fast ? error_magnitude : fast_error;
    assign slow_next       = too_fast ? slow_error : error_magnitude;

    // every band next to the result was a trial, except band 0, which is counted last when every
    // trial was too slow
    assign search_done = search_bit == 3'd0 || (search_bit == 3'b001 && result_next != 3'd0);
    assign search_fail = !(have_slow || !too_fast) || !(have_fast || too_fast);
    assign chosen      = !(have_slow || !too_fast) ? 3'd7
                       : !(have_fast || too_fast) ? 3'd0
                       : fast_next <= slow_next ? result_next : result_next + 3'd1;

    // the calibration's step of n: the sample after the one dropped at count_rst's release
    // is taken at the step
    assign second_step = enable && state == CAL_SECOND && (stepped || arm) && !window_end
                      && !restart_search && !n_relock && !cal_abort;
    assign n_next      = second_step ? n_step : n_program_next;

    assign new_setting = pump_setting(math_result);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            en              <= 1'b0;
            preset          <= 1'b1;
            n               <= 5'd20;
            band            <= 3'd4;
            code            <= 6'd32;
            range           <= 1'b1;
            stepped         <= 1'b0;
            timer           <= 9'd0;
            restart_count   <= 1'b0;
            restart_monitor <= 1'b0;
            search_bit      <= 3'd0;
            search_result   <= 3'd0;
            fast_error      <= 14'd0;
            slow_error      <= 14'd0;
            have_fast       <= 1'b0;
            have_slow       <= 1'b0;
            n_search        <= 5'd20;
            searched        <= 1'b0;
            cal_pending     <= 1'b0;
            step_up         <= 1'b0;
            setting         <= SETTING_RESET;
            setting_n       <= 5'd20;
            setting_known   <= 1'b0;
            rescale_pending <= 1'b0;
            force_code_last <= 1'b0;
            lol             <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            band_fail       <= 1'b0;
            n_error         <= 1'b0;
        end else begin
            n               <= n_next;
            stepped         <= second_step;
            restart_count   <= 1'b0;
            restart_monitor <= n_next != n;
            force_code_last <= force_code;
            if (timer != 9'd0)
                timer <= timer - 9'd1;

            // sticky bits
            if (write_status) begin
                if (wdata[1]) lol       <= 1'b0;
                if (wdata[2]) cal_done  <= 1'b0;
                if (wdata[3]) cal_fail  <= 1'b0;
                if (wdata[4]) band_fail <= 1'b0;
                if (wdata[5]) n_error   <= 1'b0;
            end
            if (bad_write)
                n_error <= 1'b1;

            // pump setting: a write while stopped also becomes the stored setting at the present n
            if (write_code && code_legal) begin
                code  <= wdata[5:0];
                range <= wdata[6];
                if (!force_code) begin
                    setting       <= wdata[6] ? {wdata[5:0], 5'd0} : {1'b0, wdata[5:0], 4'd0};
                    setting_n     <= n_program;
                    setting_known <= 1'b1;
                end
            end

            // the reset setting belongs to no n, so it follows every n until it is replaced
            if (n_write && !setting_known)
                setting_n <= n_program_next;
            // a calibration that starts over a running rescale asks for it again
            if (n_write || (force_code_last && !force_code) || (start_cal && !(math == MATH_IDLE && alu_idle)))
                rescale_pending <= 1'b1;
            else if (start_rescale)
                rescale_pending <= 1'b0;
            if (cal_result) begin
                cal_pending <= 1'b0;
                if (math_pass) begin
                    cal_done      <= 1'b1;
                    setting       <= 11'(math_result);
                    setting_n     <= n_program;
                    setting_known <= 1'b1;
                end else
                    cal_fail <= 1'b1;
            end
            if (math_done && math_pass && !force_code) begin
                code  <= new_setting[5:0];
                range <= new_setting[6];
            end

            if (write_band && band_legal)
                band <= wdata[2:0];

            if (!enable) begin
                state  <= OFF;
                en     <= 1'b0;
                preset <= 1'b1;
            end else if (state == OFF) begin
                en <= 1'b1;
                if (preset_time == 2'd3) begin
                    // no bias wait, search or preset: the loop closes at once in the present band
                    state           <= CLOSED;
                    preset          <= 1'b0;
                    restart_count   <= 1'b1;
                    restart_monitor <= 1'b1;
                    searched        <= 1'b1;
                    cal_pending     <= 1'b1;
                    n_search        <= n_program_next;
                end else begin
                    state <= BIAS;
                    timer <= 9'(BIAS_CYCLES);
                end
            end else if (bias_done || restart_search) begin
                // band search, or only the preset when the band is forced
                if (lol_event)
                    lol <= 1'b1;
                preset      <= 1'b1;
                cal_pending <= 1'b1;
                n_search    <= n_program_next;
                timer       <= settle_cycles;
                if (force_band) begin
                    state    <= HOLD;
                    searched <= 1'b1;
                end else begin
                    state         <= SEARCH_SETTLE;
                    searched      <= 1'b0;
                    band          <= 3'd4;
                    search_bit    <= 3'b100;
                    search_result <= 3'd0;
                    have_fast     <= 1'b0;
                    have_slow     <= 1'b0;
                end
            end else if (n_relock) begin
                // same band, scaled code, and a calibration that was running starts again once relocked
                if (calibrating)
                    cal_pending <= 1'b1;
                state         <= CLOSED;
                restart_count <= 1'b1;
            end else if (cal_abort)
                state <= CLOSED;
            else
                case (state)
                    SEARCH_SETTLE:
                        if (timer == 9'd0) begin
                            state         <= SEARCH_COUNT;
                            restart_count <= 1'b1;
                        end
                    SEARCH_COUNT:
                        if (window_done) begin
                            search_result <= result_next;
                            search_bit    <= search_bit >> 1;
                            fast_error    <= fast_next;
                            slow_error    <= slow_next;
                            have_fast     <= have_fast || too_fast;
                            have_slow     <= have_slow || !too_fast;
                            if (!search_done) begin
                                state <= SEARCH_SETTLE;
                                timer <= settle_cycles;
                                band  <= result_next | (search_bit >> 1);
                            end else begin
                                band     <= chosen;
                                searched <= 1'b1;
                                if (search_fail)
                                    band_fail <= 1'b1;
                                if (preset_hold) begin
                                    state <= HOLD;
                                    timer <= 9'd0;
                                end else begin
                                    state           <= CLOSED;
                                    preset          <= 1'b0;
                                    restart_count   <= 1'b1;
                                    restart_monitor <= 1'b1;
                                end
                            end
                        end
                    HOLD:
                        if (timer == 9'd0 && !preset_hold) begin
                            state           <= CLOSED;
                            preset          <= 1'b0;
                            restart_count   <= 1'b1;
                            restart_monitor <= 1'b1;
                        end
                    CLOSED:
                        if (preset_hold) begin
                            state  <= HOLD;
                            preset <= 1'b1;
                            timer  <= 9'd0;
                        end else if (lock && cal_pending && cal_enable) begin
                            state   <= CAL_SETTLE;
                            timer   <= 9'(CAL_SETTLE_CYCLES);
                            step_up <= n_program <= 5'd15;
                        end
                    CAL_SETTLE:
                        if (timer == 9'd0) begin
                            state         <= CAL_FIRST;
                            restart_count <= 1'b1;
                        end
                    CAL_FIRST:
                        if (window_end) begin
                            state         <= CAL_SECOND;
                            restart_count <= 1'b1;
                        end
                    CAL_SECOND:
                        if (window_end)
                            state <= CAL_MATH;
                    CAL_MATH:
                        if (cal_result)
                            state <= CLOSED;
                    default: ;
                endcase
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            irq <= 1'b0;
        else
            irq <= lol || cal_fail || band_fail || n_error;
    end

    // read port
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            rdata <= 8'd0;
        else
            case (addr)
                ADDR_CTRL:   rdata <= {preset_time, preset_hold, 1'b0, force_code, force_band, cal_enable, enable};
                ADDR_NDIV:   rdata <= {3'd0, n_program};
                ADDR_BAND:   rdata <= {5'd0, band};
                ADDR_CODE:   rdata <= {1'b0, range, code};
                ADDR_STATUS: rdata <= {2'd0, n_error, band_fail, cal_fail, cal_done, lol, lock};
                ADDR_CAL_DL: rdata <= cal_d[7:0];
                ADDR_CAL_DH: rdata <= cal_d[15:8];
                default:     rdata <= cal_tz;
            endcase
    end

endmodule
