Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone, and a second time later. Each finding below was shown with a failing case. The table gives the fix and the test or run that covers it, or the pending key that will.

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
     - ``cell`` (disturb_margin_mv, written_one) at every corner and both supplies; ``func`` at sf. The crossing run of ``func`` is pending (key ``crossings``).
   * - R3
     - high
     - StrongARM kickback lands on one input only and a shared VREF takes 16 kicks.
     - Each sense amplifier holds its own reference node on a kit MIM capacitor matched to the bit-line, sampled from VREF during precharge.
     - ``sa`` bench (kickback on each input and their difference), run with ``signoff sim`` outside CI since no row uses it; ``read`` prints both sense margins at every corner.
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
     - Access order changed so that every read after the first toggles all 16 outputs.
     - ``func`` at every corner.
   * - R8
     - medium
     - The bit-line signal budget used a nominal cell.
     - Signal target set for a three-sigma weak cell; VRD keeps MA in strong inversion at ss, -40 C.
     - ``read`` at every corner. Mismatch samples of the read current outside CI are pending (key ``read-mismatch``).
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
     - Project row at ss and fs, 1.32 V, -40 C.
     - Project row hold_mismatch_high_supply, 50 samples, mean minus three sigma at least 60 mV.
   * - S4
     - medium
     - READY's meaning was undefined, so a host could repeat an access or hang after reset.
     - READY is high whenever the next edge can accept a request, idle after reset included; each edge with REQ and READY high starts one access; read data is valid from edge 5 of the read until the next read's edge 4.
     - Sequencer RTL; the host in the ``func`` and ``read`` benches. The self-checking logic bench and reset test are pending (key ``sequencer-bench``).
