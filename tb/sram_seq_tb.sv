`timescale 1ns / 1ps

// Self-checking bench of the sequencer around the macro model
module sram_seq_tb;

    localparam realtime PERIOD = 2.0;
    localparam int SEED = 20461;
    localparam int ACCESSES = 600;
    localparam int FIRST_RESET = 24;
    localparam int RESET_SPACING = 36;
    localparam int RESETS = 16;
    localparam int CYCLE_LIMIT = ACCESSES * 16 + 1000;
    localparam int REPORT_LIMIT = 40;

    typedef struct packed {
        logic pch_b;
        logic wle;
        logic rde;
        logic wre;
        logic sae;
        logic ready;
    } controls_t;

    localparam controls_t IDLE = 6'b000001;

    // controls after each edge of an access, as {PCH_B, WLE, RDE, WRE, SAE, READY}
    function automatic controls_t read_controls(input int edge_number);
        case (edge_number)
            0:       return 6'b000000;
            1:       return 6'b101000;
            2:       return 6'b111000;
            3:       return 6'b111000;
            4:       return 6'b101010;
            5:       return 6'b100000;
            6:       return 6'b000000;
            default: return 6'b000001;
        endcase
    endfunction

    function automatic controls_t write_controls(input int edge_number);
        case (edge_number)
            0:       return 6'b000000;
            1:       return 6'b100100;
            2:       return 6'b110100;
            3:       return 6'b110100;
            4:       return 6'b110100;
            5:       return 6'b100100;
            6:       return 6'b100000;
            default: return 6'b000001;
        endcase
    endfunction

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        REQ = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] WDATA = 16'd0;

    wire  [3:0]  A;
    wire  [15:0] DIN;
    wire  [15:0] DOUT;
    wire         PCH_B, WLE, RDE, WRE, SAE, READY;

    sram_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .REQ(REQ), .WE(WE), .ADDR(ADDR), .WDATA(WDATA),
        .A(A), .DIN(DIN), .PCH_B(PCH_B), .WLE(WLE), .RDE(RDE), .WRE(WRE), .SAE(SAE),
        .READY(READY)
    );

    sram_macro_model macro (
        .A(A), .DIN(DIN), .PCH_B(PCH_B), .WLE(WLE), .RDE(RDE), .WRE(WRE), .SAE(SAE),
        .DOUT(DOUT)
    );

    always #(PERIOD / 2) CLK = !CLK;

    int failures = 0;
    int checks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("%0.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    // reference sequencer
    logic        started = 1'b0;
    logic        busy = 1'b0;
    int          edge_number = 0;
    logic        access_write = 1'b0;
    logic [3:0]  access_address = 4'd0;
    logic [15:0] access_data = 16'd0;
    controls_t   expected = 6'bxxxxxx;
    controls_t   previous = 6'bxxxxxx;
    realtime     reference_time = -1.0;

    // reference memory and the DOUT window of the last read
    logic [15:0] memory [16];
    logic        known [16];
    logic        dout_valid = 1'b0;
    logic [15:0] dout_expected = 16'd0;
    int          reads_checked = 0;
    int          reads_unknown = 0;
    int          accesses_started = 0;
    int          accesses_interrupted = 0;
    int          writes_started = 0;
    int          back_to_back = 0;

    initial
        for (int word = 0; word < 16; word++)
            known[word] = 1'b0;

    function automatic logic ready_expected();
        return !busy || edge_number == 7;
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        previous = expected;
        reference_time = $realtime;

        if (!RST_N) begin
            // A write cut off while its word-line was open leaves its word undefined.
            if (busy) begin
                accesses_interrupted++;
                $display("%0.3f ns: reset after edge %0d of a %s", $realtime, edge_number, kind());
                if (access_write && edge_number >= 2 && edge_number <= 4)
                    known[access_address] = 1'b0;
            end
            started = 1'b1;
            busy    = 1'b0;
        end else if (busy && edge_number < 7) begin
            edge_number++;
        end else if (started && REQ === 1'b1) begin
            if (busy)
                back_to_back++;
            busy           = 1'b1;
            edge_number    = 0;
            access_write   = WE;
            access_address = ADDR;
            if (WE) begin
                access_data = WDATA;
                writes_started++;
            end
            accesses_started++;
        end else begin
            busy = 1'b0;
        end

        if (!started)
            expected = 6'bxxxxxx;
        else if (!busy)
            expected = IDLE;
        else if (access_write)
            expected = write_controls(edge_number);
        else
            expected = read_controls(edge_number);

        // data at the end of the word-line pulse
        if (RST_N && busy && edge_number == 5) begin
            if (access_write) begin
                memory[access_address] = access_data;
                known[access_address]  = 1'b1;
            end else if (known[access_address]) begin
                dout_valid    = 1'b1;
                dout_expected = memory[access_address];
                reads_checked++;
            end else
                reads_unknown++;
        end
        if (RST_N && busy && edge_number == 4 && !access_write)
            dout_valid = 1'b0;
    end

    // every change of a control at the edge, and in the direction, that the sequence gives
    task automatic check_change(input string name, input logic value, input logic now_expected,
                                input logic previous_expected);
        check($realtime == reference_time && value === now_expected
              && previous_expected !== now_expected,
              $sformatf("%s changed to %b, %s", name, value, place()));
    endtask

    function automatic string place();
        if (!RST_N)
            return "in reset";
        if (!busy)
            return "idle";
        return $sformatf("edge %0d of a %s", edge_number, kind());
    endfunction

    // A ternary of two string literals comes out padded to the longer one in Icarus.
    function automatic string kind();
        if (access_write)
            return "write";
        return "read";
    endfunction

    always @(PCH_B) check_change("PCH_B", PCH_B, expected.pch_b, previous.pch_b);
    always @(WLE)   check_change("WLE", WLE, expected.wle, previous.wle);
    always @(RDE)   check_change("RDE", RDE, expected.rde, previous.rde);
    always @(WRE)   check_change("WRE", WRE, expected.wre, previous.wre);
    always @(SAE)   check_change("SAE", SAE, expected.sae, previous.sae);
    always @(READY) check_change("READY", READY, expected.ready, previous.ready);

    // address and data inputs of the macro move only when an access starts, or in reset
    always @(A)
        check($realtime == reference_time && (!RST_N || (busy && edge_number == 0)),
              $sformatf("A changed to %h, %s", A, place()));
    always @(DIN)
        check($realtime == reference_time && (!RST_N || (busy && edge_number == 0 && access_write)),
              $sformatf("DIN changed to %h, %s", DIN, place()));

    // levels after every edge, and just after reset is asserted
    task automatic check_levels();
        controls_t actual;

        if (!started)
            return;
        actual = {PCH_B, WLE, RDE, WRE, SAE, READY};
        check(actual === expected,
              $sformatf("controls {PCH_B WLE RDE WRE SAE READY} %b, expected %b, %s",
                        actual, expected, place()));
        if (RST_N && busy) begin
            check(A === access_address,
                  $sformatf("A %h, expected %h, %s", A, access_address, place()));
            if (access_write)
                check(DIN === access_data,
                      $sformatf("DIN %h, expected %h, %s", DIN, access_data, place()));
        end

        check(!(RDE === 1'b1 && WRE === 1'b1), $sformatf("RDE and WRE both high, %s", place()));
        check(WLE === 1'b0 || PCH_B === 1'b1, $sformatf("WLE high with precharge on, %s", place()));
        check(PCH_B === 1'b1 || (WLE === 1'b0 && WRE === 1'b0),
              $sformatf("precharge on with WLE %b and WRE %b, %s", WLE, WRE, place()));
        if (!RST_N)
            check(WLE === 1'b0 && PCH_B === 1'b0,
                  $sformatf("reset leaves WLE %b and PCH_B %b", WLE, PCH_B));
    endtask

    always @(posedge CLK) begin
        #(PERIOD / 4);
        check_levels();
    end

    always @(negedge RST_N) begin
        #(PERIOD / 16);
        check_levels();
    end

    // orderings between controls, timed from their own edges
    realtime pch_b_rise_time = -1.0;
    realtime wle_rise_time = -1.0;
    realtime wle_fall_time = -1.0;
    realtime wre_fall_time = -1.0;

    always @(posedge PCH_B) pch_b_rise_time = $realtime;
    always @(posedge WLE)   wle_rise_time = $realtime;
    always @(negedge WLE)   wle_fall_time = $realtime;
    always @(negedge WRE)   wre_fall_time = $realtime;

    // Wait for every control of the same edge before comparing their times.
    always @(posedge WLE) begin
        #0;
        check(PCH_B === 1'b1 && pch_b_rise_time < $realtime,
              $sformatf("WLE rose before precharge was off, %s", place()));
    end

    always @(posedge SAE) begin
        #0;
        check($realtime - wle_rise_time == 2 * PERIOD,
              $sformatf("SAE rose %0.3f ns after WLE, %s", $realtime - wle_rise_time, place()));
    end

    always @(negedge WRE) begin
        #0;
        if (RST_N)
            check(WLE === 1'b0 && wle_fall_time < $realtime,
                  $sformatf("WRE fell before the word-line was off, %s", place()));
    end

    always @(negedge PCH_B) begin
        #0;
        if (RST_N)
            check(WLE === 1'b0 && WRE === 1'b0
                  && wle_fall_time < $realtime && wre_fall_time < $realtime,
                  $sformatf("precharge on before WLE and WRE were off, %s", place()));
    end

    // read data, all through the window from edge 5 of a read to edge 4 of the next
    always @(negedge CLK)
        if (dout_valid)
            check(DOUT === dout_expected,
                  $sformatf("DOUT %h, expected %h", DOUT, dout_expected));

    // stimulus
    integer seed = SEED;

    function automatic int random_below(input int limit);
        return int'($unsigned($random(seed)) % limit);
    endfunction

    task automatic drive_junk(input logic request);
        REQ   = request;
        WE    = random_below(2) == 1;
        ADDR  = 4'(random_below(16));
        WDATA = 16'(random_below(65536));
    endtask

    // While the sequencer is busy, REQ is held high, dropped, or toggled at random, and the
    // other inputs change every cycle, so that the access must run on what edge 0 latched.
    task automatic drive_busy(input int hold);
        case (hold)
            0:       drive_junk(1'b1);
            1:       drive_junk(1'b0);
            default: drive_junk(random_below(2) == 1);
        endcase
    endtask

    task automatic pulse_reset(input int cycles);
        #(PERIOD / 8);
        RST_N = 1'b0;
        repeat (cycles) begin
            @(negedge CLK);
            drive_junk(1'b1);
        end
        @(negedge CLK);
        drive_junk(1'b0);
        #(PERIOD / 8);
        RST_N = 1'b1;
    endtask

    int       index = 0;
    int       gap = 0;
    int       hold = 0;
    int       reset_edge = -1;
    logic     next_write;
    logic [3:0]  next_address;
    logic [15:0] next_data;

    // The first 16 accesses write every word back to back. Accesses FIRST_RESET +
    // k * RESET_SPACING are cut by a reset after edge k / 2, a write for odd k and a read
    // for even k, which reaches every edge of both.
    task automatic plan_access(input int number);
        int reset_number;

        next_write   = random_below(2) == 1;
        next_address = 4'(random_below(16));
        next_data    = 16'(random_below(65536));
        gap          = random_below(10) < 7 ? 0 : 1 + random_below(3);
        hold         = random_below(3);
        reset_edge   = -1;
        if (number < 16) begin
            next_write   = 1'b1;
            next_address = 4'(number);
            gap          = 0;
            hold         = 0;
        end
        reset_number = (number - FIRST_RESET) / RESET_SPACING;
        if (number >= FIRST_RESET && (number - FIRST_RESET) % RESET_SPACING == 0
            && reset_number < RESETS) begin
            next_write = reset_number % 2 == 1;
            reset_edge = reset_number / 2;
        end
    endtask

    int current_reset_edge = -1;

    initial begin
        // registers start unknown until the first reset
        @(negedge CLK);
        drive_junk(1'b0);
        pulse_reset(3);

        plan_access(0);
        while (index < ACCESSES) begin
            @(negedge CLK);
            if (current_reset_edge >= 0 && busy && edge_number == current_reset_edge) begin
                current_reset_edge = -1;
                pulse_reset(2 + random_below(2));
            end else if (!ready_expected())
                drive_busy(hold);
            else if (gap > 0) begin
                drive_junk(1'b0);
                gap--;
            end else begin
                REQ   = 1'b1;
                WE    = next_write;
                ADDR  = next_address;
                WDATA = next_write ? next_data : 16'(random_below(65536));
                current_reset_edge = reset_edge;
                index++;
                plan_access(index);
            end
        end

        // let the last access finish and check its read window
        @(negedge CLK);
        while (!ready_expected()) begin
            drive_busy(hold);
            @(negedge CLK);
        end
        drive_junk(1'b0);
        repeat (4) @(negedge CLK);

        // every word that the reference knows, so that a stray write shows even if never read
        for (int word = 0; word < 16; word++)
            if (known[word])
                check(macro.memory[word] === memory[word],
                      $sformatf("word %0d holds %h, expected %h",
                                word, macro.memory[word], memory[word]));

        check(accesses_started == ACCESSES && reads_checked > 0,
              $sformatf("%0d accesses started and %0d reads checked",
                        accesses_started, reads_checked));
        $display("accesses = %0d, writes = %0d, back to back = %0d, interrupted by reset = %0d",
                 accesses_started, writes_started, back_to_back, accesses_interrupted);
        $display("reads checked = %0d, reads of words left undefined by a reset = %0d",
                 reads_checked, reads_unknown);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs ends without its figures
    initial begin
        repeat (CYCLE_LIMIT) @(posedge CLK);
        $display("error: the bench did not finish within %0d cycles", CYCLE_LIMIT);
        $fatal(1);
    end

endmodule
