`timescale 1ns / 1ps

module lethe_ctrl_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [7:0]  wdata = 8'd0;
    logic        we = 1'b0;
    logic [7:0]  rdata;
    logic [33:0] sample = '0;
    logic        take = 1'b0;
    logic        en;
    logic [4:0]  n;
    logic [2:0]  band;
    logic [5:0]  code;
    logic        range, preset, count_en, count_rst, irq, lock;
    logic [3:0]  dither;

    lethe_ctrl dut (
        .ref_clk, .rst_n, .addr, .wdata, .we, .rdata, .sample, .take,
        .en, .n, .band, .code, .range, .preset, .count_en, .count_rst, .dither, .irq, .lock
    );

    always #10 ref_clk = !ref_clk;

    int failures = 0;
    int cycle = 0;

    always @(posedge ref_clk)
        cycle++;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got !== want) begin
            $display("FAIL %s: got %0d, want %0d at cycle %0d", what, got, want, cycle);
            failures++;
        end
    endtask

    task automatic check_range(input string what, input real got, input real low, input real high);
        if (!(got >= low && got <= high)) begin
            $display("FAIL %s: got %0.4g, want %0.4g to %0.4g at cycle %0d", what, got, low, high, cycle);
            failures++;
        end
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        addr = address;
        @(negedge ref_clk);
        data = rdata;
    endtask

    task automatic run_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // prescaler and capture
    // copies count one edge past the strobe, and on every other cycle the copy within a sixth of
    // its own edge reads a period high; the gray field of a copy whose johnson state has just
    // wrapped reads the old count, which the late copy four periods on corrects
    logic       seam_high = 1'b0;
    logic [2:0] ring_phases [6] = '{3'b011, 3'b001, 3'b101, 3'b100, 3'b110, 3'b010};

    function automatic logic [7:0] johnson_code(input logic [3:0] state);
        johnson_code = state <= 4'd8 ? 8'((9'd1 << state) - 9'd1) : 8'(8'hff << (state - 4'd8));
    endfunction

    function automatic logic [4:0] gray_code(input logic [4:0] value);
        gray_code = value ^ (value >> 1);
    endfunction

    function automatic logic [12:0] copy_code(input logic [8:0] periods, input logic stale);
        logic [4:0] count;
        count = periods[8:4] - ((stale && periods[3:0] <= 4'd1) ? 5'd1 : 5'd0);
        copy_code = {gray_code(count), johnson_code(periods[3:0])};
    endfunction

    function automatic logic [33:0] sample_word(input int fine, input logic [8:0] rising, input logic [8:0] falling,
                                                input logic stale);
        logic [8:0] late;
        late = rising + 9'd4;
        sample_word = {gray_code(late[8:4]), copy_code(falling, stale), copy_code(rising, stale), ring_phases[fine]};
    endfunction

    function automatic logic [33:0] count_sample(input longint sixths, input logic seam, input logic stale);
        logic [8:0] periods, rising, falling;
        int         fine;
        periods = 9'(sixths / 6);
        fine    = int'(sixths % 6);
        rising  = periods + 9'd2;
        falling = periods + (fine < 3 ? 9'd1 : 9'd2);
        if (seam && (fine == 5 || fine == 0))
            rising = rising + 9'd1;
        if (seam && (fine == 2 || fine == 3))
            falling = falling + 9'd1;
        count_sample = sample_word(fine, rising, falling, stale);
    endfunction

    // plant
    // rate mode: a fixed count rate in 1/32 periods a cycle and one-off phase steps in sixths;
    // loop mode: a charge-pump loop with the planned filter, eight bands and a linear tuning curve
    localparam real T_REF = 20e-9;
    localparam real R_FILTER = 10e3, C1 = 31.7e-12, C2 = 3.3e-12;
    localparam real V_PRESET = 0.83, V_LOW = 0.05, V_HIGH = 1.75;

    logic   loop_mode = 1'b0;
    logic   drive_plant = 1'b1;
    logic   stale_gray = 1'b1;
    int     rate = 0;
    int     phase_step = 0;
    longint rate_phase = 0;

    real    band_top = 1300e6, band_ratio = 0.85, gain = 0.55, f_ceiling = 1e12, f_floor = 0.0;
    real    strobe_delay = 1e-9, dither_step = 25e-12;
    real    vco_phase = 0.0, v1 = V_PRESET, v2 = V_PRESET, next_fb = 0.0, reset_phase = 0.0;
    real    charge_scale = 1.0;
    logic [3:0] strobe_dither = 4'd0;
    logic   counter_reset = 1'b1;

    function automatic real band_frequency(input int b, input real v);
        real f;
        f = band_top * band_ratio ** b * (1.0 + gain * (v - V_PRESET));
        band_frequency = f > f_ceiling ? f_ceiling : f < f_floor ? f_floor : f;
    endfunction

    function automatic real pump_current();
        pump_current = 0.75e-6 * code * (range ? 2.0 : 1.0) * charge_scale;
    endfunction

    real frequency, error_time, charge, total, difference, tau, decay, v2_mean, strobe_phase, periods_done;

    always @(negedge ref_clk) begin
        if (!loop_mode) begin
            // the strobe of the cycle that began at the last rising edge
            if (counter_reset)
                rate_phase = 0;
            rate_phase += 6 * rate + 32 * phase_step;
            phase_step  = 0;
            seam_high   = !seam_high;
            if (drive_plant) begin
                sample = count_sample(count_rst ? 0 : rate_phase / 32, seam_high, stale_gray);
                take   = count_en;
            end
            counter_reset = count_rst;
        end else begin
            frequency = en ? band_frequency(band, v2) : 0.0;

            // the strobe launched at the last rising edge, with the dither set the edge before
            strobe_phase = vco_phase + frequency * (strobe_delay + dither_step * strobe_dither);
            seam_high    = !seam_high;
            if (drive_plant) begin
                sample = count_sample(count_rst ? 0 : longint'($floor(6.0 * (strobe_phase - reset_phase))),
                                      seam_high, stale_gray);
                take   = count_en;
            end
            strobe_dither = dither;

            // detector at the last rising edge; the divider starts a count of n at each feedback edge
            if (preset) begin
                v1      = V_PRESET;
                v2      = V_PRESET;
                next_fb = vco_phase + n;
            end else if (frequency > 0.0) begin
                error_time = (next_fb - vco_phase) / frequency;
                error_time = error_time > T_REF ? T_REF : error_time < -T_REF ? -T_REF : error_time;
                charge     = pump_current() * error_time;
                v2        += charge / C2;
                next_fb   += n;
            end

            // filter over one cycle: the charge on C1 and C2 is kept and their difference decays
            tau        = R_FILTER * C1 * C2 / (C1 + C2);
            decay      = $exp(-T_REF / tau);
            total      = C1 * v1 + C2 * v2;
            difference = v2 - v1;
            v2_mean    = total / (C1 + C2) + difference * C1 / (C1 + C2) * tau * (1.0 - decay) / T_REF;
            difference = difference * decay;
            v1         = (total - C2 * difference) / (C1 + C2);
            v2         = v1 + difference;
            v2         = v2 > V_HIGH ? V_HIGH : v2 < V_LOW ? V_LOW : v2;
            v1         = v1 > V_HIGH ? V_HIGH : v1 < V_LOW ? V_LOW : v1;

            periods_done = en ? band_frequency(band, v2_mean) * T_REF : 0.0;
            vco_phase   += periods_done;
            if (count_rst)
                reset_phase = vco_phase;
        end
    end

    // loop settings: a target frequency that band b holds at the preset, ratio of the neighbours
    // and a normalised gain, so that the pump current for 2.5 MHz is known
    localparam real K_TARGET = 3.052e13;

    function automatic real current_for_target(input int n_value, input int b);
        current_for_target = K_TARGET * n_value * (C1 + C2) / (band_frequency(b, V_PRESET) * gain);
    endfunction

    function automatic real applied_current();
        applied_current = 0.75e-6 * code * (range ? 2.0 : 1.0);
    endfunction

    task automatic use_loop(input real top);
        loop_mode = 1'b1;
        band_top  = top;
    endtask

    logic [7:0] status;

    task automatic wait_status(input int bit_index, input int cycles, output logic seen);
        seen = 1'b0;
        repeat (cycles / 2) begin
            read_register(4, status);
            if (status[bit_index]) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_lock(input int cycles, output logic seen);
        seen = 1'b0;
        repeat (cycles) begin
            @(posedge ref_clk);
            #1;
            if (lock) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    // cold start with calibration, checking the band, lock and the calibrated current
    task automatic cold_start(input int n_value, input int want_band, input real tolerance, input int passes = 1);
        logic seen;
        real  target;
        if (n_value != 20)
            write_register(1, 8'(n_value));
        write_register(0, 8'h03);
        repeat (passes) begin
            wait_status(2, 3000, seen);
            check($sformatf("cal_done at n = %0d", n_value), seen, 1);
            write_register(4, 8'h04);
        end
        run_cycles(2);
        check("band", band, want_band);
        read_register(4, status);
        check("no cal_fail", status[3], 0);
        check("no band_fail", status[4], 0);
        check("no lol", status[1], 0);
        wait_lock(300, seen);
        check("relocked", seen, 1);
        target = current_for_target(n_value, want_band) / charge_scale;
        check_range($sformatf("current against the one for 2.5 MHz at n = %0d", n_value),
                    applied_current() / target, 1.0 - tolerance, 1.0 + tolerance);
        $display("n %0d band %0d code %0d range %0d current %0.2f uA target %0.2f uA cycle %0d",
                 n_value, band, code, range, 1e6 * applied_current(), 1e6 * target, cycle);
    endtask

    logic [7:0]  value;
    string       test_case;
    int          n_value;
    logic [31:0] outputs;
    logic [7:0]  illegal_n [3] = '{8'd9, 8'd21, 8'd36};

    int off_windows, lol_cycle, start_cycle;
    int limit_steps [12] = '{6, 25, 7, -25, -6, 24, -7, -24, 1, 11, -5, -13};

    // 1 % slow, or three periods a window fast
    function automatic int off_rate(input string test_case, input int n);
        off_rate = test_case.substr(0, 3) == "slow" ? (32 * n * 99 + 50) / 100 : 32 * n + 3;
    endfunction

    function automatic int rate_error(input int rate, input int n);
        rate_error = rate > 32 * n ? rate - 32 * n : 32 * n - rate;
    endfunction

    // rate mode: the band forced and preset_time 3, so the loop closes at once and counts at rate
    task automatic start_at_rate(input int count_rate);
        if (n_value != 20)
            write_register(1, 8'(n_value));
        rate = count_rate;
        write_register(0, 8'hc5);
    endtask

    // the first window is judged 40 cycles after the edge that takes the write closing the loop
    localparam int FIRST_WINDOW = 40;

    task automatic lock_at_rate();
        start_at_rate(32 * n_value);
        fork
            @(posedge lock);
            run_cycles(FIRST_WINDOW + 32 * 5);
        join_any
        disable fork;
        check("locked", lock, 1);
    endtask

    // fine state, rising copy, falling copy, late gray count, count in sixths; in the first eight
    // the other copy would read a period off, and in the last four the copy's gray field is stale
    int decode_cases [18][5] = '{
        '{0, 41, 42, 2, 246},
        '{1, 41, 42, 2, 235},
        '{2, 41, 42, 2, 236},
        '{3, 42, 42, 2, 243},
        '{4, 42, 42, 2, 244},
        '{5, 42, 42, 2, 245},
        '{0, 42, 42, 2, 246},
        '{5, 41, 42, 2, 245},
        '{0, 0, 0, 0, 3066},
        '{5, 0, 1, 0, 3071},
        '{2, 95, 300, 5, 560},
        '{2, 96, 300, 6, 566},
        '{3, 148, 7, 9, 879},
        '{3, 164, 7, 10, 975},
        '{2, 17, 300, 1, 92},
        '{1, 32, 300, 2, 181},
        '{0, 40, 48, 3, 282},
        '{4, 113, 200, 7, 670}
    };

    assign outputs = {rdata, en, n, band, code, range, preset, count_en, count_rst, dither, irq, lock};

    string vcd_path;

    initial
        if ($value$plusargs("vcd+%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, dut);
        end

    initial begin
        if (!$value$plusargs("case=%s", test_case))
            test_case = "reset";
        if (!$value$plusargs("n=%d", n_value))
            n_value = 20;

        #25 rst_n = 1'b1;
        run_cycles(2);

        if (test_case == "reset") begin
            if ($isunknown(outputs)) begin
                $display("FAIL unknown output after reset: %b", outputs);
                failures++;
            end
            check("en", en, 0);
            check("n", n, 20);
            check("band", band, 4);
            check("code", code, 32);
            check("range", range, 1);
            check("preset", preset, 1);
            check("count_en", count_en, 0);
            check("count_rst", count_rst, 1);
            check("dither", dither, 0);
            check("irq", irq, 0);
            check("lock", lock, 0);
            read_register(0, value); check("CTRL", value, 8'h00);
            read_register(1, value); check("NDIV", value, 8'd20);
            read_register(2, value); check("BAND", value, 8'd4);
            read_register(3, value); check("CODE", value, 8'h60);
            read_register(4, value); check("STATUS", value, 8'h00);
            read_register(5, value); check("CAL_D low", value, 8'h00);
            read_register(6, value); check("CAL_D high", value, 8'h00);
            read_register(7, value); check("CAL_TZ", value, 8'h00);
            if ($isunknown(outputs)) begin
                $display("FAIL unknown output after the reads: %b", outputs);
                failures++;
            end
        end else if (test_case == "n_range") begin
            foreach (illegal_n[i]) begin
                write_register(1, illegal_n[i]);
                run_cycles(1);
                check("n kept", n, 20);
                read_register(4, value);
                check("n_error set", value[5], 1);
                check("irq", irq, 1);
                write_register(4, 8'h20);
                run_cycles(2);
                read_register(4, value);
                check("n_error cleared", value[5], 0);
            end
            write_register(1, 8'd10);
            run_cycles(2);
            check("n = 10", n, 10);
            write_register(1, 8'd20);
            run_cycles(2);
            check("n = 20", n, 20);
            read_register(4, value);
            check("no n_error", value[5], 0);
        end else if (test_case == "lock_exact" || test_case == "lock_minus1" || test_case == "lock_plus1"
                 || test_case == "lock_plus2") begin
            start_at_rate(32 * n_value + (test_case == "lock_minus1" ? -1 : test_case == "lock_plus1" ? 1
                                          : test_case == "lock_plus2" ? 2 : 0));
            run_cycles(FIRST_WINDOW + 32 * 5);
            read_register(4, value);
            check("locked", value[0], test_case != "lock_plus2");
            check("lock", lock, test_case != "lock_plus2");
            check("lol", value[1], 0);
            check("preset", preset, 0);

            // two periods off holds lock back and, once blanking ends, raises lol after eight
            // windows; one period off never does
            run_cycles(32 * 24);
            check("lock held", lock, test_case != "lock_plus2");
            read_register(4, value);
            check("lol later", value[1], test_case == "lock_plus2");
        end else if (test_case == "lol") begin
            lock_at_rate();
            rate = 32 * n_value + 10;
            run_cycles(32 * 3 + 2);
            check("lock lost", lock, 0);
            read_register(4, value);
            check("lol", value[1], 1);
            check("irq", irq, 1);
            check("preset again", preset, 1);
            rate = 32 * n_value;
            run_cycles(32 * 6);
            read_register(4, value);
            check("lol sticky", value[1], 1);
            write_register(4, 8'h02);
            run_cycles(2);
            read_register(4, value);
            check("lol cleared", value[1], 0);
        end else if (test_case == "slow_locked" || test_case == "fast_locked") begin
            lock_at_rate();

            // off frequency from the window after the one that declared lock
            rate = off_rate(test_case, n_value);
            off_windows = rate_error(rate, n_value) > 4 ? 2 : 8;
            repeat (32 * off_windows - 1) @(posedge ref_clk);
            #1;
            check("lock before the last window", lock, 1);
            check("irq before the last window", irq, 0);
            @(posedge ref_clk);
            #1;
            check("lock after the last window", lock, 0);
            @(posedge ref_clk);
            #1;
            check("irq", irq, 1);
            read_register(4, value);
            check("lol", value[1], 1);
            check("locked", value[0], 0);
        end else if (test_case == "slow_acquire" || test_case == "fast_acquire") begin
            start_at_rate(off_rate(test_case, n_value));
            start_cycle = cycle;

            // blanking ends 502 cycles after the write, so the first unblanked window closes at
            // FIRST_WINDOW + 32 x 15; more than four periods off raises lol there, less seven
            // windows later
            lol_cycle = FIRST_WINDOW + 32 * 15 + (rate_error(rate, n_value) > 4 ? 0 : 32 * 7);
            while (cycle - start_cycle < lol_cycle - 1) begin
                @(posedge ref_clk);
                #1;
                if (lock || irq) begin
                    $display("FAIL lock %b irq %b at cycle %0d, before %0d", lock, irq, cycle - start_cycle,
                             lol_cycle);
                    failures++;
                    break;
                end
            end
            run_cycles(3);
            #1;
            check("irq", irq, 1);
            read_register(4, value);
            check("lol", value[1], 1);
            check("locked", value[0], 0);
        end else if (test_case == "cold_start") begin
            // band 3 holds the target frequency at the preset
            use_loop(50e6 * n_value / 0.85 ** 3);
            cold_start(n_value, 3, 0.15);
            read_register(5, value);
            read_register(6, value);
        end else if (test_case == "low_gain") begin
            // a pump at 0.45 of its nominal current starts the loop at about half the target gain,
            // which takes a second calibration
            use_loop(50e6 * n_value / 0.85 ** 3);
            charge_scale = 0.45;
            cold_start(n_value, 3, 0.06, 2);
            check_range("cold start cycles", cycle, 1500, 2500);
`ifndef GATE_LEVEL
        end else if (test_case == "decode") begin
            // white-box check of the decoded count, fine state, both copies and the late gray count
            drive_plant = 1'b0;
            foreach (decode_cases[i]) begin
                sample = {gray_code(5'(decode_cases[i][3])),
                          copy_code(9'(decode_cases[i][2]), 1'b1), copy_code(9'(decode_cases[i][1]), 1'b1),
                          ring_phases[decode_cases[i][0]]};
                #1;
                check($sformatf("decode %0d", i), 6 * dut.periods + dut.fine, decode_cases[i][4]);
            end
            // fine state 3, both copies at 42, as one word
            sample = 34'h0_03fc_1fe4;
            #1;
            check("decode word", 6 * dut.periods + dut.fine, 243);
        end else if (test_case == "window_limits") begin
            // white-box check of the window limits, one phase step in a window and
            // never two bad windows in a row
            lock_at_rate();
            foreach (limit_steps[i]) begin
                phase_step = limit_steps[i];
                do @(posedge ref_clk); while (!dut.window_taken);
                check($sformatf("good at %0d sixths", limit_steps[i]), dut.window_good,
                      limit_steps[i] >= -6 && limit_steps[i] <= 6);
                check($sformatf("bad at %0d sixths", limit_steps[i]), dut.window_bad,
                      limit_steps[i] > 24 || limit_steps[i] < -24);
            end
            #1;
            check("lock held", lock, 1);
            check("no lol", dut.lol, 0);
        end else if (test_case == "window_count") begin
            // white-box check of the window error, which the netlist does not keep by name
            start_at_rate(32 * n_value + 7);
            repeat (16 * 32) begin
                @(posedge ref_clk);
                if (dut.window_done)
                    check("window error", dut.window_error, 6 * 7);
            end
`endif
        end else begin
            $display("FAIL unknown case %s", test_case);
            failures++;
        end

        if (failures == 0)
            $display("PASS %s", test_case);
        $finish;
    end

endmodule
