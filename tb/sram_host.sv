`timescale 1ns / 1ps

// Test host of the cosimulated macro benches. It issues a fixed list of
// accesses to the sequencer and checks every read on the first rising edge
// that sees READY high after the read started (edge 8 counted from the read's
// edge 0, which is also edge 0 of a back-to-back access). ERRORS counts the
// wrong or unknown DOUT bits and saturates at 255, and DONE rises one edge
// after the last check.
module sram_host #(
    parameter int PROGRAM = 0
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        READY,
    input  logic [15:0] DOUT,
    output logic        REQ,
    output logic        WE,
    output logic [3:0]  ADDR,
    output logic [15:0] WDATA,
    output logic        DONE,
    output logic [7:0]  ERRORS
);

    // access list as {write, address, data}
    localparam int FUNC_COUNT = 8;
    localparam int READ_COUNT = 8;
    localparam int COUNT = (PROGRAM == 0) ? FUNC_COUNT : READ_COUNT;

    // The read program starts with words 14 and 15 holding a checkerboard whose ones sit at
    // their standby level (set by the bench) and reads both, so that every column reads a
    // one that has sagged in standby next to neighbours reading zeros. It then writes word 15
    // and reads it twice in a row, writes the inverse and reads it, and ends on the all-zero
    // word 0. Every read but the repeat toggles outputs.
    localparam logic [15:0] READ_START_WORD14 = (PROGRAM == 0) ? 16'h0000 : 16'hAAAA;
    localparam logic [15:0] READ_START_WORD15 = (PROGRAM == 0) ? 16'h0000 : 16'h5555;

    function automatic logic [20:0] access(input int index);
        if (PROGRAM == 0) begin
            // Word 0 is read after word 15 is written, so a row decoder that also selected
            // word 0 would be caught; every read after the first toggles all 16 outputs.
            case (index)
                0: return {1'b1, 4'd0,  16'h5555};
                1: return {1'b1, 4'd15, 16'hAAAA};
                2: return {1'b0, 4'd0,  16'h0000};
                3: return {1'b0, 4'd15, 16'h0000};
                4: return {1'b1, 4'd15, 16'h5555};
                5: return {1'b1, 4'd0,  16'hAAAA};
                6: return {1'b0, 4'd15, 16'h0000};
                7: return {1'b0, 4'd0,  16'h0000};
                default: return {1'b0, 4'd0, 16'h0000};
            endcase
        end else begin
            case (index)
                0: return {1'b0, 4'd14, 16'h0000};
                1: return {1'b0, 4'd15, 16'h0000};
                2: return {1'b1, 4'd15, 16'hAAAA};
                3: return {1'b0, 4'd15, 16'h0000};
                4: return {1'b0, 4'd15, 16'h0000};
                5: return {1'b1, 4'd15, 16'h5555};
                6: return {1'b0, 4'd15, 16'h0000};
                7: return {1'b0, 4'd0,  16'h0000};
                default: return {1'b0, 4'd0, 16'h0000};
            endcase
        end
    endfunction

    // reference copy of the words written
    logic [15:0] memory [16];

    logic [4:0]  index;
    logic        check_pending;
    logic [15:0] expected;
    logic [15:0] wrong;
    logic [8:0]  total;

    always_comb begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            wrong[bit_index] = (DOUT[bit_index] !== expected[bit_index]);
        total = {1'b0, ERRORS};
        for (int bit_index = 0; bit_index < 16; bit_index++)
            total = total + 9'(wrong[bit_index]);
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            index         <= 5'd0;
            REQ           <= 1'b0;
            WE            <= 1'b0;
            ADDR          <= 4'd0;
            WDATA         <= 16'd0;
            DONE          <= 1'b0;
            ERRORS        <= 8'd0;
            check_pending <= 1'b0;
            expected      <= 16'd0;
            for (int word = 0; word < 14; word++)
                memory[word] <= 16'd0;
            memory[14]    <= READ_START_WORD14;
            memory[15]    <= READ_START_WORD15;
        end else begin
            // check of the previous read
            if (READY && check_pending) begin
                check_pending <= 1'b0;
                ERRORS        <= total[8] ? 8'd255 : total[7:0];
            end

            // next access
            if (!REQ || READY) begin
                if (REQ && !WE) begin
                    check_pending <= 1'b1;
                    expected      <= memory[ADDR];
                end
                if (REQ && WE)
                    memory[ADDR] <= WDATA;
                if (index < 5'(COUNT)) begin
                    REQ                <= 1'b1;
                    {WE, ADDR, WDATA}  <= access(int'(index));
                    index              <= index + 5'd1;
                end else begin
                    REQ <= 1'b0;
                end
            end

            if (index == 5'(COUNT) && !REQ && READY && !check_pending)
                DONE <= 1'b1;
        end
    end

endmodule
