`timescale 1ns / 1ps

// the icarus shim of d_cosim holds at most 32 bits per port, so the 49 input bits take two
// vectors, and irq, which nothing in the loop reads, is left out to keep the outputs in one;
// in bit order the inputs run ref_clk, rst_n, we, addr, wdata, take, sample[33] ... sample[0]
module lethe_ctrl_cosim (
    input  logic [31:0] control,
    input  logic [16:0] sample_low,
    output logic [31:0] outputs
);

    logic        ref_clk, rst_n, we, take;
    logic [2:0]  addr;
    logic [7:0]  wdata, rdata;
    logic [33:0] sample;
    logic        en, range, preset, count_en, count_rst, irq, lock;
    logic [4:0]  n;
    logic [2:0]  band;
    logic [5:0]  code;
    logic [3:0]  dither;

    assign {ref_clk, rst_n, we, addr, wdata, take, sample[33:17]} = control;
    assign sample[16:0] = sample_low;
    assign outputs = {rdata, en, lock, dither, count_rst, count_en, preset, range, code, band, n};

    lethe_ctrl dut (
        .ref_clk, .rst_n, .addr, .wdata, .we, .rdata, .sample, .take,
        .en, .n, .band, .code, .range, .preset, .count_en, .count_rst, .dither, .irq, .lock
    );

    // activity for the power estimate, only with +vcd+FILE
    // ngspice reads an = inside sim_args as a parameter, so the plusarg uses + instead
    string vcd_path;

    initial
        if ($value$plusargs("vcd+%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, dut);
        end

endmodule
