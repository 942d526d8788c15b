`timescale 1ns / 1ps

// Access sequencer of the SRAM macro. READY is high whenever the next rising
// edge of CLK can accept a request, idle after reset included, and a rising
// edge that sees REQ and READY both high starts one access of eight edges
// (edge 0 to edge 7), with READY low from edge 0 and high again from edge 7.
// Read data on the macro's DOUT is valid from edge 5 of a read until edge 4
// of the next read.
module sram_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REQ,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    output logic [3:0]  A,
    output logic [15:0] DIN,
    output logic        PCH_B,
    output logic        WLE,
    output logic        RDE,
    output logic        WRE,
    output logic        SAE,
    output logic        READY
);

    logic [2:0] next_edge;
    logic       write;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            next_edge <= 3'd0;
            write     <= 1'b0;
            A         <= 4'd0;
            DIN       <= 16'd0;
            PCH_B     <= 1'b0;
            WLE       <= 1'b0;
            RDE       <= 1'b0;
            WRE       <= 1'b0;
            SAE       <= 1'b0;
            READY     <= 1'b1;
        end else if (READY) begin
            // edge 0
            if (REQ) begin
                READY     <= 1'b0;
                next_edge <= 3'd1;
                write     <= WE;
                A         <= ADDR;
                // DIN changes only for writes, so reads do not toggle the data inputs of the macro.
                if (WE)
                    DIN <= WDATA;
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
                    READY <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
