Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone, a second time later, and the first cut once it had landed. Its revision B, the retention sleep mode, was reviewed the same way before it was built, and again once it had landed. Each finding below was shown with a failing case. The table gives the fix and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A cold one at fs or ss, -40 C, settles near V_M, because MA's leakage is smaller than MN's gate current.
     - Cell sized first, in the order MN, MP, MA, V_M, MD. The sizing showed MP's gate-drain overlap current as a second load, so MP is kept narrow.
     - ``hold`` at every corner, both supplies and both temperatures (row hold_margin); sizing record in the design notes.
   * - R2
     - high
     - Read disturb is worst at sf, 1.08 V, 125 C, and a written one is hardest at fs, 1.32 V, -40 C.
     - sf corner at 1.08 V; the written one at fs, 1.32 V, -40 C run as a crossing.
     - ``cell`` (disturb_margin_mv, written_one) at every corner and both supplies; ``func`` at sf. ``func`` at fs, 1.32 V, -40 C in ``make crossings`` (0 errors, design notes, section Crossings of the ranges).
   * - R3
     - high
     - StrongARM kickback lands on one input only and a shared VREF takes 16 kicks.
     - Each sense amplifier holds its own reference node on a kit MIM capacitor matched to the bit-line, sampled from VREF during precharge.
     - ``sa`` bench (kickback on each input and their difference, rows sense_decisions and sense_offset); ``read`` prints both sense margins at every corner.
   * - R4
     - high
     - A one read over 15 zeros at ff, 1.32 V, 125 C droops while the bit-line floats 6 ns.
     - VREF midway between the worst one and zero levels, one law in VDD.
     - ``read`` at every corner, both sense margins printed.
   * - R5
     - high
     - The hold bench could pass a flipped or sagging cell.
     - Margin signed for the intended state, negative when STB is off its rail; DC level checked against a 50 ms transient, the worse of the two taken.
     - ``tests/test_hold.py`` (a flipped cell, a sagging one, both orders of DC and transient, garbled input).
   * - R6
     - medium
     - A one in a column written to zero back to back sees its bit-line high only 4 ns in 16.
     - Time-averaged DC balance of ST with the bit-line high a quarter of the time.
     - ``hold`` figure traffic_margin_mv, project row hold_traffic, at every corner, both supplies and both temperatures.
   * - R7
     - medium
     - The functional order never read a word right after writing it, and most reads left DOUT unchanged.
     - Access order changed so that every read after the first toggles all 16 outputs. ``func`` now reads word 0 after word 15 is written, and ``read`` reads word 15 right after each write.
     - ``func`` and ``read`` at every corner.
   * - R8
     - medium
     - The bit-line signal budget used a nominal cell.
     - Signal target set for a three-sigma weak cell; VRD keeps MA in strong inversion at ss, -40 C.
     - ``read`` at every corner; row read_current_mismatch (50 samples at ss).
   * - R9
     - medium
     - Read energy is specified on the schematic with wire loads, but the bench will run on the extraction once the core is drawn.
     - None. Each figure names the netlist it came from.
     - README's table of results.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - Sustained zero writes to a column at ss or fs, -40 C, let a stored one sag below V_M, since MA restores it only a quarter of the time.
     - The write-traffic balance runs at every corner and temperature, not only hot.
     - Project row hold_traffic (min 120 mV) at every corner, 1.08 and 1.32 V, -40 and 125 C.
   * - S2
     - high
     - A written zero has no mismatch margin: V_M barely above the level MA reaches in the pulse.
     - MA widened and MP strengthened. A margin above zero was found not to be enough, so the written level itself is held in every sample too.
     - Project rows write_zero_mismatch and written_zero_mismatch at fs and ss, 1.08 V, -40 C, 50 samples.
   * - S3
     - high
     - The locked hold mismatch row runs at 1.08 V only, while a cold one is hardest at 1.32 V.
     - Project row at tt, ss and fs, 1.32 V, -40 C. At tt the hold bench once lost three samples' one because its transient started with the supply at 0 V; it now starts from an operating point (design notes, section Failures met).
     - Project row hold_mismatch_high_supply, 50 samples, mean minus three sigma at least 60 mV.
   * - S4
     - medium
     - READY's meaning was undefined, so a host could repeat an access or hang after reset.
     - READY is high whenever the next edge can accept a request, idle after reset included; each edge with REQ and READY high starts one access; read data is valid from edge 5 of the read until the next read's edge 4.
     - Sequencer RTL; the host in the ``func`` and ``read`` benches. The ``seq`` bench checks every control edge and the reset (rows sequencer_bench and sequencer_reset).

Review of the first cut
-----------------------

The landed netlists, benches and notes were read once more against the plan, with one single-cell run at ss, 1.08 V, -40 C, a clean-clone CI run, and short transients of a single cell and an idle macro.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - ``read`` read word 15 10 ns after writing it, while the written one still sat above VDD. A one that has sat in standby reads from about V_M + 160 mV and pulls the bit-line down when read.
     - ``read`` now starts words 14 and 15 with checkerboards whose ones sit at 0.48 VDD + 120 mV, under V_M + 120 mV at every corner, and reads them before writing and reading word 15 twice in a row. The smallest signal over every one and zero read is taken, with neighbours reading the opposite value.
     - Rows bitline_signal and read_standby_one_start; figure ``read.st_one_low_mv`` (lowest ST of a stored one after its read, less V_M); the core's row core_bitline_signal reads the same standby one.
   * - F2
     - high
     - The reference MIM was 25.5 fF against a column of about 29 fF, and only the MIM followed the cap corner, so the StrongARM kick left 20 to 50 mV of bias at the decision.
     - REF carries the column's own devices (16 access devices and the write driver's output pair) and a MIM for the bit-line wire alone, sized from the extracted core. The read margins are taken where the winning latch node crosses VDD/2.
     - ``column`` prints ``column_cap_ff`` and ``reference_cap_ff`` at every corner on the extracted core; ``sa`` prints both capacitances and the kick residue at the decision; ``read`` prints both margins at the decision.
   * - F3
     - medium
     - ``read`` never measured the host's error count, and a missing crossing left the previous column's value in place.
     - The host's count is read on DONE's edge. Every measurement starts from a value that fails, and a missing crossing leaves every figure unprinted.
     - Row read_errors at 0; rows of ``read`` fail when a figure is missing.
   * - F4
     - medium
     - A written one reached 1.57 V at ss, 1.32 V, close to the 1.65 V that the kit's process specification allows on lv gates, and nothing printed it.
     - None in the cell. The peak is measured through the real write driver on the extracted core.
     - Row written_one_peak (at most 1.65 V) at every corner, 1.08 and 1.32 V, bench ``write``.
   * - F5
     - medium
     - ``func`` took 1650 to 2300 s of one thread per corner, and CI's wall time on a 2-core machine would be close to its limit.
     - KLU, a 100 ps print step, the XSPICE time-step tolerance back at its default, and eight accesses in ``func``.
     - CPU seconds of every bench in the README; before-and-after figures in the design notes.
   * - F6
     - medium
     - An idle macro draws about 5.5 uA at ff, 1.32 V, 125 C, of which the cells are 1.3 uA.
     - A whole-macro standby bench that prints the array's and the periphery's current apart. Its reduction is later work.
     - ``standby`` at every corner, a printed figure.

Review of revision B
--------------------

The retention sleep mode was reviewed before design work against the specification, the plan's revision B and the landed netlists of the word-line driver, write driver, sense amplifier, precharge and control buffers, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - A wake at ss, 1.08 V, -40 C from VDDP near ground, with one control for the switch and the clamps: the switched logic powers up at random while VDDP returns, and a word-line can follow a half-powered pull-down and write ones into the zeros of its row.
     - ISO, raised an edge before SLP and released WAKE_CYCLES edges after SLP falls, also after a reset in sleep. The clamps and the always-on off devices follow ISO, and ISO also holds the word-line pull-up's gate and SAE low.
     - ``seq`` checks the order of ISO, SLP and READY, with resets during entry, sleep and wake (row sequencer_bench); ``wake`` from VDDP at 0, 35 % and 70 % of VDD prints the lowest word-line and bit-line and checks every cell (rows wake_wordline, wake_bitline, wake_cells); ``sleep`` through a whole sleep (rows sleep_wordline, sleep_bitline, sleep_cells, sleep_errors).
   * - B2
     - high
     - A PMOS pull-up of an always-on node held off by its gate from a source on VDDP leaks into the dead rail, about 1 uA over the word-line and write-driver pull-ups at ff, 1.32 V, 125 C; a switched node clamped to VDD holds VDDP near 0.9 V.
     - Every pull-up of WL or BL has its source and well on VDD (the word-line pull-up is the park device, the write driver's pull-up pair and the precharge); switched nodes are clamped low only.
     - ``standby`` prints VDDP's settled level and the sleep current share by share at every corner (rows sleep_periphery, sleep_switch).
   * - B3
     - high
     - In sleep the read gates' 2 um PMOS leak from every word-line into the VRD pin, about 2.9 uA at ff, 1.32 V, 125 C.
     - A cut device between the VRD pin and the drivers, with the decoupling on the pin side. In sleep the read gate's PMOS turns on as VDDP falls, so each driver also cuts its PMOS half, which keeps the shared line from rising to VDD and dumping its charge on the pin at the wake. A shorted device on ISO_INT takes back the cut devices' gate charge.
     - ``standby`` prints the VRD and VREF pin currents apart; ``wake`` prints the step on VRD at the wake and the bit-line signal of the first read after it; ``wordline`` (row wordline_read_settle) with the cuts in the path.
   * - B4
     - medium
     - A switch chosen by its off-state budget alone fails the active drop, and one chosen by the drop leaks near its allowance.
     - The switch is sized by calculation from the on-current and off-current per um of each candidate device, with the drop budgeted as a mean over the access and the peak printed.
     - Design notes, section Retention sleep (``switch_devices``); ``read`` at ss prints the mean and peak drop (row active_drop); every revision A row run with the switch in the path; the switch's area from the kit's device cell (``make switch-area``).
   * - B5
     - medium
     - The sleep current adds up past the allowance even with B2 and B3 fixed: the word-line write pull-downs, the bit-line pull-downs, the SLP buffer and the switch.
     - The 25 % is allocated share by share; the pull-downs sit behind always-on off devices, thick where speed allows; the buffers' devices that are off in sleep are thick or long.
     - ``standby`` prints each share against the allocation at every corner (rows sleep_periphery and sleep_switch at ff, 1.32 V, 125 C, and sleep_periphery_ss_hot at ss, 1.08 V, 125 C).
   * - B6
     - medium
     - With an ideal supply the VDD dip during the wake is zero whatever the switch does.
     - The sleep benches feed VDD through 2 Ohm with 10 pF of decoupling at the pin, as the datasheet states, and take the dip at the pin.
     - ``sleep`` and ``wake`` at every corner (rows sleep_vdd_dip and wake_vdd_dip).

Review of the retention sleep mode
----------------------------------

The landed sleep mode was read with its netlists, benches and notes, its sleep, wake and standby benches were rerun at ff and ss on a copy, and the waveforms of a wake at ss, 1.08 V, -40 C were read through the first read. A word-line and cell run at sf, 1.08 V, 125 C with VRD moved under its law followed. One reading of the read bench's waveforms on the signed-off macro, at ff, 1.32 V, 125 C and at ss, 1.08 V, -40 C with the VREF pin saved, gave G1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W4
     - medium
     - The first read after a wake sees VRD 9 to 13 mV under its level at SAE, while the drivers' side of the VRD cut recharges, and no bench ran it at the low edge of the read level, where the read disturb is worst.
     - The low edge of VRD's window is run with the first read after a wake from VDDP at ground at sf, 1.08 V, 125 C.
     - Rows wake_cells_read_level_low and wake_errors_read_level_low (``wake`` at sf, VDDP from ground, VRD 30 mV under its law).
   * - W5
     - high
     - At sf, 1.08 V, 125 C a zero being read flipped with VRD 30 mV under its law in the word-line bench, while the lone cell kept 238 mV of margin over 50 samples. The cell bench holds the bit-line at VDD through 2 kOhm and the word-line bench through an ideal source. With the same ideal source the lone cell flips 20 mV under the law, so the bit-line's source, not the driver's transient, made the difference. A wider MD moves the edge but costs the write of a one at fs, 1.32 V, -40 C, which is the same contest of MA against MD with the word-line at VSS.
     - MA lengthened to 0.28 um and MD widened to 1.3 um, which keeps 184 mV of margin for a zero being read with an ideal bit-line at VRD = VDD - 0.73 V at sf, and the write driver's pull-up made strong enough to write a one at fs, 1.32 V, -40 C. VRD's law moved to VDD - 0.70 V, with a window of 30 mV each way (design notes, section Read level and its window).
     - Rows wordline_read_disturb and read_disturb_mismatch at the law and 30 mV under it (wordline_read_disturb_read_level_low, read_disturb_mismatch_read_level_low), write_one_mismatch and written_one_level; ``wordline`` prints the undershoot and the release's kick on the zero at every corner.
   * - G1
     - high
     - When PCH_B rises, the 16 reference switches dump their channel charge on the VREF line, which has only the pin's 2 kOhm behind it. The line jumps 178 mV at ff, 1.32 V, 125 C and 147 mV at ss, 1.08 V, -40 C, and REF is sampled 37 mV above VREF at ff and 20 mV at ss, while the bit-lines step 14.5 and 11 mV. At ff a one read from its standby level stands 6 mV above its reference just before SAE, and its margin at the decision leans on the kickback's asymmetry.
     - Each reference switch reaches VREF through a thick cut of its own, whose resistance keeps the switches' charge off the shared line, and the switch is halved to 0.5 um so that REF steps about as far as the bit-line. A MIM on the line was tried and not kept (design notes, section Reference path).
     - ``read`` prints at every corner the line's kick, REF's and BL's steps at the release, REF less VREF's law, and both margins just before SAE and at the decision. Rows sense_margin_one and sense_margin_zero.
   * - W1
     - high
     - The sleep rows take the periphery against the array's mean over a zero and a one background. On a one background alone the periphery is 25.3 % of the array at ff, 1.32 V, 125 C and 32.0 % at ss, 1.08 V, 125 C, and the switch 6.6 % at ff.
     - Each share is taken against the array on the same background, and the worse background is judged. The reference nodes are cut from VREF in sleep, and the header is one section of 360 um (design notes, sections Switch sizing and Reference path).
     - Rows sleep_periphery (ff), sleep_periphery_ss_hot (ss, 125 C) and sleep_switch (ff), on the worse background against the same background's array; ``standby`` prints every share on each background at every corner.
   * - W2
     - high
     - The one margin at ff is 3.4 sigma of the sense offset, and the offset is known only at tt, ss and ff, so the margin in sigmas is unknown at fs and sf.
     - The offset is taken over 50 samples at all five corners, and both margins are held at 4.5 times the offset row's 8 mV.
     - Row sense_offset at all five corners; rows sense_margin_one and sense_margin_zero at every corner, and at the window edges where each is weakest (sense_margin_one_reference_high, sense_margin_zero_read_level_high).
   * - W3
     - medium
     - At ss the one's bit-line falls 53 mV from the word-line's edge to SAE, while REF moves 2 mV, and no bench prints it. REF then sits about 16 mV above the midpoint of the two levels at ss.
     - ``read`` prints the one's fall and REF's distance from the midpoint of the lowest one and the highest zero at every corner. VREF's law moved to VDD - 0.11 V from them and from the margins at both ends of its window (design notes, section Reference path).
     - Figures one_fall_mv and ref_distance_mv of ``read`` at every corner; the margins of W2.
   * - D1
     - low
     - Four statements went beyond the runs: cold standby on a one background, leakage against the 6T cell off ff, the disturb rows' bit-line, the hold row's corner.
     - Each restated as it holds.
     - None, documents only.
