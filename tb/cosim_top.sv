`timescale 1ns / 1ps

// Top level run by ngspice's d_cosim: the sequencer with its test host.
// The Icarus shim of d_cosim carries at most 32 bits in one port, so the
// outputs are split into the macro's controls and the host's status.
module cosim_top #(
    parameter int PROGRAM = 0
) (
    input  wire [17:0] bench_in,
    output wire [27:0] macro_out,
    output wire [8:0]  host_out
);

    wire        clk   = bench_in[17];
    wire        rst_n = bench_in[16];
    wire [15:0] dout  = bench_in[15:0];

    wire        req, we, ready, done, sleep;
    wire [3:0]  addr, a;
    wire [15:0] wdata, din;
    wire        pch_b, wle, rde, wre, sae, slp, iso;
    wire [7:0]  errors;

    sram_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .REQ(req), .WE(we), .ADDR(addr), .WDATA(wdata), .SLEEP(sleep),
        .A(a), .DIN(din), .PCH_B(pch_b), .WLE(wle), .RDE(rde), .WRE(wre), .SAE(sae),
        .SLP(slp), .ISO(iso), .READY(ready)
    );

    sram_host #(.PROGRAM(PROGRAM)) host (
        .CLK(clk), .RST_N(rst_n), .READY(ready), .SLP(slp), .DOUT(dout),
        .REQ(req), .WE(we), .ADDR(addr), .WDATA(wdata), .SLEEP(sleep), .DONE(done), .ERRORS(errors)
    );

    assign macro_out = {a, din, pch_b, wle, rde, wre, sae, slp, iso, ready};
    assign host_out  = {done, errors};

endmodule
