`timescale 1ns / 1ps

// Self-checking bench of the sequencer around the macro model
module sram_seq_tb;

    localparam realtime PERIOD = 2.0;
    localparam int WAKE_CYCLES = 2;
    localparam int SEED = 20461;
    localparam int ACCESSES = 600;
    localparam int FIRST_RESET = 24;
    localparam int RESET_SPACING = 36;
    localparam int RESETS = 16;
    localparam int FIRST_SLEEP = 42;
    localparam int SLEEP_SPACING = 36;
    localparam int SLEEPS = 16;
    localparam int FIRST_SLEEP_RESET = 33;
    localparam int SLEEP_RESET_SPACING = 36;
    localparam int SLEEP_RESETS = 12;
    localparam int SLEEP_ODDS = 50;
    localparam int SLEEP_LONGEST = 16;
    localparam int CYCLE_LIMIT = ACCESSES * 24 + 1000;
    localparam int REPORT_LIMIT = 40;

    typedef struct packed {
        logic pch_b;
        logic wle;
        logic rde;
        logic wre;
        logic sae;
        logic slp;
        logic iso;
        logic ready;
    } controls_t;

    localparam controls_t IDLE = 8'b00000_00_1;
    localparam controls_t ISOLATED = 8'b00000_01_0;
    localparam controls_t SLEEPING = 8'b00000_11_0;

    // controls after each edge of an access, as {PCH_B, WLE, RDE, WRE, SAE, SLP, ISO, READY}
    function automatic controls_t access_controls(input logic write, input int edge_number);
        case (edge_number)
            0:       return 8'b00000_00_0;
            1:       return write ? 8'b10010_00_0 : 8'b10100_00_0;
            2:       return write ? 8'b11010_00_0 : 8'b11100_00_0;
            3:       return write ? 8'b11010_00_0 : 8'b11100_00_0;
            4:       return write ? 8'b11010_00_0 : 8'b10101_00_0;
            5:       return write ? 8'b10010_00_0 : 8'b10000_00_0;
            6:       return write ? 8'b10000_00_0 : 8'b00000_00_0;
            default: return 8'b00000_00_1;
        endcase
    endfunction

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        REQ = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] WDATA = 16'd0;
    logic        SLEEP = 1'b0;

    wire  [3:0]  A;
    wire  [15:0] DIN;
    wire  [15:0] DOUT;
    wire         PCH_B, WLE, RDE, WRE, SAE, SLP, ISO, READY;

    sram_seq #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
        .CLK(CLK), .RST_N(RST_N), .REQ(REQ), .WE(WE), .ADDR(ADDR), .WDATA(WDATA), .SLEEP(SLEEP),
        .A(A), .DIN(DIN), .PCH_B(PCH_B), .WLE(WLE), .RDE(RDE), .WRE(WRE), .SAE(SAE),
        .SLP(SLP), .ISO(ISO), .READY(READY)
    );

    sram_macro_model #(.WAKE_NS(WAKE_CYCLES * PERIOD)) macro (
        .A(A), .DIN(DIN), .PCH_B(PCH_B), .WLE(WLE), .RDE(RDE), .WRE(WRE), .SAE(SAE),
        .SLP(SLP), .ISO(ISO), .DOUT(DOUT)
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
    localparam int AWAKE = 0;
    localparam int PARKED = 1;
    localparam int ENTRY = 2;
    localparam int ASLEEP = 3;
    localparam int WAKING = 4;

    logic        started = 1'b0;
    logic        in_reset = 1'b0;
    logic        busy = 1'b0;
    int          edge_number = 0;
    int          phase = AWAKE;
    int          phase_edges = 0;
    logic        waking_from_reset = 1'b0;
    logic        access_write = 1'b0;
    logic [3:0]  access_address = 4'd0;
    logic [15:0] access_data = 16'd0;
    logic        access_sleep_case = 1'b0;
    logic        sleep_case_request = 1'b0;
    controls_t   expected = 8'bxxxxxxxx;
    controls_t   previous = 8'bxxxxxxxx;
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

    // what the sleep stimulus reached
    int          entries_from_idle = 0;
    int          entries_after_access = 0;
    int          sleeps = 0;
    int          entries_withdrawn = 0;
    int          requests_with_sleep = 0;
    int          sleep_during_wake = 0;
    int          wakes_checked = 0;
    int          sleep_cases_parked = 0;
    int          sleep_cases_slept = 0;
    int          resets_parked = 0;
    int          resets_entry = 0;
    int          resets_asleep = 0;
    int          resets_waking = 0;

    initial
        for (int word = 0; word < 16; word++)
            known[word] = 1'b0;

    function automatic logic ready_expected();
        return phase == AWAKE && (!busy || edge_number == 7);
    endfunction

    always @(posedge CLK or negedge RST_N) begin
        int next_phase;

        previous = expected;
        reference_time = $realtime;
        next_phase = phase;

        if (!RST_N) begin
            if (!in_reset) begin
                // A write cut off while its word-line was open leaves its word undefined.
                if (phase == AWAKE && busy) begin
                    accesses_interrupted++;
                    $display("%0.3f ns: reset after edge %0d of a %s", $realtime, edge_number, kind());
                    if (access_write && edge_number >= 2 && edge_number <= 4)
                        known[access_address] = 1'b0;
                end else if (phase != AWAKE) begin
                    $display("%0.3f ns: reset %s", $realtime, sequence_place());
                    case (phase)
                        PARKED:  resets_parked++;
                        ENTRY:   resets_entry++;
                        ASLEEP:  resets_asleep++;
                        default: if (!waking_from_reset) resets_waking++;
                    endcase
                end
            end
            in_reset          = 1'b1;
            started           = 1'b1;
            busy              = 1'b0;
            dout_valid        = 1'b0;
            next_phase        = WAKING;
            waking_from_reset = 1'b1;
        end else begin
            in_reset = 1'b0;
            case (phase)
                PARKED: begin
                    busy       = 1'b0;
                    next_phase = ENTRY;
                    entries_after_access++;
                end
                ENTRY, ASLEEP: begin
                    if (SLEEP === 1'b1) begin
                        if (phase == ENTRY) begin
                            sleeps++;
                            if (access_sleep_case)
                                sleep_cases_slept++;
                        end
                        next_phase = ASLEEP;
                    end else begin
                        if (phase == ENTRY)
                            entries_withdrawn++;
                        next_phase        = WAKING;
                        waking_from_reset = 1'b0;
                    end
                end
                WAKING: begin
                    if (SLEEP === 1'b1)
                        sleep_during_wake++;
                    if (phase_edges + 1 == WAKE_CYCLES) begin
                        next_phase        = AWAKE;
                        access_sleep_case = 1'b0;
                    end
                end
                default:
                    if (busy && edge_number < 7) begin
                        edge_number++;
                        if (edge_number == 7 && SLEEP === 1'b1) begin
                            next_phase = PARKED;
                            if (access_sleep_case)
                                sleep_cases_parked++;
                        end
                    end else if (started && REQ === 1'b1) begin
                        if (busy)
                            back_to_back++;
                        if (SLEEP === 1'b1)
                            requests_with_sleep++;
                        busy              = 1'b1;
                        edge_number       = 0;
                        access_write      = WE;
                        access_address    = ADDR;
                        access_sleep_case = sleep_case_request;
                        if (WE) begin
                            access_data = WDATA;
                            writes_started++;
                        end
                        accesses_started++;
                    end else if (started && SLEEP === 1'b1) begin
                        busy       = 1'b0;
                        next_phase = ENTRY;
                        entries_from_idle++;
                    end else
                        busy = 1'b0;
            endcase
        end

        if (next_phase != phase || !RST_N)
            phase_edges = 0;
        else
            phase_edges++;
        phase = next_phase;

        // ISO ends the DOUT window, as reset does.
        if (phase == ENTRY)
            dout_valid = 1'b0;

        if (!started)
            expected = 8'bxxxxxxxx;
        else if (phase == ENTRY || phase == WAKING)
            expected = ISOLATED;
        else if (phase == ASLEEP)
            expected = SLEEPING;
        else if (!busy)
            expected = IDLE;
        else begin
            expected = access_controls(access_write, edge_number);
            if (phase == PARKED)
                expected.ready = 1'b0;
        end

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
        return sequence_place();
    endfunction

    function automatic string sequence_place();
        case (phase)
            PARKED:  return $sformatf("after edge 7 of a %s that saw SLEEP", kind());
            ENTRY:   return "in the entry to sleep";
            ASLEEP:  return $sformatf("after edge %0d asleep", phase_edges);
            WAKING:  return $sformatf("after edge %0d of a wake", phase_edges);
            default: ;
        endcase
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
    always @(SLP)   check_change("SLP", SLP, expected.slp, previous.slp);
    always @(ISO)   check_change("ISO", ISO, expected.iso, previous.iso);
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
        actual = {PCH_B, WLE, RDE, WRE, SAE, SLP, ISO, READY};
        check(actual === expected,
              $sformatf("controls {PCH_B WLE RDE WRE SAE SLP ISO READY} %b, expected %b, %s",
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
        check(READY === 1'b0 || (ISO === 1'b0 && SLP === 1'b0),
              $sformatf("READY high with ISO %b and SLP %b, %s", ISO, SLP, place()));
        check(SLP === 1'b0 || ISO === 1'b1, $sformatf("SLP high with ISO %b, %s", ISO, place()));
        check(ISO === 1'b0 || {PCH_B, WLE, RDE, WRE, SAE} === 5'b00000,
              $sformatf("ISO high with {PCH_B WLE RDE WRE SAE} %b, %s",
                        {PCH_B, WLE, RDE, WRE, SAE}, place()));
        if (!RST_N) begin
            check(WLE === 1'b0 && PCH_B === 1'b0,
                  $sformatf("reset leaves WLE %b and PCH_B %b", WLE, PCH_B));
            check(SLP === 1'b0 && ISO === 1'b1 && READY === 1'b0,
                  $sformatf("reset leaves SLP %b, ISO %b and READY %b", SLP, ISO, READY));
        end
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

    // sleep order, timed from the controls' own edges
    realtime iso_rise_time = -1.0;
    realtime wake_start_time = -1.0;
    logic    slp_at_edge;
    logic    sleep_at_edge;
    logic    reset_free_edge;

    always @(posedge ISO) begin
        iso_rise_time = $realtime;
        #(PERIOD / 8);
        check(DOUT === 16'h0000, $sformatf("DOUT %h just after ISO rose, %s", DOUT, place()));
    end

    always @(posedge SLP) begin
        #0;
        check(RST_N === 1'b1 && ISO === 1'b1 && $realtime - iso_rise_time == PERIOD
              && READY === 1'b0 && {PCH_B, WLE, RDE, WRE, SAE} === 5'b00000,
              $sformatf("SLP rose %0.3f ns after ISO with {PCH_B WLE RDE WRE SAE READY} %b, %s",
                        $realtime - iso_rise_time, {PCH_B, WLE, RDE, WRE, SAE, READY}, place()));
    end

    // SLP follows SLEEP at every edge while it is high. The wake begins at the edge that drops
    // SLP, at the edge after ISO's rise if SLP does not follow, or one period before the first
    // edge after reset.
    always @(posedge CLK) begin
        slp_at_edge     = SLP;
        sleep_at_edge   = SLEEP;
        reset_free_edge = RST_N;
        if (RST_N === 1'b1 && ISO === 1'b1 && SLP === 1'b0 && SLEEP === 1'b0
            && $realtime - iso_rise_time == PERIOD)
            wake_start_time = $realtime;
        #(PERIOD / 4);
        if (reset_free_edge === 1'b1 && RST_N === 1'b1 && slp_at_edge === 1'b1)
            check(SLP === sleep_at_edge,
                  $sformatf("SLP %b after an edge that saw SLEEP %b, %s", SLP, sleep_at_edge, place()));
    end

    always @(negedge SLP)
        if (RST_N === 1'b1)
            wake_start_time = $realtime;

    always @(posedge RST_N) begin
        @(posedge CLK);
        wake_start_time = $realtime - PERIOD;
    end

    // ISO and READY together, WAKE_CYCLES edges into the wake, with every word kept
    always @(negedge ISO) begin
        #0;
        if (RST_N === 1'b1 && ISO === 1'b0) begin
            check(READY === 1'b1 && $realtime - wake_start_time == WAKE_CYCLES * PERIOD,
                  $sformatf("ISO fell %0.3f ns after the wake began, with READY %b",
                            $realtime - wake_start_time, READY));
            #(PERIOD / 8);
            check_memory("after a wake");
            wakes_checked++;
        end
    end

    task automatic check_memory(input string when);
        for (int word = 0; word < 16; word++)
            if (known[word])
                check(macro.memory[word] === memory[word],
                      $sformatf("word %0d holds %h %s, expected %h",
                                word, macro.memory[word], when, memory[word]));
    endtask

    // read data, all through the window from edge 5 of a read to edge 4 of the next, and the
    // clamp under ISO
    always @(negedge CLK) begin
        if (dout_valid)
            check(DOUT === dout_expected,
                  $sformatf("DOUT %h, expected %h", DOUT, dout_expected));
        if (ISO === 1'b1 || expected.iso === 1'b1)
            check(DOUT === 16'h0000, $sformatf("DOUT %h with ISO %b, %s", DOUT, ISO, place()));
    end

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

    // While the sequencer is busy or asleep, REQ is held high, dropped, or toggled at random, and
    // the other inputs change every cycle, so that the access must run on what edge 0 latched.
    task automatic drive_busy(input int hold);
        case (hold)
            0:       drive_junk(1'b1);
            1:       drive_junk(1'b0);
            default: drive_junk(random_below(2) == 1);
        endcase
    endtask

    // SLEEP is high for the next sleep_left edges.
    int sleep_left = 0;

    task automatic drive_sleep();
        SLEEP = sleep_left > 0;
        if (sleep_left > 0)
            sleep_left--;
    endtask

    task automatic pulse_reset(input int cycles);
        #(PERIOD / 8);
        RST_N = 1'b0;
        repeat (cycles) begin
            @(negedge CLK);
            drive_junk(1'b1);
            drive_sleep();
        end
        @(negedge CLK);
        drive_junk(1'b0);
        drive_sleep();
        #(PERIOD / 8);
        RST_N = 1'b1;
    endtask

    int          index = 0;
    int          gap = 0;
    int          hold = 0;
    int          reset_edge = -1;
    int          sleep_edge = -1;
    int          sleep_length = 0;
    int          reset_phase = -1;
    int          reset_phase_edges = 0;
    logic        next_write;
    logic [3:0]  next_address;
    logic [15:0] next_data;

    // The first 16 accesses write every word back to back. Accesses FIRST_RESET +
    // k * RESET_SPACING are cut by a reset after edge k / 2, a write for odd k and a read for
    // even k, which reaches every edge of both. Accesses FIRST_SLEEP + k * SLEEP_SPACING raise
    // SLEEP at edge k / 2 in the same way and hold it for a random length that always reaches
    // SLP. Accesses FIRST_SLEEP_RESET + j * SLEEP_RESET_SPACING raise SLEEP at edge 3, and a
    // reset follows at a chosen point of the entry, the sleep or the wake.
    task automatic plan_access(input int number);
        int reset_number;
        int sleep_number;
        int sleep_reset_number;

        next_write        = random_below(2) == 1;
        next_address      = 4'(random_below(16));
        next_data         = 16'(random_below(65536));
        gap               = random_below(10) < 7 ? 0 : 1 + random_below(3);
        hold              = random_below(3);
        reset_edge        = -1;
        sleep_edge        = -1;
        reset_phase       = -1;
        reset_phase_edges = 0;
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

        sleep_number = (number - FIRST_SLEEP) / SLEEP_SPACING;
        if (number >= FIRST_SLEEP && (number - FIRST_SLEEP) % SLEEP_SPACING == 0
            && sleep_number < SLEEPS) begin
            next_write   = sleep_number % 2 == 1;
            sleep_edge   = sleep_number / 2;
            sleep_length = 8 - sleep_edge + 2 + random_below(12);
        end

        // SLEEP from edge 3 reaches SLP at edge 9 and stays there until edge sleep_length + 2.
        sleep_reset_number = (number - FIRST_SLEEP_RESET) / SLEEP_RESET_SPACING;
        if (number >= FIRST_SLEEP_RESET
            && (number - FIRST_SLEEP_RESET) % SLEEP_RESET_SPACING == 0
            && sleep_reset_number < SLEEP_RESETS) begin
            next_write   = sleep_reset_number >= SLEEP_RESETS / 2;
            sleep_edge   = 3;
            sleep_length = 12;
            case (sleep_reset_number % 6)
                0: reset_phase = PARKED;
                1: reset_phase = ENTRY;
                2: reset_phase = ASLEEP;
                3: begin
                    reset_phase       = ASLEEP;
                    reset_phase_edges = 3;
                end
                4: begin
                    reset_phase  = WAKING;
                    sleep_length = 8;
                end
                default: begin
                    reset_phase       = WAKING;
                    reset_phase_edges = WAKE_CYCLES - 1;
                    sleep_length      = 8;
                end
            endcase
        end
    endtask

    int current_reset_edge = -1;
    int current_sleep_edge = -1;
    int current_sleep_length = 0;
    int armed_phase = -1;
    int armed_phase_edges = 0;
    int sleep_resets_missed = 0;
    logic traffic = 1'b1;

    // Planned sleeps start at their edge, and otherwise a sleep of random length starts now and
    // then, busy, idle or waking.
    task automatic request_sleep();
        if (current_sleep_edge > 0 && busy && edge_number == current_sleep_edge - 1
            && phase == AWAKE) begin
            sleep_left         = current_sleep_length;
            current_sleep_edge = -1;
        end else if (traffic && current_sleep_edge < 0 && armed_phase < 0 && sleep_left == 0
                     && random_below(SLEEP_ODDS) == 0)
            sleep_left = 1 + random_below(SLEEP_LONGEST);
    endtask

    function automatic logic armed_reset_due();
        return armed_phase >= 0 && phase == armed_phase && phase_edges == armed_phase_edges;
    endfunction

    initial begin
        // registers start unknown until the first reset
        @(negedge CLK);
        drive_junk(1'b0);
        pulse_reset(3);

        plan_access(0);
        while (index < ACCESSES) begin
            @(negedge CLK);
            request_sleep();
            if (armed_reset_due()) begin
                armed_phase = -1;
                drive_sleep();
                pulse_reset(2 + random_below(2));
            end else if (current_reset_edge >= 0 && busy && edge_number == current_reset_edge) begin
                current_reset_edge = -1;
                drive_sleep();
                pulse_reset(2 + random_below(2));
            end else begin
                if (!ready_expected())
                    drive_busy(hold);
                else if (gap > 0) begin
                    drive_junk(1'b0);
                    gap--;
                end else begin
                    REQ   = 1'b1;
                    WE    = next_write;
                    ADDR  = next_address;
                    WDATA = next_write ? next_data : 16'(random_below(65536));
                    if (armed_phase >= 0) begin
                        sleep_resets_missed++;
                        armed_phase = -1;
                    end
                    current_reset_edge   = reset_edge;
                    current_sleep_edge   = sleep_edge;
                    current_sleep_length = sleep_length;
                    armed_phase          = reset_phase;
                    armed_phase_edges    = reset_phase_edges;
                    sleep_case_request   = sleep_edge >= 0 && reset_phase < 0;
                    if (sleep_edge >= 0)
                        sleep_left = 0;
                    if (sleep_edge == 0) begin
                        sleep_left         = current_sleep_length;
                        current_sleep_edge = -1;
                    end
                    index++;
                    plan_access(index);
                end
                drive_sleep();
            end
        end

        // let the last access finish and check its read window
        traffic = 1'b0;
        sleep_left = 0;
        @(negedge CLK);
        drive_sleep();
        while (!ready_expected()) begin
            drive_busy(hold);
            @(negedge CLK);
            drive_sleep();
        end
        drive_junk(1'b0);
        repeat (4) @(negedge CLK);

        // every word that the reference knows, so that a stray write shows even if never read
        check_memory("at the end");

        check(accesses_started == ACCESSES && reads_checked > 0,
              $sformatf("%0d accesses started and %0d reads checked",
                        accesses_started, reads_checked));
        check(sleep_cases_parked == SLEEPS && sleep_cases_slept == SLEEPS,
              $sformatf("%0d of %0d planned sleeps held READY low at edge 7 and %0d raised SLP",
                        sleep_cases_parked, SLEEPS, sleep_cases_slept));
        check(sleep_resets_missed == 0 && armed_phase < 0,
              $sformatf("%0d planned resets in a sleep phase never came", sleep_resets_missed));
        check(entries_from_idle > 0 && entries_withdrawn > 0 && requests_with_sleep > 0
              && sleep_during_wake > 0 && resets_parked > 0 && resets_entry > 0
              && resets_asleep > 0 && resets_waking > 0,
              "a sleep case was never reached");
        $display("accesses = %0d, writes = %0d, back to back = %0d, interrupted by reset = %0d",
                 accesses_started, writes_started, back_to_back, accesses_interrupted);
        $display("reads checked = %0d, reads of words left undefined by a reset = %0d",
                 reads_checked, reads_unknown);
        $display("sleep entries from idle = %0d, after edge 7 = %0d, with SLP = %0d, withdrawn before SLP = %0d",
                 entries_from_idle, entries_after_access, sleeps, entries_withdrawn);
        $display("requests taken with SLEEP high = %0d, wake edges that saw SLEEP = %0d, wakes checked = %0d",
                 requests_with_sleep, sleep_during_wake, wakes_checked);
        $display("resets after edge 7 with SLEEP = %0d, in entry = %0d, asleep = %0d, in a wake from sleep = %0d",
                 resets_parked, resets_entry, resets_asleep, resets_waking);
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
