`timescale 1ns / 1ps

module lethe_ctrl_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [7:0]  wdata = 8'd0;
    logic        we = 1'b0;
    logic [7:0]  rdata;
    logic [28:0] sample = '0;
    logic        drive_model = 1'b1;
    logic        take = 1'b0;
    logic [4:0]  n;
    logic [2:0]  band;
    logic [5:0]  code;
    logic        range, preset, count_en, count_rst, irq, lock;
    logic [3:0]  dither;

    lethe_ctrl dut (
        .ref_clk, .rst_n, .addr, .wdata, .we, .rdata, .sample, .take, .fb(1'b0),
        .n, .band, .code, .range, .preset, .count_en, .count_rst, .dither, .irq, .lock
    );

    always #10 ref_clk = !ref_clk;

    int failures = 0;

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got !== want) begin
            $display("FAIL %s: got %0h, want %0h", what, got, want);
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

    // prescaler and capture model, rate in 1/32 vco periods per ref cycle, phase in
    // 1/192 periods, and a one-off phase step in sixths
    // on every other cycle the copy within a sixth of its own edge reads a period high
    int              rate = 0;
    int              phase_step = 0;
    longint          phase = 0;
    logic            seam_high = 1'b0;
    logic [2:0]      ring_phases [6] = '{3'b011, 3'b001, 3'b101, 3'b100, 3'b110, 3'b010};

    function automatic logic [7:0] johnson_code(input logic [3:0] state);
        johnson_code = state <= 4'd8 ? 8'((9'd1 << state) - 9'd1) : 8'(8'hff << (state - 4'd8));
    endfunction

    function automatic logic [12:0] copy_code(input logic [8:0] periods);
        copy_code = {periods[8:4] ^ (periods[8:4] >> 1), johnson_code(periods[3:0])};
    endfunction

    function automatic logic [28:0] sample_word(input int fine, input logic [8:0] rising, input logic [8:0] falling);
        sample_word = {copy_code(falling), copy_code(rising), ring_phases[fine]};
    endfunction

    always @(negedge ref_clk) begin
        longint     sixths;
        logic [8:0] periods, rising, falling;
        int         fine;

        phase     += 6 * rate + 32 * phase_step;
        phase_step = 0;
        sixths     = phase / 32;
        periods    = 9'(sixths / 6);
        fine       = int'(sixths % 6);
        rising     = periods + 9'd1;
        falling    = periods + (fine < 3 ? 9'd1 : 9'd2);
        seam_high  = !seam_high;
        if (seam_high && (fine == 5 || fine == 0))
            rising = rising + 9'd1;
        if (seam_high && (fine == 2 || fine == 3))
            falling = falling + 9'd1;
        if (drive_model) begin
            sample = sample_word(fine, rising, falling);
            take   = count_en;
        end
    end

    task automatic run_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask


    logic [7:0] value;
    string      test_case;
    int         n_value;
    logic [31:0] outputs;
    logic [7:0] illegal_n [3] = '{8'd9, 8'd21, 8'd36};

    int off_windows, lol_cycle;
    int limit_steps [12] = '{6, 25, 7, -25, -6, 24, -7, -24, 1, 11, -5, -13};

    // 1 % slow, or three periods a window fast
    function automatic int off_rate(input string test_case, input int n);
        off_rate = test_case.substr(0, 3) == "slow" ? (32 * n * 99 + 50) / 100 : 32 * n + 3;
    endfunction

    // enable at n_value with an exact count, and wait for lock
    task automatic lock_at_rate();
        if (n_value != 20)
            write_register(1, 8'(n_value));
        rate = 32 * n_value;
        write_register(0, 8'h01);
        fork
            @(posedge lock);
            run_cycles(16 + 2 + 32 * 6);
        join_any
        disable fork;
        check("locked", lock, 1);
    endtask

    function automatic int rate_error(input int rate, input int n);
        rate_error = rate > 32 * n ? rate - 32 * n : 32 * n - rate;
    endfunction

    // fine state, rising copy, falling copy, count in sixths; in the first eight
    // the other copy would read a period off
    int decode_cases [14][4] = '{
        '{0, 41, 42, 246},
        '{1, 41, 42, 241},
        '{2, 41, 42, 242},
        '{3, 42, 42, 249},
        '{4, 42, 42, 250},
        '{5, 42, 42, 245},
        '{0, 42, 42, 246},
        '{5, 41, 42, 245},
        '{0, 0, 0, 3066},
        '{5, 0, 1, 3071},
        '{2, 95, 300, 566},
        '{2, 96, 300, 572},
        '{3, 148, 7, 885},
        '{3, 164, 7, 981}
    };

    assign outputs = {rdata, n, band, code, range, preset, count_en, count_rst, dither, irq, lock};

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
            run_cycles(1);
            check("n = 10", n, 10);
            write_register(1, 8'd20);
            run_cycles(1);
            check("n = 20", n, 20);
            read_register(4, value);
            check("no n_error", value[5], 0);
        end else if (test_case == "lock_exact" || test_case == "lock_minus1" || test_case == "lock_plus1"
                 || test_case == "lock_plus2") begin
            if (n_value != 20)
                write_register(1, 8'(n_value));
            rate = 32 * n_value + (test_case == "lock_minus1" ? -1 : test_case == "lock_plus1" ? 1
                                   : test_case == "lock_plus2" ? 2 : 0);
            write_register(0, 8'h01);
            run_cycles(16 + 2 + 32 * 6);
            read_register(4, value);
            check("locked", value[0], test_case != "lock_plus2");
            check("lock", lock, test_case != "lock_plus2");
            check("lol", value[1], 0);
            check("preset", preset, 0);

            // two periods off holds lock back and, once blanking ends, raises lol
            // after eight windows; one period off never does
            run_cycles(32 * 24);
            check("lock held", lock, test_case != "lock_plus2");
            read_register(4, value);
            check("lol later", value[1], test_case == "lock_plus2");
        end else if (test_case == "lol") begin
            rate = 32 * n_value;
            write_register(0, 8'h01);
            run_cycles(16 + 2 + 32 * 6);
            check("lock", lock, 1);
            rate = 32 * n_value + 10;
            run_cycles(32 * 3 + 2);
            check("lock lost", lock, 0);
            read_register(4, value);
            check("lol", value[1], 1);
            check("irq", irq, 1);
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
            if (n_value != 20)
                write_register(1, 8'(n_value));
            rate = off_rate(test_case, n_value);
            write_register(0, 8'h01);

            // windows close 50 + 32 k cycles after the edge that sets enable, and
            // blanking ends 501 cycles after it, so the first unblanked window closes
            // at cycle 530; more than four periods off raises lol there, less
            // seven windows later
            lol_cycle = 530 + (rate_error(rate, n_value) > 4 ? 0 : 32 * 7);
            repeat (lol_cycle - 1) begin
                @(posedge ref_clk);
                #1;
                if (lock || irq) begin
                    $display("FAIL lock %b irq %b before cycle %0d at %0t", lock, irq, lol_cycle, $time);
                    failures++;
                    break;
                end
            end
            @(posedge ref_clk);
            @(posedge ref_clk);
            #1;
            check("irq", irq, 1);
            read_register(4, value);
            check("lol", value[1], 1);
            check("locked", value[0], 0);
`ifndef GATE_LEVEL
        end else if (test_case == "decode") begin
            // white-box check of the decoded count, fine state and both copies typed in
            drive_model = 1'b0;
            foreach (decode_cases[i]) begin
                sample = sample_word(decode_cases[i][0], 9'(decode_cases[i][1]), 9'(decode_cases[i][2]));
                #1;
                check($sformatf("decode %0d", i), 6 * dut.periods + dut.fine, decode_cases[i][3]);
            end
            // fine state 3, both copies at 42, as one word
            sample = 29'h03fc_1fe4;
            #1;
            check("decode word", 6 * dut.periods + dut.fine, 249);
        end else if (test_case == "window_limits") begin
            // white-box check of the window limits, one phase step in a window and
            // never two bad windows in a row
            lock_at_rate();
            foreach (limit_steps[i]) begin
                phase_step = limit_steps[i];
                do @(posedge ref_clk); while (!dut.window_done);
                check($sformatf("good at %0d sixths", limit_steps[i]), dut.window_good,
                      limit_steps[i] >= -6 && limit_steps[i] <= 6);
                check($sformatf("bad at %0d sixths", limit_steps[i]), dut.window_bad,
                      limit_steps[i] > 24 || limit_steps[i] < -24);
            end
            #1;
            check("lock held", lock, 1);
            check("no lol", dut.lol, 0);
        end else if (test_case == "window_count") begin
            if (n_value != 20)
                write_register(1, 8'(n_value));
            rate = 32 * n_value + 7;
            write_register(0, 8'h01);
            // white-box check of the window sum, which the netlist does not keep by name
            repeat (16 * 32) begin
                @(posedge ref_clk);
                if (dut.window_done)
                    check("window count", dut.window_next, rate);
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
