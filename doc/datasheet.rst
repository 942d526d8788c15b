nelta-cache 16 x 16 SRAM macro
==============================

nelta-cache is a 256-bit static memory of 16 words of 16 bits on IHP SG13G2, for the L1 data cache of a small embedded processor. Its cell has four transistors and no load. A stored one is held by the leakage of the cell's access PMOS against that of its hv NMOS driver, so the array draws less standby current than a 6T array of the same lv devices when hot. A read takes 4.5 ns from the word-line edge to valid data at the worst corner, and every bit is held from 1.08 to 1.32 V and from -40 to 125 C. In retention sleep the periphery is switched off and the macro draws 1.5 uA at ff, 1.32 V, 125 C, 1.37 uA of it in the array, against 7.3 uA idle.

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
VRD         in         read level of the word-line, VDD - 0.70 V, within 30 mV
VREF        in         sense reference, VDD - 0.12 V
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

VRD may sit anywhere within 30 mV of its law. The low edge, VDD - 0.73 V, strengthens the read and its disturb of the zeros being read, and is run at sf, 1.08 V, 125 C, also with the first read after a wake from VDDP at ground. The high edge, VDD - 0.67 V, weakens the read, and is run at ss, 1.08 V, -40 C. Every row of ``func``, ``read``, ``wordline`` and the cell's disturb or read current holds at both (CI run J):

====================================================  ==================  ==================  ===============  =========
Figure                                                Low edge, sf        High edge, ss       Limit            Netlist
====================================================  ==================  ==================  ===============  =========
Wrong bits, checkerboard and read benches             0                   0                   0                extracted
Bit-line signal at SAE (mV)                           281.1               112.9               at least 100     extracted
Read access, WL edge to DOUT (ns)                     4.50                4.50                at most 6        extracted
Word-line settling to VRD (ns)                        0.63                0.91                at most 1        schematic
Read disturb through the driver, bit-lines held at    183.8               527.0               at least 100     schematic
VDD (mV)
Read disturb, every one of 50 samples (mV)            322.7                                   at least 100     schematic
Read current, mean - 3 sigma, 50 samples (uA)                             7.85                at least 1.7     schematic
Wake from VDDP at ground: lost cells, wrong bits      0, 0                                    0                extracted
====================================================  ==================  ==================  ===============  =========

The signal's target of 130 mV holds at the law, not at the high edge.

The VRD source sinks the word-lines' charge on every read, and in idle takes the leakage of the drivers' read gates. Positive figures are drawn from the source, negative ones returned to it (``read`` for the mean over the eight cycles of a read, ``standby`` for idle and sleep on a zero background, CI run J, extracted core):

======================================  ========  ========  ========  ========  ========
Pin current                             tt        ss        ff        fs        sf
======================================  ========  ========  ========  ========  ========
VRD, mean over a read (uA)              -3.08     -3.09     -3.41     -3.09     -3.28
VRD, idle (nA)                          -1.1      -0.06     -281      -0.56     -124
VRD, asleep (nA)                        -0.60     -0.10     -3.8      -0.90     -0.24
VREF, idle (nA)                         0.15      0.02      -8.7      0.04      -9.1
VREF, asleep (nA)                       0.15      0.02      -8.7      0.04      -9.1
======================================  ========  ========  ========  ========  ========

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
VRD                    VDD - 0.70 V, within 30 mV       source impedance at most 1.5 kOhm
VREF                   VDD - 0.12 V                     source impedance at most 2 kOhm
Clock                  500 MHz                          eight cycles an access
VDD source for a wake  2 Ohm, 10 pF at the VDD pin      as the sleep benches feed it
=====================  ===============================  =======================================

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, slow passives), ff (1.32 V, 125 C, fast passives), fs (fast NMOS, slow PMOS, 1.08 V, -40 C) and sf (slow NMOS, fast PMOS, 1.08 V, 125 C).

Characteristics
---------------

Unless a row says otherwise, the figures come from one run of ``.ci/run`` on a fresh clone of commit c43ed0b, 2026-12-26 (CI run J below), with the cell, write driver and read level of the read-level window. "Extracted" means the drawn core from its extraction with the periphery from its schematics, and "schematic" the block's schematic with junction areas and estimated wire loads.

Read
~~~~

======================================  =======  =======  =======  =======  =======  ==========  =========
Figure                                  tt       ss       ff       fs       sf       Limit       Netlist
======================================  =======  =======  =======  =======  =======  ==========  =========
Read access, WL edge to DOUT (ns)       4.29     4.50     4.28     4.32     4.49     at most 6   extracted
Bit-line signal at SAE (mV)             194.8    135.6    275.2    155.5    259.0    at least    extracted
                                                                                     130
Sense margin of a one (mV)              49.4     53.4     46.0     55.8     57.4                 extracted
Sense margin of a zero (mV)             106.5    59.6     176.7    71.2     143.9                extracted
Bit-line signal, core alone (mV)        218.1    156.8    300.7    176.6    288.9    at least    extracted
                                                                                     100
Read energy per 16-bit access (pJ)      3.19     2.45     4.44     2.53     2.70     at most 5   extracted
                                                                                     (tt)
Drop across the supply switch, mean     2.5      3.3      2.6      3.0      2.8      at most 30  extracted
over an access (mV)                                                                  (ss)
Drop across the supply switch, peak     37.9     33.2     46.6     35.3     35.2                 extracted
(mV)
Column capacitance (fF)                 42.79    42.89    42.89    42.80    43.41                extracted
Word-line settling to VRD (ns)          0.52     0.82     0.41     0.61     0.63     at most 1   schematic
Sense offset sigma, 50 samples (mV)     5.43     4.89     6.54                       at most 8   schematic
Read current, 3 sigma weak (uA)                  9.90                                at least    schematic
                                                                                     1.7
======================================  =======  =======  =======  =======  =======  ==========  =========

The specification's limit on the signal is 100 mV, and 130 mV is the project's target. The sense margins are the distance of each bit-line from its amplifier's sampled reference at the latch decision, in the read bench, which reads a one that starts at its standby level next to neighbours reading zeros. The core-alone signal reads the farthest cell of the farthest column through a 2 kOhm word-line source (``column``, on signoff/sram_core.toml). The read energy counts the supply switch, since every block draws from the macro's VDD pin. The bit-line of the worst corner is plotted below (``make plots``, extracted).

.. image:: plots/bitline_ss.png

Write and disturb
~~~~~~~~~~~~~~~~~

==================================================  ==================  ================  =========
Figure                                              Worst               Limit             Netlist
==================================================  ==================  ================  =========
Peak ST of a written one                            1.502 V (fs, 1.32)  at most 1.65 V    extracted
Lowest written one, 10 ns after WLE falls           1.146 V (ff, 1.08)  at least 0.97 V   extracted
Write room of a one, mean - 3 sigma, 50 samples     47.1 mV (fs, 1.32)  at least 0        schematic
Bit-line fall of a write                            0.620 ns (sf)       at most 2 ns      schematic
Written zero, V_M less MA's level, mean - 3 sigma   32.0 mV (fs)        at least 0        schematic
Read disturb, every one of 50 samples               367.9 mV (sf)       at least 100 mV   schematic
Read disturb through the driver's release           302.9 mV (sf)       at least 100 mV   schematic
==================================================  ==================  ================  =========

The write room is the highest level of the word-line at which a one is still written into a zero through the write driver, which is hardest at fs, 1.32 V, -40 C. The read disturb holds with the bit-line at VDD throughout the read, which is harder than any read of the macro, whose bit-line falls as a zero is read.

Retention
~~~~~~~~~

===================================================  =============  ====================  ===============  =========
Figure                                               Worst          At                    Limit            Netlist
===================================================  =============  ====================  ===============  =========
Hold margin                                          154.5 mV       ss, 1.08 V, -40 C     at least 120 mV  schematic
Hold margin, mean - 3 sigma, 50 samples              133.6 mV       fs, 1.08 V, -40 C     at least 60 mV   schematic
Hold margin, mean - 3 sigma, 50 samples, 1.32 V      133.2 mV       ss, 1.32 V, -40 C     at least 60 mV   schematic
A one under back-to-back zero writes to its column   134.1 mV       ss, 1.08 V, -40 C     at least 120 mV  schematic
===================================================  =============  ====================  ===============  =========

The 1.32 V mismatch row runs at tt, ss and fs; it gives 184.2 mV at tt and 150.5 mV at fs. Each one is also held for 50 ms in a transient from its written level, which settled within 2.1 mV of the DC balance in every hold run of CI run C (design notes, section Failures met); CI run J was not read for that figure.

The hold margin is each storage node's distance from the inverter's trip point in standby. It is smallest cold, where the access device's leakage barely beats the inverter NMOS's gate current. The model gives the margin's mean and sigma over temperature, and from them the retention yield.

Retention of a stored one over temperature at 1.08 V (model, ``model`` bench at ss and fs in CI run J, the same bench that ``make plots`` runs). The margin's mean and sigma were simulated at the temperatures marked "sim." and interpolated at the others. A macro fails when any of its 256 bits has less margin than the limit.

=======  ======  ==============  ===============  ====================  ===========================
Corner   T (C)   Mean (mV)       Sigma (mV)       Bit below 0 mV        Macros with every bit
                                                                        above 120 mV
=======  ======  ==============  ===============  ====================  ===========================
ss       -40     154.7 (sim.)    12.6             5.8e-35               0.468
ss       -35     166.6 (int.)    13.0             5.6e-38               0.958
ss       -30     184.8 (sim.)    13.8             2.1e-41               0.9997
ss       -20     245.3 (sim.)    17.0             1.1e-47               1 - 2e-11
ss       0       442.4 (sim.)    15.2             below 1e-100          1
ss       125     503.5 (sim.)    14.6             below 1e-100          1
fs       -40     178.4 (sim.)    11.3             1.7e-56               0.99997
fs       -30     211.6 (sim.)    12.6             2.3e-63               1 - 5e-11
fs       0       448.5 (sim.)    19.0             below 1e-100          1
fs       125     554.9 (sim.)    14.4             below 1e-100          1
=======  ======  ==============  ===============  ====================  ===========================

No bit is expected to lose its data at any corner or temperature. At ss, 1.08 V, -40 C about half of the macros have a bit whose margin falls below 120 mV under mismatch (one in eight with the first cell, whose margin was 161.0 mV), while the specification's 120 mV limit applies to the nominal cell (154.5 mV there) and its 60 mV limit to the mean less three sigma (133.6 mV at fs). The longer access device of the read-level window leaks less, which costs the cold one 6.5 mV. The model's hold sigma was 20 to 35 % below that of the 50-sample runs with the first cell, because it leaves out mobility and W/L mismatch (design notes, section Model of the read and retention), so these yields are optimistic by about that much in sigma.

.. image:: plots/hold_margin.png

.. image:: plots/retention_failure.png

Standby and sleep
~~~~~~~~~~~~~~~~~

===================================================  ===========  ===================  ===========  =========
Figure                                               Value        At                   Limit        Netlist
===================================================  ===========  ===================  ===========  =========
Cell leakage against a 6T cell of the same devices   56.6 %       ff, 1.32 V, 125 C    at most 75   schematic
Idle macro, zero background                          7320 nA      ff, 1.32 V, 125 C                 extracted
of which the array                                   1371 nA      ff, 1.32 V, 125 C                 extracted
Sleeping macro, zero background                      1507 nA      ff, 1.32 V, 125 C                 extracted
Sleeping macro, one background                       838 nA       ff, 1.32 V, 125 C                 extracted
Periphery asleep, against the array's mean           13.1 %       ff, 1.32 V, 125 C    at most 25   extracted
                                                     24.4 %       ss, 1.08 V, 125 C    at most 25   extracted
Supply switch off, against the array's mean          4.4 %        ff, 1.32 V, 125 C    at most 5    extracted
Idle macro, zero background                          43.8 nA      tt                                extracted
Sleeping macro, zero background                      14.3 nA      tt                                extracted
===================================================  ===========  ===================  ===========  =========

The cell leakage misses the stretch goal of 55 %. Most of the idle current is in the periphery, which the sleep mode switches off. The array's own current depends on the data: a one background draws 704 nA at ff, 1.32 V, 125 C against 1371 nA for zeros, so the periphery's share is taken against the mean of the two, as the specification averages the cell's leakage over stored zero and one. Against a one background alone the periphery is 19.1 % at ff and 30.1 % at ss, 1.08 V, 125 C, the latter over the 25 % budget, and the switch 6.5 % at ff, over its 5 %; that reading stays open until the reference path is rebuilt. At tt the sleeping periphery, 6.4 nA, is larger than the array's 5.5 nA mean, and cold both are a few nanoamperes or less.

======  ============  ============  ============  ============  ==========  ===========  ============
Corner  Idle, zero    Sleep, zero   Sleep, one    Array, mean   Periphery   Share (%)    VDDP asleep
        (nA)          (nA)          (nA)          (nA)          (nA)                     (mV)
======  ============  ============  ============  ============  ==========  ===========  ============
tt      43.8          14.3          9.15          5.45          6.43        118          65
ss      2.81          1.58          0.89          0.39          0.87        222          903
ff      7320          1507          838           1037          135.6       13.1         3.3
fs      11.0          4.01          2.81          0.75          2.71        362          696
sf      2081          494           389           390           52.2        13.4         6.2
======  ============  ============  ============  ============  ==========  ===========  ============

The figures come from ``standby``: 10 us idle, then a sleep to 400 us, the currents averaged at the end of each phase. Cold, the switched rail falls far more slowly than the run, so VDDP is still high there and the sleep figures are those of the first few hundred microseconds.

Sleep and wake
~~~~~~~~~~~~~~

==================================================  =======  =======  =======  =======  =======  ===========  =========
Figure                                              tt       ss       ff       fs       sf       Limit        Netlist
==================================================  =======  =======  =======  =======  =======  ===========  =========
Wrong DOUT bits and lost cells over a sleep         0        0        0        0        0        0            extracted
Wrong DOUT bits, first read after a wake            0        0        0        0        0        0            extracted
Wake, SLP's fall to VDDP within 30 mV, from 0 V     1.85     3.50     1.40     2.63     6.14     at most 4    extracted
(ns)                                                                                             (ss)
VDD dip at the pin in a wake (mV)                   6.6      2.9      11.8     3.5      5.2      at most 50   extracted
Lowest word-line under VDD, sleep and wake (mV)     1.7      5.5      2.1      1.6      1.4      at most 50   extracted
Lowest bit-line under VDD, sleep and wake (mV)      0.6      0.5      1.8      0.6      0.7      at most 50   extracted
Highest DOUT while ISO is high (mV)                 4.4      2.7      6.2      2.9      4.2      at most 100  extracted
Bit-line signal, first read after a wake (mV)       206.7    147.2    288.1    166.6    269.0                 extracted
VRD under its level at that read's SAE (mV)         8.3      7.4      11.0     6.7      6.6                   extracted
VDDP at the end of a 5 us sleep (mV)                1163     1107     2.0      1092     6.3      at most 100  extracted
                                                                                                 (ff)
==================================================  =======  =======  =======  =======  =======  ===========  =========

The wake at sf, 1.08 V, 125 C reaches the 30 mV band 2.5 ns after SLP falls, as before, but VDDP dips some 30 mV again when ISO releases the clamps and the switched logic charges its nodes, and the bench takes the last entry into the band, 6.1 ns after SLP. The row holds the wake at ss, where the switch is weakest, and the first read after the wake at sf meets every row.

``sleep`` writes and reads words 0 and 15 of a checkerboard through the cosimulated sequencer, sleeps 5 us with its clock stopped, wakes and reads them again, and checks every cell. ``wake`` wakes the macro from VDDP held at 0, 35 % and 70 % of VDD, with the output latches at random, and reads word 14, whose ones start at their standby level. The figures are the worst of both benches at each corner; the first read's figures are those of ``wake``, whose drivers' side of the VRD cut starts at ground, below anywhere a sleep leaves it, so that the wake dumps the most charge on the VRD pin. The supply switch is a thick-oxide PMOS of 560 um in two sections, 240 and 320 um, with about 0.8 pF of gate and 599 um2 in the kit's device cells (``make switch-area``), 18.7 % of sram_core. VDDP has no decoupling of its own.

Model
~~~~~

The model (``nelta/model.py``) predicts the bit-line signal from the cell's read current, the column's extracted capacitance and the word-line's settling, each simulated at the corner in hand, and is compared with a transistor read of the extracted core in the same run (``model`` bench, CI run J).

=====================================================  =======  =======  =======  =======  =======  ============
Figure                                                 tt       ss       ff       fs       sf       Limit
=====================================================  =======  =======  =======  =======  =======  ============
Bit-line signal, model (mV)                            196.2    137.7    267.8    158.0    254.6
Bit-line signal, extracted transistors (mV)            200.6    140.9    280.7    160.9    265.2
Difference (%)                                         2.2      2.3      4.6      1.8      4.0      at most 15
Sense margin: half a weak cell's signal less 3 offset  80.2     52.2     113.0    61.8     109.5    at least 10
sigmas (mV)
Sense-limited access time, model (ns)                  1.15     1.76     0.94     1.27     1.43
=====================================================  =======  =======  =======  =======  =======  ============

The sense-limited access time is the word-line's settling, the time for a weak cell to reach six offset sigmas, and the latch delay. The sequencer fires SAE two periods after the word-line edge, so the macro's access time is the 4.3 to 4.5 ns of the read table.

Sequencer
~~~~~~~~~

The sequencer's self-checking bench in Icarus runs 600 accesses with sleeps among them around a behavioural model of the macro, and makes 66720 checks of the controls' edges, the sleep sequence, READY and the data, with no failure. After reset no output bit is unknown. The routed sequencer has a worst setup slack of 0.137 ns (slow corner, 1.08 V, 125 C) and a worst hold slack of 0.165 ns (fast corner, 1.32 V, -40 C) with a 5 % derate, and no routing, antenna, slew, capacitance or fanout violation (``seq`` and ``flow`` benches, CI run J).

Area and layout
---------------

The drawn core (array and precharge row) is 44.32 x 72.18 um, 3199 um2, with a cell of 2.32 x 4.26 um (``make layout``). It passes the kit's DRC and LVS in CI run J. The extraction of the first drawing gave every bit-line 13.7 to 13.8 fF of wiring, and the cell is 0.5 % taller now. The periphery is not drawn. Its largest part is the 7.8 pF MIM on VRD, 5184 um2; the supply switch takes 599 um2. The sequencer, routed with sg13g2_stdcell, uses 196 cells and 3358 um2 in a 100 x 100 um core (``sh flow/run.sh``).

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
CI run J      ``.ci/run`` on a fresh clone of commit c43ed0b with an empty HOME, beside the working tree, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, 2142 s of wall time with no other work on the machine; the cell, write driver and read level of the read-level window
make plots    ``make plots`` on the tree of commit c43ed0b, 2026-12-26: the circuits, benches and model of CI run J
============  ===================================================================================
