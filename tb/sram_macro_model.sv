`timescale 1ns / 1ps

// Behavioural model of the SRAM macro for the logic benches
module sram_macro_model #(
    // least time that a read word-line must pull the bit-lines before SAE
    parameter real SIGNAL_NS = 4.0,
    // least time from the fall of SLP to the fall of ISO, for the switched rail to come back
    parameter real WAKE_NS = 4.0
) (
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    input  logic        PCH_B,
    input  logic        WLE,
    input  logic        RDE,
    input  logic        WRE,
    input  logic        SAE,
    input  logic        SLP,
    input  logic        ISO,
    output logic [15:0] DOUT
);

    localparam int NONE = -1;
    localparam int MIXED = -2;

    logic [15:0] memory [16];
    logic [15:0] decision;
    logic        previous_sae;

    // sleep state
    logic        previous_slp;
    logic        previous_iso;
    logic        slept;
    realtime     slp_fall_time;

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
        previous_slp = 1'bx;
        previous_iso = 1'bx;
        slept        = 1'b0;
        slp_fall_time = 0.0;
        source       = MIXED;
        reading      = 1'b0;
        read_address = 4'd0;
        open_time    = 0.0;
        signal_ns    = 0.0;
    end

    task automatic forget_every_word();
        for (int word = 0; word < 16; word++)
            memory[word] = 'x;
    endtask

    // The array keeps its words through a sleep only if SLP rises after ISO, with precharge on
    // and every enable low, and ISO stays high until WAKE_NS after SLP has fallen.
    task automatic update_sleep();
        logic sleep_rise;
        logic iso_fall;

        sleep_rise = SLP !== 1'b0 && previous_slp !== 1'b1;
        iso_fall   = ISO !== 1'b1 && previous_iso === 1'b1;

        if (sleep_rise) begin
            if (!(SLP === 1'b1 && previous_iso === 1'b1 && ISO === 1'b1 && PCH_B === 1'b0
                  && {WLE, RDE, WRE, SAE} === 4'b0000))
                forget_every_word();
            slept = 1'b1;
        end
        if (SLP === 1'b0 && previous_slp !== 1'b0)
            slp_fall_time = $realtime;

        if ((SLP !== 1'b0 || previous_slp !== 1'b0) && ISO !== 1'b1)
            forget_every_word();
        if (iso_fall && slept && $realtime - slp_fall_time < WAKE_NS - 0.001)
            forget_every_word();
        if (ISO !== 1'b1)
            slept = 1'b0;

        previous_slp = SLP;
        previous_iso = ISO;
    endtask

    task automatic update();
        logic pch_b, wle, rde, wre, sae;
        logic iso_before;
        logic unknown_controls;
        logic read_open;
        realtime developed;

        iso_before = previous_iso;
        update_sleep();

        // ISO holds precharge on and every word-line at VDD in the macro itself.
        if (ISO === 1'b0)
            {pch_b, wle, rde, wre, sae} = {PCH_B, WLE, RDE, WRE, SAE};
        else if (ISO === 1'b1)
            {pch_b, wle, rde, wre, sae} = 5'b00000;
        else
            {pch_b, wle, rde, wre, sae} = 5'bxxxxx;

        // Icarus 13 gives $isunknown of a concatenation as 1, so unknown bits are found by a
        // reduction XOR.
        unknown_controls = (^{pch_b, wle, rde, wre}) === 1'bx;
        read_open = (wle === 1'b1) && (rde === 1'b1) && (wre === 1'b0) && (pch_b === 1'b1);

        // read word-line closes or moves to another row
        if (reading && (!read_open || A !== read_address)) begin
            signal_ns = signal_ns + ($realtime - open_time);
            reading   = 1'b0;
        end

        // precharge
        if (unknown_controls)
            source = MIXED;
        else if (pch_b === 1'b0) begin
            source    = NONE;
            signal_ns = 0.0;
        end

        // write, with WRE winning over RDE as in the word-line driver
        if (wle !== 1'b0 && wre !== 1'b0) begin
            if ((^A) === 1'bx)
                forget_every_word();
            else if (wle === 1'b1 && wre === 1'b1 && pch_b === 1'b1)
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
        if (sae === 1'b1 && previous_sae !== 1'b1) begin
            developed = signal_ns + (reading ? $realtime - open_time : 0.0);
            if (pch_b === 1'b1 && wre === 1'b0 && source >= 0 && developed >= SIGNAL_NS - 0.001)
                decision = memory[source];
            else
                decision = 'x;
            DOUT = 'x;
        end else if (sae === 1'b0 && previous_sae === 1'b1)
            DOUT = decision;
        else if (sae !== 1'b0 && sae !== 1'b1) begin
            decision = 'x;
            DOUT     = 'x;
        end
        previous_sae = sae;

        // DOUT is clamped low under ISO. The latch sits on the switched rail, so it comes out of
        // ISO unknown until the next read.
        if (ISO !== 1'b0) begin
            decision = 'x;
            DOUT     = ISO === 1'b1 ? 16'h0000 : 'x;
        end else if (iso_before !== 1'b0)
            DOUT = decision;
    endtask

    // Act only once every control of one clock edge has arrived, because controls that change
    // on the same edge (WLE falling as A is reset, for example) must not be seen one at a time.
    always @(A or DIN or PCH_B or WLE or RDE or WRE or SAE or SLP or ISO) begin
        #0;
        update();
    end

endmodule
