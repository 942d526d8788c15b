`timescale 1ns / 1ps

// Test host of the cosimulated macro benches. It issues a fixed list of
// accesses to the sequencer and checks every read on the first rising edge
// that sees READY high after the read started (edge 8 counted from the read's
// edge 0, which is also edge 0 of a back-to-back access). ERRORS counts the
// wrong or unknown DOUT bits and saturates at 255, and DONE rises one edge
// after the last check. The sleep program raises SLEEP as the sequencer takes
// its third access and lowers it once SLP has been high for SLEEP_EDGES edges,
// with the read that follows already requested.
module sram_host #(
    parameter int PROGRAM = 0
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        READY,
    input  logic        SLP,
    input  logic [15:0] DOUT,
    output logic        REQ,
    output logic        WE,
    output logic [3:0]  ADDR,
    output logic [15:0] WDATA,
    output logic        SLEEP,
    output logic        DONE,
    output logic [7:0]  ERRORS
);

    // access list as {write, address, data}
    localparam int FUNC_COUNT = 8;
    localparam int READ_COUNT = 8;
    localparam int SLEEP_COUNT = 5;
    localparam int COUNT = (PROGRAM == 0) ? FUNC_COUNT : (PROGRAM == 1) ? READ_COUNT : SLEEP_COUNT;

    // The sleep program sleeps after its first SLEEP_AFTER accesses. Its bench stops the clock
    // for the long part of the sleep, between two of the SLEEP_EDGES edges that see SLP high.
    localparam int SLEEP_AFTER = 3;
    localparam int SLEEP_EDGES = 4;

    // The read program starts with words 14 and 15 holding a checkerboard whose ones sit at
    // their standby level (set by the bench) and reads both, so that every column reads a
    // one that has sagged in standby next to neighbours reading zeros. It then writes word 15
    // and reads it twice in a row, writes the inverse and reads it, and ends on the all-zero
    // word 0. Every read but the repeat toggles outputs.
    localparam logic [15:0] READ_START_WORD14 = (PROGRAM == 1) ? 16'hAAAA : 16'h0000;
    localparam logic [15:0] READ_START_WORD15 = (PROGRAM == 1) ? 16'h5555 : 16'h0000;

    // The sleep program's bench starts the whole array as a checkerboard, 0x5555 in the even
    // words and 0xAAAA in the odd ones. The program writes the same checkerboard into word 0,
    // reads it so that DOUT is high in half its bits, and sleeps as it writes word 15. After the
    // wake it reads word 15 first, then word 0.
    function automatic logic [15:0] start_word(input int word);
        if (PROGRAM == 2)
            return (word % 2 == 0) ? 16'h5555 : 16'hAAAA;
        else if (word == 14)
            return READ_START_WORD14;
        else if (word == 15)
            return READ_START_WORD15;
        else
            return 16'h0000;
    endfunction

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
        end else if (PROGRAM == 1) begin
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
        end else begin
            case (index)
                0: return {1'b1, 4'd0,  16'h5555};
                1: return {1'b0, 4'd0,  16'h0000};
                2: return {1'b1, 4'd15, 16'hAAAA};
                3: return {1'b0, 4'd15, 16'h0000};
                4: return {1'b0, 4'd0,  16'h0000};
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
    logic        slept;
    logic [2:0]  sleep_edges;
    logic        sleep_pending;

    // The sleep is requested in place of the access after the first SLEEP_AFTER, and the rest
    // of the list is issued once SLEEP has fallen again.
    assign sleep_pending = (PROGRAM == 2) && !slept && !SLEEP && (index == 5'(SLEEP_AFTER));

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
            SLEEP         <= 1'b0;
            slept         <= 1'b0;
            sleep_edges   <= 3'd0;
            for (int word = 0; word < 16; word++)
                memory[word] <= start_word(word);
        end else begin
            // check of the previous read
            if (READY && check_pending) begin
                check_pending <= 1'b0;
                ERRORS        <= total[8] ? 8'd255 : total[7:0];
            end

            // sleep of the sleep program
            if (SLEEP && SLP) begin
                sleep_edges <= sleep_edges + 3'd1;
                if (sleep_edges == 3'(SLEEP_EDGES - 1)) begin
                    SLEEP <= 1'b0;
                    slept <= 1'b1;
                end
            end

            // next access
            if (!REQ || READY) begin
                if (REQ && !WE) begin
                    check_pending <= 1'b1;
                    expected      <= memory[ADDR];
                end
                if (REQ && WE)
                    memory[ADDR] <= WDATA;
                if (sleep_pending) begin
                    REQ   <= 1'b0;
                    SLEEP <= 1'b1;
                end else if (index < 5'(COUNT) && !SLEEP) begin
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
