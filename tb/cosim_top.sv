`timescale 1ns / 1ps

// Top level run by ngspice's d_cosim: the sequencer with its test host.
// The Icarus shim of d_cosim carries at most 32 bits in one port, so the
// outputs are split into the macro's controls and the host's status.
module cosim_top #(
    parameter int PROGRAM = 0
) (
    input  wire [17:0] bench_in,
    output wire [25:0] macro_out,
    output wire [8:0]  host_out
);

    wire        clk   = bench_in[17];
    wire        rst_n = bench_in[16];
    wire [15:0] dout  = bench_in[15:0];

    wire        req, we, ready, done;
    wire [3:0]  addr, a;
    wire [15:0] wdata, din;
    wire        pch_b, wle, rde, wre, sae;
    wire [7:0]  errors;

    sram_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .REQ(req), .WE(we), .ADDR(addr), .WDATA(wdata),
        .A(a), .DIN(din), .PCH_B(pch_b), .WLE(wle), .RDE(rde), .WRE(wre), .SAE(sae),
        .READY(ready)
    );

    sram_host #(.PROGRAM(PROGRAM)) host (
        .CLK(clk), .RST_N(rst_n), .READY(ready), .DOUT(dout),
        .REQ(req), .WE(we), .ADDR(addr), .WDATA(wdata), .DONE(done), .ERRORS(errors)
    );

    assign macro_out = {a, din, pch_b, wle, rde, wre, sae, ready};
    assign host_out  = {done, errors};

endmodule
