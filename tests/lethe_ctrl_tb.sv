`timescale 1ns / 1ps

module lethe_ctrl_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  addr = 3'd0;
    logic [7:0]  wdata = 8'd0;
    logic        we = 1'b0;
    logic [7:0]  rdata;
    logic [28:0] sample = '0;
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

    // prescaler and capture model, rate in 1/32 vco periods per ref cycle
    int unsigned rate = 0;
    longint unsigned phase = 0;

    function automatic logic [7:0] johnson_code(input logic [3:0] state);
        johnson_code = state <= 4'd8 ? 8'((9'd1 << state) - 9'd1) : 8'(8'hff << (state - 4'd8));
    endfunction

    always @(negedge ref_clk) begin
        logic [8:0] periods;
        phase += rate;
        periods = 9'(phase / 32);
        sample = {13'd0, periods[8:4] ^ (periods[8:4] >> 1), johnson_code(periods[3:0]), 3'd0};
        take   = count_en;
    end

    task automatic run_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    logic [7:0] value;
    string      test_case;
    int         n_value;
    logic [31:0] outputs;
    logic [7:0] illegal_n [3] = '{8'd9, 8'd21, 8'd36};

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
        end else if (test_case == "lock_exact" || test_case == "lock_minus1" || test_case == "lock_plus2") begin
            if (n_value != 20)
                write_register(1, 8'(n_value));
            rate = 32 * n_value + (test_case == "lock_minus1" ? -1 : test_case == "lock_plus2" ? 2 : 0);
            write_register(0, 8'h01);
            run_cycles(16 + 2 + 32 * 6);
            read_register(4, value);
            check("locked", value[0], test_case != "lock_plus2");
            check("lock", lock, test_case != "lock_plus2");
            check("lol", value[1], 0);
            check("preset", preset, 0);
            run_cycles(32 * 16);
            check("lock held", lock, test_case != "lock_plus2");
            read_register(4, value);
            check("lol later", value[1], 0);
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
`ifndef GATE_LEVEL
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
