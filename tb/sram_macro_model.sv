`timescale 1ns / 1ps

// Behavioural model of the SRAM macro for the logic benches
module sram_macro_model #(
    // least time that a read word-line must pull the bit-lines before SAE
    parameter real SIGNAL_NS = 4.0
) (
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    input  logic        PCH_B,
    input  logic        WLE,
    input  logic        RDE,
    input  logic        WRE,
    input  logic        SAE,
    output logic [15:0] DOUT
);

    localparam int NONE = -1;
    localparam int MIXED = -2;

    logic [15:0] memory [16];
    logic [15:0] decision;
    logic        previous_sae;

    // bit-line state: the word that pulls the bit-lines and for how long since precharge let go
    int          source;
    logic        reading;
    logic [3:0]  read_address;
    realtime     open_time;
    realtime     signal_ns;

    initial begin
        DOUT         = 'x;
        decision     = 'x;
        previous_sae = 1'bx;
        source       = MIXED;
        reading      = 1'b0;
        read_address = 4'd0;
        open_time    = 0.0;
        signal_ns    = 0.0;
    end

    task automatic update();
        logic unknown_controls;
        logic read_open;
        realtime developed;

        // Icarus 13 gives $isunknown of a concatenation as 1, so unknown bits are found by a
        // reduction XOR.
        unknown_controls = (^{PCH_B, WLE, RDE, WRE}) === 1'bx;
        read_open = (WLE === 1'b1) && (RDE === 1'b1) && (WRE === 1'b0) && (PCH_B === 1'b1);

        // read word-line closes or moves to another row
        if (reading && (!read_open || A !== read_address)) begin
            signal_ns = signal_ns + ($realtime - open_time);
            reading   = 1'b0;
        end

        // precharge
        if (unknown_controls)
            source = MIXED;
        else if (PCH_B === 1'b0) begin
            source    = NONE;
            signal_ns = 0.0;
        end

        // write, with WRE winning over RDE as in the word-line driver
        if (WLE !== 1'b0 && WRE !== 1'b0) begin
            if ((^A) === 1'bx) begin
                for (int word = 0; word < 16; word++)
                    memory[word] = 'x;
            end else if (WLE === 1'b1 && WRE === 1'b1 && PCH_B === 1'b1)
                memory[A] = DIN;
            else
                memory[A] = 'x;
            source = MIXED;
        end

        // read word-line opens
        if (read_open && !reading) begin
            if ((^A) === 1'bx)
                source = MIXED;
            else if (source == NONE)
                source = int'(A);
            else if (source != int'(A))
                source = MIXED;
            reading      = 1'b1;
            read_address = A;
            open_time    = $realtime;
        end

        // DOUT of the sense amplifiers is unknown from SAE's rise until its fall, and the latch
        // then holds the decision until the next SAE, so the data is valid only in the window
        // that the access sequence promises.
        if (SAE === 1'b1 && previous_sae !== 1'b1) begin
            developed = signal_ns + (reading ? $realtime - open_time : 0.0);
            if (PCH_B === 1'b1 && WRE === 1'b0 && source >= 0 && developed >= SIGNAL_NS - 0.001)
                decision = memory[source];
            else
                decision = 'x;
            DOUT = 'x;
        end else if (SAE === 1'b0 && previous_sae === 1'b1)
            DOUT = decision;
        else if (SAE !== 1'b0 && SAE !== 1'b1) begin
            decision = 'x;
            DOUT     = 'x;
        end
        previous_sae = SAE;
    endtask

    // Act only once every control of one clock edge has arrived, because controls that change
    // on the same edge (WLE falling as A is reset, for example) must not be seen one at a time.
    always @(A or DIN or PCH_B or WLE or RDE or WRE or SAE) begin
        #0;
        update();
    end

endmodule
