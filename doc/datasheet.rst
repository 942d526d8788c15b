nelta-cache 16 x 16 SRAM macro
==============================

nelta-cache is a 256-bit static memory of 16 words of 16 bits on IHP SG13G2, for the L1 data cache of a small embedded processor. Its cell has four transistors and no load. A stored one is held by the leakage of the cell's access PMOS against that of its hv NMOS driver, so the array draws less standby current than a 6T array of the same lv devices when hot. A read takes 4.3 ns from the word-line edge to valid data at the worst corner, and every bit is held from 1.08 to 1.32 V and from -40 to 125 C. In retention sleep the periphery is switched off and the macro draws 2.0 uA at ff, 1.32 V, 125 C, 1.83 uA of it in the array, against 7.8 uA idle.

The macro contains the 16 x 16 array with its precharge row (sram_core, drawn), a 4-to-16 NAND decoder, a three-level word-line driver per row, an inverter write driver and a StrongARM sense amplifier per column, buffers on every control input, and a sleep block (sram_sleep) with the periphery's supply switch, its isolation buffers and the cut on VRD. A synthesised sequencer runs each access in eight cycles of a 500 MHz clock.

Every figure below says where it comes from: the extracted layout (the drawn core with the periphery's schematics), the schematic, or the model, with the run that made it.

Ports
-----

Macro (sram_macro):

==========  =========  ===========================================================================
Port        Direction  Function
==========  =========  ===========================================================================
A[3:0]      in         word address, decoded while WLE is high
DIN[15:0]   in         write data, driven onto the bit-lines while WRE is high
DOUT[15:0]  out        read data, held from the fall of SAE until the next SAE or ISO
PCH_B       in         precharge, active low: bit-lines at VDD while low
WLE         in         word-line enable
RDE         in         read: the selected word-line goes to VRD
WRE         in         write: the selected word-line goes to VSS and the write drivers drive
SAE         in         sense enable, the amplifiers decide on its rise
SLP         in         retention sleep: the periphery's supply switch opens while high
ISO         in         isolation: precharge on, every word-line at VDD and DOUT low while high
VRD         in         read level of the word-line, VDD - 0.65 V
VREF        in         sense reference, VDD - 0.1 V
VDD, VSS    supply     1.08 to 1.32 V
==========  =========  ===========================================================================

Sequencer (sram_seq):

==========================  ==========  ================================================================
Port                        Direction   Function
==========================  ==========  ================================================================
CLK                         in          500 MHz clock, rising edges
RST_N                       in          asynchronous reset, active low, to be released in step with CLK
REQ                         in          request, taken on a rising edge while READY is high
WE                          in          write when high, read when low
ADDR[3:0]                   in          address
WDATA[15:0]                 in          write data
SLEEP                       in          retention sleep requested while high
READY                       out         high while the next rising edge can take a request
A[3:0], DIN[15:0]           out         address and write data to the macro, changed only at edge 0
PCH_B, WLE, RDE, WRE, SAE   out         the macro's controls
SLP, ISO                    out         the macro's sleep controls
==========================  ==========  ================================================================

VRD and VREF each follow one law in VDD and come from the system through a source impedance of at most 1.5 kOhm (VRD) and 2 kOhm (VREF), the values of every bench. The macro holds 7.8 pF of MIM capacitance on VRD, which returns the word-line's charge when a row opens.

Access sequence
---------------

An access takes eight clock edges, 2 ns apart, from edge 0, the edge that takes the request. While the macro is idle, PCH_B is low and every word-line sits at VDD. The processor's inputs must be valid within 0.8 ns of a clock edge, and the sequencer's outputs are valid within 0.8 ns of it.

::

    read
    edge         0    1    2    3    4    5    6    7    0
    PCH_B   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
    RDE     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
    WLE     _______________/‾‾‾‾‾‾‾‾‾\________________________
    WL      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_VRD_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    SAE     _________________________/‾‾‾‾\___________________
    DOUT    =previous read===========XXXXX=read word==========
    READY   ‾‾‾‾‾\__________________________________/‾‾‾‾\____

    write
    edge         0    1    2    3    4    5    6    7    0
    PCH_B   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
    WRE     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
    WLE     _______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
    WL      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_VSS__________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    READY   ‾‾‾‾‾\__________________________________/‾‾‾‾\____

The address and write data are latched at edge 0. Precharge is released at edge 1, before any word-line leaves VDD, and the word-line opens at edge 2. A read fires the sense amplifiers at edge 4, two periods after the word-line, and DOUT is valid from edge 5 until edge 4 of the next read. A write holds the word-line at VSS from edge 2 to edge 5 and its drivers until edge 6. READY rises at edge 7, so a request held high starts the next access on the following edge. A reset in the middle of a write may leave the word being written undefined. After every reset READY stays low for two edges, while ISO is held.

Retention sleep
---------------

In retention sleep the cells keep their data on VDD as in standby, and the rest of the periphery is switched off. The host raises SLEEP. The sequencer finishes any access under way, raises ISO at its next edge with precharge on and every enable low, and SLP one edge later. While asleep READY is low and REQ is ignored. When the host lowers SLEEP, SLP falls at the next edge, and ISO falls and READY rises two edges after that (WAKE_CYCLES = 2), so the first access after a wake starts 6 ns after the edge that saw SLEEP low. A reset at any time drops SLP at once and holds ISO high, with READY low, until two edges after its release. DOUT is low while ISO is high, and it holds no read data after a sleep until the next read.

::

    sleep and wake
    edge        n    n+1  n+2            w    w+1  w+2  w+3
    SLEEP   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________
    ISO     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
    SLP     _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________
    VDDP    ‾‾‾‾‾‾‾‾‾‾\____ ... __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    READY   ‾‾‾‾\__________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾

The sleep benches feed VDD from an ideal source through 2 Ohm, with 10 pF of the chip's decoupling at the macro's VDD pin, and the dip during the wake is taken at the pin. VRD and VREF stay at their laws in VDD through a sleep.

Operating conditions
--------------------

=====================  ===============================  =======================================
Condition              Range                            Note
=====================  ===============================  =======================================
VDD                    1.08 to 1.32 V
Temperature            -40 to 125 C
VRD                    VDD - 0.65 V                     source impedance at most 1.5 kOhm
VREF                   VDD - 0.1 V                      source impedance at most 2 kOhm
Clock                  500 MHz                          eight cycles an access
VDD source for a wake  2 Ohm, 10 pF at the VDD pin      as the sleep benches feed it
=====================  ===============================  =======================================

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, slow passives), ff (1.32 V, 125 C, fast passives), fs (fast NMOS, slow PMOS, 1.08 V, -40 C) and sf (slow NMOS, fast PMOS, 1.08 V, 125 C).

Characteristics
---------------

Unless a row says otherwise, the figures come from one run of ``.ci/run`` on a fresh clone of commit 65eb752, 2026-12-26 (CI run H below), the final circuits of the retention sleep mode. CI runs E, F and G, on the same circuits, gave the same figure in every row but those of ``wake``, whose start was changed after them. "Extracted" means the drawn core from its extraction with the periphery from its schematics, and "schematic" the block's schematic with junction areas and estimated wire loads.

Read
~~~~

======================================  =======  =======  =======  =======  =======  ==========  =========
Figure                                  tt       ss       ff       fs       sf       Limit       Netlist
======================================  =======  =======  =======  =======  =======  ==========  =========
Read access, WL edge to DOUT (ns)       4.20     4.34     4.23     4.24     4.32     at most 6   extracted
Bit-line signal at SAE (mV)             172.8    102.6    263.5    125.1    246.4    at least    extracted
                                                                                     100
Sense margin of a one (mV)              28.0     34.6     24.8     36.8     36.6                 extracted
Sense margin of a zero (mV)             108.0    56.1     187.6    67.7     151.5                extracted
Bit-line signal, core alone (mV)        189.9    118.9    282.8    140.1    268.8    at least    extracted
                                                                                     100
Read energy per 16-bit access (pJ)      3.15     2.41     4.39     2.48     2.69     at most 5   extracted
                                                                                     (tt)
Drop across the supply switch, mean     2.5      3.3      2.6      3.0      2.8      at most 30  extracted
over an access (mV)                                                                  (ss)
Drop across the supply switch, peak     38.6     33.8     47.4     36.0     35.8                 extracted
(mV)
Column capacitance (fF)                 40.58    40.71    39.98    40.61    40.82                extracted
Word-line settling to VRD (ns)          0.55     0.95     0.40     0.64     0.65     at most 1   schematic
Sense offset sigma, 50 samples (mV)     5.72     5.00     7.29                       at most 8   schematic
Read current, 3 sigma weak (uA)                  7.23                                at least    schematic
                                                                                     1.7
======================================  =======  =======  =======  =======  =======  ==========  =========

The sense margins are the distance of each bit-line from its amplifier's sampled reference at the latch decision, in the read bench, which reads a one that starts at its standby level next to neighbours reading zeros. The core-alone signal reads the farthest cell of the farthest column through a 2 kOhm word-line source (``column``, on signoff/sram_core.toml). The read energy counts the supply switch, since every block draws from the macro's VDD pin. The bit-line of the worst corner is plotted below (``make plots``, extracted).

.. image:: plots/bitline_ss.png

Write and disturb
~~~~~~~~~~~~~~~~~

==================================================  ==================  ================  =========
Figure                                              Worst               Limit             Netlist
==================================================  ==================  ================  =========
Peak ST of a written one                            1.474 V (fs, 1.32)  at most 1.65 V    extracted
Bit-line fall of a write                            0.599 ns (sf)       at most 2 ns      schematic
Written zero, V_M less MA's level, mean - 3 sigma   29.4 mV (fs)        at least 0        schematic
Read disturb, every one of 50 samples               335.8 mV (sf)       at least 100 mV   schematic
Read disturb through the driver's release           201.6 mV (sf)       at least 100 mV   schematic
==================================================  ==================  ================  =========

Retention
~~~~~~~~~

===================================================  =============  ====================  ===============  =========
Figure                                               Worst          At                    Limit            Netlist
===================================================  =============  ====================  ===============  =========
Hold margin                                          161.0 mV       ss, 1.08 V, -40 C     at least 120 mV  schematic
Hold margin, mean - 3 sigma, 50 samples              145.8 mV       fs, 1.08 V, -40 C     at least 60 mV   schematic
Hold margin, mean - 3 sigma, 50 samples, 1.32 V      136.1 mV       ss, 1.32 V, -40 C     at least 60 mV   schematic
A one under back-to-back zero writes to its column   135.2 mV       ss, 1.08 V, -40 C     at least 120 mV  schematic
===================================================  =============  ====================  ===============  =========

The 1.32 V mismatch row runs at tt, ss and fs; it gives 205.7 mV at tt and 156.9 mV at fs. Each one is also held for 50 ms in a transient from its written level, which settles within 2.1 mV of the DC balance in every hold run of CI run C (design notes, section Failures met).

The hold margin is each storage node's distance from the inverter's trip point in standby. It is smallest cold, where the access device's leakage barely beats the inverter NMOS's gate current. The model gives the margin's mean and sigma over temperature, and from them the retention yield.

Retention of a stored one over temperature at 1.08 V (model, from ``make plots``: ``signoff sim signoff/sram.toml model`` at ss and fs). The margin's mean and sigma were simulated at the temperatures marked "sim." and interpolated at the others. A macro fails when any of its 256 bits has less margin than the limit.

=======  ======  ==============  ===============  ====================  ===========================
Corner   T (C)   Mean (mV)       Sigma (mV)       Bit below 0 mV        Macros with every bit
                                                                        above 120 mV
=======  ======  ==============  ===============  ====================  ===========================
ss       -40     160.7 (sim.)    12.4             1.5e-38               0.872
ss       -35     175.5 (int.)    13.3             7.2e-40               0.9959
ss       -30     196.8 (sim.)    14.7             6.3e-41               0.99998
ss       -20     264.1 (sim.)    19.6             8.6e-42               1 - 2e-11
ss       0       451.1 (sim.)    15.1             below 1e-100          1
ss       125     503.6 (sim.)    14.6             below 1e-100          1
fs       -40     193.6 (sim.)    12.3             9.9e-56               0.9999997
fs       -30     238.6 (sim.)    15.5             4.6e-54               1 - 2e-12
fs       0       482.8 (sim.)    16.9             below 1e-100          1
fs       125     555.9 (sim.)    14.4             below 1e-100          1
=======  ======  ==============  ===============  ====================  ===========================

No bit is expected to lose its data at any corner or temperature. At ss, 1.08 V, -40 C about one macro in eight has a bit whose margin falls below 120 mV under mismatch, while the specification's 120 mV limit applies to the nominal cell (161.0 mV there) and its 60 mV limit to the mean less three sigma (145.8 mV at fs). The model's hold sigma is 20 to 35 % below that of the 50-sample runs, because it leaves out mobility and W/L mismatch (design notes, section Model of the read and retention), so these yields are optimistic by about that much in sigma.

.. image:: plots/hold_margin.png

.. image:: plots/retention_failure.png

Standby and sleep
~~~~~~~~~~~~~~~~~

===================================================  ===========  ===================  ===========  =========
Figure                                               Value        At                   Limit        Netlist
===================================================  ===========  ===================  ===========  =========
Cell leakage against a 6T cell of the same devices   68.9 %       ff, 1.32 V, 125 C    at most 75   schematic
Idle macro, zero background                          7751 nA      ff, 1.32 V, 125 C                 extracted
of which the array                                   1831 nA      ff, 1.32 V, 125 C                 extracted
Sleeping macro, zero background                      2009 nA      ff, 1.32 V, 125 C                 extracted
Sleeping macro, one background                       870 nA       ff, 1.32 V, 125 C                 extracted
Periphery asleep, against the array's mean           14.0 %       ff, 1.32 V, 125 C    at most 25   extracted
                                                     23.9 %       ss, 1.08 V, 125 C    at most 25   extracted
Supply switch off, against the array's mean          3.6 %        ff, 1.32 V, 125 C    at most 5    extracted
Idle macro, zero background                          45.9 nA      tt                                extracted
Sleeping macro, zero background                      15.4 nA      tt                                extracted
===================================================  ===========  ===================  ===========  =========

The cell leakage misses the stretch goal of 55 %. Most of the idle current is in the periphery, which the sleep mode switches off. The array's own current depends on the data: a one background draws 695 nA at ff, 1.32 V, 125 C against 1831 nA for zeros, so the periphery's share is taken against the mean of the two, as the specification averages the cell's leakage over stored zero and one. Against a one background alone the periphery is 25.3 % at ff and 32.0 % at ss, 1.08 V, 125 C, over the 25 % budget, and the switch 6.6 % at ff, over its 5 %; that reading stays open until the plan's meaning is settled. At tt the sleeping periphery, 5.9 nA, is about as large as the array's 6.2 nA mean, and cold both are a few nanoamperes or less.

======  ============  ============  ============  ============  ==========  ===========  ============
Corner  Idle, zero    Sleep, zero   Sleep, one    Array, mean   Periphery   Share (%)    VDDP asleep
        (nA)          (nA)          (nA)          (nA)          (nA)                     (mV)
======  ============  ============  ============  ============  ==========  ===========  ============
tt      45.9          15.4          8.5           6.19          5.92        95.7         43
ss      2.93          1.53          0.86          0.39          0.83        211          902
ff      7751          2009          870           1263          177.3       14.0         3.1
fs      11.5          3.69          2.49          0.75          2.38        317          694
sf      2270          694           391           488           54.8        11.2         6.0
======  ============  ============  ============  ============  ==========  ===========  ============

The figures come from ``standby``: 10 us idle, then a sleep to 400 us, the currents averaged at the end of each phase. Cold, the switched rail falls far more slowly than the run, so VDDP is still high there and the sleep figures are those of the first few hundred microseconds.

Sleep and wake
~~~~~~~~~~~~~~

==================================================  =======  =======  =======  =======  =======  ===========  =========
Figure                                              tt       ss       ff       fs       sf       Limit        Netlist
==================================================  =======  =======  =======  =======  =======  ===========  =========
Wrong DOUT bits and lost cells over a sleep         0        0        0        0        0        0            extracted
Wake, SLP's fall to VDDP within 30 mV, from 0 V     1.83     3.46     1.38     2.59     2.46     at most 4    extracted
(ns)                                                                                             (ss)
VDD dip at the pin in a wake (mV)                   6.7      2.9      11.9     3.5      5.2      at most 50   extracted
Lowest word-line under VDD, sleep and wake (mV)     1.7      5.9      2.1      1.6      1.4      at most 50   extracted
Lowest bit-line under VDD, sleep and wake (mV)      0.4      0.5      0.7      0.5      0.3      at most 50   extracted
Highest DOUT while ISO is high (mV)                 4.5      28.0     6.3      2.9      4.2      at most 100  extracted
Bit-line signal, first read after a wake (mV)       186.4    115.2    279.0    137.0    258.5                 extracted
VRD under its level at that read's SAE (mV)         10.0     8.8      13.0     8.2      8.4                   extracted
VDDP at the end of a 5 us sleep (mV)                1162     1108     1.8      1092     5.7      at most 100  extracted
                                                                                                 (ff)
==================================================  =======  =======  =======  =======  =======  ===========  =========

``sleep`` writes and reads words 0 and 15 of a checkerboard through the cosimulated sequencer, sleeps 5 us with its clock stopped, wakes and reads them again, and checks every cell. ``wake`` wakes the macro from VDDP held at 0, 35 % and 70 % of VDD, with the output latches at random, and reads word 14, whose ones start at their standby level. The figures are the worst of both benches at each corner; the first read's figures are those of ``wake``, whose drivers' side of the VRD cut starts at ground, below anywhere a sleep leaves it, so that the wake dumps the most charge on the VRD pin. The supply switch is a thick-oxide PMOS of 560 um in two sections, 240 and 320 um, with about 0.8 pF of gate and 599 um2 in the kit's device cells (``make switch-area``), 18.8 % of sram_core. VDDP has no decoupling of its own.

Model
~~~~~

The model (``nelta/model.py``) predicts the bit-line signal from the cell's read current, the column's extracted capacitance and the word-line's settling, each simulated at the corner in hand, and is compared with a transistor read of the extracted core in the same run (``model`` bench, CI run H).

=====================================================  =======  =======  =======  =======  =======  ============
Figure                                                 tt       ss       ff       fs       sf       Limit
=====================================================  =======  =======  =======  =======  =======  ============
Bit-line signal, model (mV)                            175.5    105.3    256.7    126.5    243.1
Bit-line signal, extracted transistors (mV)            177.7    106.8    268.0    129.2    251.6
Difference (%)                                         1.2      1.5      4.2      2.1      3.4      at most 15
Signal of a three-sigma weak cell, model (mV)          170.9    100.0    252.4    121.6    239.1
Sense margin: half that less 3 offset sigmas (mV)      68.5     35.0     105.2    45.0     102.4    at least 10
Sense-limited access time, model (ns)                  1.08     1.85     0.80     1.46     1.17
=====================================================  =======  =======  =======  =======  =======  ============

The sense-limited access time is the word-line's settling, the time for a weak cell to reach six offset sigmas, and the latch delay. The sequencer fires SAE two periods after the word-line edge, so the macro's access time is the 4.2 to 4.3 ns of the read table.

Sequencer
~~~~~~~~~

The sequencer's self-checking bench in Icarus runs 600 accesses with sleeps among them around a behavioural model of the macro, and makes 66720 checks of the controls' edges, the sleep sequence, READY and the data, with no failure. After reset no output bit is unknown. The routed sequencer has a worst setup slack of 0.137 ns (slow corner, 1.08 V, 125 C) and a worst hold slack of 0.165 ns (fast corner, 1.32 V, -40 C) with a 5 % derate, and no routing, antenna, slew, capacitance or fanout violation (``seq`` and ``flow`` benches, CI run H).

Area and layout
---------------

The drawn core (array and precharge row) is 44.32 x 71.94 um, 3188 um2, with a cell of 2.32 x 4.24 um (``make layout``). It passes the kit's DRC and LVS, and its extraction gives every bit-line 13.7 to 13.8 fF of wiring. The periphery is not drawn. Its largest part is the 7.8 pF MIM on VRD, 5184 um2; the supply switch takes 599 um2. The sequencer, routed with sg13g2_stdcell, uses 196 cells and 3358 um2 in a 100 x 100 um core (``sh flow/run.sh``).

.. image:: layout.png

The core, from ``make layout-png``. Bit-lines run vertically on Metal2 and word-lines horizontally on Metal1.

.. image:: sequencer_layout.png

The routed sequencer, from ``make flow-png``.

Runs
----

============  ===================================================================================
Run           What
============  ===================================================================================
CI run A      ``.ci/run`` on a fresh clone of commit ac680fb with an empty HOME, 2026-12-25
CI run B      ``.ci/run`` on a fresh clone of commit 0e9497d with an empty HOME, 2026-12-25
CI run C      ``.ci/run`` on a fresh clone of commit 5d9bc2a with an empty HOME, 2026-12-25
CI run D      ``.ci/run`` on a fresh clone of commit 94aa6da with an empty HOME, 2026-12-25: the same worst figure of every row, and the same read figures at each corner, as CI run C
CI run E      ``.ci/run`` on a fresh clone of commit e2c7d7b with an empty HOME, 2026-12-25, the retention sleep mode in its final circuits: every row met, one planted fault's patch no longer applied
CI run F      ``.ci/run`` on a fresh clone of commit 43712c8 with an empty HOME, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, and the same figure in every row as CI run E
CI run G      ``.ci/run`` on a fresh clone of commit 1ce88d4 (documents and the pending list changed since 43712c8) with an empty HOME, 2026-12-26: both configurations SIGNOFF PASS, 1934 s of wall time with no other work on the machine
CI run H      ``.ci/run`` on a fresh clone of commit 65eb752 with an empty HOME, beside the working tree, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, 1922 s of wall time with no other work on the machine; the wake bench starts the VRD line at ground
make plots    ``make plots`` on the tree of commit e2c7d7b, 2026-12-25: the circuits, benches and model of CI run E
============  ===================================================================================
