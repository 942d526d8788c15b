`timescale 1ns / 1ps

// Reset test of the sequencer: unknown output bits after reset, before any request
module sram_seq_reset_tb;

    localparam realtime PERIOD = 2.0;
    localparam int RESET_CYCLES = 3;
    localparam int SAMPLES = 4;
    localparam int OUTPUT_BITS = 28;

    // RST_N starts high so that the registers hold their unknown start values until the reset.
    // The data inputs stay unknown throughout, because nothing may be latched without a request.
    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        REQ = 1'b0;
    logic        SLEEP = 1'b0;
    logic        WE = 1'bx;
    logic [3:0]  ADDR = 4'bxxxx;
    logic [15:0] WDATA = 16'hxxxx;

    wire  [3:0]  A;
    wire  [15:0] DIN;
    wire         PCH_B, WLE, RDE, WRE, SAE, SLP, ISO, READY;

    sram_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .REQ(REQ), .WE(WE), .ADDR(ADDR), .WDATA(WDATA), .SLEEP(SLEEP),
        .A(A), .DIN(DIN), .PCH_B(PCH_B), .WLE(WLE), .RDE(RDE), .WRE(WRE), .SAE(SAE),
        .SLP(SLP), .ISO(ISO), .READY(READY)
    );

    always #(PERIOD / 2) CLK = !CLK;

    function automatic int unknown_bits();
        logic [OUTPUT_BITS-1:0] outputs;
        int count;

        outputs = {A, DIN, PCH_B, WLE, RDE, WRE, SAE, SLP, ISO, READY};
        count = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    int unknowns = 0;
    int unknowns_before_reset;
    int samples = 0;

    initial begin
        repeat (2) @(negedge CLK);
        unknowns_before_reset = unknown_bits();

        #(PERIOD / 8);
        RST_N = 1'b0;
        repeat (RESET_CYCLES) @(negedge CLK);
        #(PERIOD / 8);
        RST_N = 1'b1;

        // just after release, then a quarter period after each of the next edges
        #(PERIOD / 16);
        unknowns += unknown_bits();
        samples++;
        repeat (SAMPLES) begin
            @(posedge CLK);
            #(PERIOD / 4);
            unknowns += unknown_bits();
            samples++;
        end

        // An output bit that is known before reset could hide a register without reset, so such a
        // run must not pass.
        $display("unknown output bits before reset = %0d of %0d, samples after reset = %0d",
                 unknowns_before_reset, OUTPUT_BITS, samples);
        if (unknowns_before_reset != OUTPUT_BITS)
            $fatal(1, "%0d output bits were known before reset",
                   OUTPUT_BITS - unknowns_before_reset);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
