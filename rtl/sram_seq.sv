`timescale 1ns / 1ps

// Access sequencer of the SRAM macro, with its retention sleep. A rising edge that sees REQ and
// READY both high starts one access of eight edges (edge 0 to edge 7), with READY low from edge 0
// until edge 7, and read data on DOUT is valid from edge 5 of a read until edge 4 of the next read
// or until ISO rises. SLEEP at edge 7 raises ISO one edge later, SLEEP without REQ at an idle edge
// raises it at once, and SLP follows one edge after ISO if SLEEP is still high. The first edge that
// then sees SLEEP low drops SLP, or leaves it low if it never rose, and ISO falls and READY rises
// WAKE_CYCLES edges after that edge, as they do after reset is released.
module sram_seq #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REQ,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        SLEEP,
    output logic [3:0]  A,
    output logic [15:0] DIN,
    output logic        PCH_B,
    output logic        WLE,
    output logic        RDE,
    output logic        WRE,
    output logic        SAE,
    output logic        SLP,
    output logic        ISO,
    output logic        READY
);

    localparam int WAKE_BITS = $clog2(WAKE_CYCLES + 1);

    logic [2:0]           next_edge;
    logic                 write;
    logic                 waking;
    logic [WAKE_BITS-1:0] wake_count;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            next_edge  <= 3'd0;
            write      <= 1'b0;
            A          <= 4'd0;
            DIN        <= 16'd0;
            PCH_B      <= 1'b0;
            WLE        <= 1'b0;
            RDE        <= 1'b0;
            WRE        <= 1'b0;
            SAE        <= 1'b0;
            SLP        <= 1'b0;
            ISO        <= 1'b1;
            READY      <= 1'b0;
            waking     <= 1'b1;
            wake_count <= '0;
        end else if (READY) begin
            // READY is never high with ISO, so it is tested first to keep ISO out of the decode of
            // REQ into the register enables, the slowest path.
            if (REQ) begin
                READY     <= 1'b0;
                next_edge <= 3'd1;
                write     <= WE;
                A         <= ADDR;
                // DIN changes only for writes, so reads do not toggle the data inputs of the macro.
                if (WE)
                    DIN <= WDATA;
            end else if (SLEEP) begin
                ISO   <= 1'b1;
                READY <= 1'b0;
            end
        end else if (ISO) begin
            // sleep and wake
            if (waking) begin
                if (wake_count == WAKE_BITS'(WAKE_CYCLES - 1)) begin
                    ISO        <= 1'b0;
                    READY      <= 1'b1;
                    waking     <= 1'b0;
                    wake_count <= '0;
                end else
                    wake_count <= wake_count + 1'b1;
            end else begin
                SLP    <= SLEEP;
                waking <= !SLEEP;
            end
        end else begin
            next_edge <= next_edge + 3'd1;
            case (next_edge)
                3'd1: begin
                    PCH_B <= 1'b1;
                    RDE   <= !write;
                    WRE   <= write;
                end
                3'd2: WLE <= 1'b1;
                3'd4: if (!write) begin
                    SAE <= 1'b1;
                    WLE <= 1'b0;
                end
                3'd5: if (write) begin
                    WLE <= 1'b0;
                end else begin
                    SAE <= 1'b0;
                    RDE <= 1'b0;
                end
                3'd6: if (write)
                    WRE <= 1'b0;
                else
                    PCH_B <= 1'b0;
                3'd7: begin
                    PCH_B <= 1'b0;
                    READY <= !SLEEP;
                end
                // The counter wraps here only when edge 7 saw SLEEP and kept READY low.
                3'd0: ISO <= 1'b1;
                default: ;
            endcase
        end
    end

endmodule
