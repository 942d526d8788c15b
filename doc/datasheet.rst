nelta-cache 16 x 16 SRAM macro
==============================

nelta-cache is a 256-bit static memory of 16 words of 16 bits on IHP SG13G2, for the L1 data cache of a small embedded processor. Its cell has four transistors and no load. A stored one is held by the leakage of the cell's access PMOS against that of its hv NMOS driver. At ff, 1.32 V, 125 C, where the specification sets the comparison, the cell leaks 56.6 % of a 6T cell of the same lv devices (schematic, CI run M). On typical and slow NMOS when hot, it leaks more than that 6T cell. A read takes 4.5 ns from the word-line edge to valid data at the worst corner, and every bit is held from 1.08 to 1.32 V and from -40 to 125 C. In retention sleep the periphery is switched off and the macro draws 1.5 uA at ff, 1.32 V, 125 C, 1.37 uA of it in the array, against 7.3 uA idle.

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
VREF        in         sense reference, VDD - 0.11 V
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

VRD may sit anywhere within 30 mV of its law and VREF within 20 mV of its own. Each edge runs at the corner where it is hardest. VRD's low edge, VDD - 0.73 V, strengthens the read and its disturb of the zeros being read, and is run at sf, 1.08 V, 125 C, also with the first read after a wake from VDDP at ground. VRD's high edge, VDD - 0.67 V, weakens the read, and is run with VREF's low edge at ss, 1.08 V, -40 C, where a zero has the least margin. VREF's high edge is run with VRD's low edge at ff, 1.32 V, 125 C, where a one has the least margin. Every row of ``func``, ``read``, ``wordline`` and the cell's disturb or read current holds at each (CI run M):

====================================================  ==============  ==============  ==============  ===============  =========
Figure                                                VRD low, sf     VRD high,       VREF high,      Limit            Netlist
                                                                      VREF low, ss    VRD low, ff
====================================================  ==============  ==============  ==============  ===============  =========
Wrong bits, checkerboard and read benches             0               0               0               0                extracted
Bit-line signal at SAE (mV)                           280.6           112.5           296.1           at least 100     extracted
Read access, WL edge to DOUT (ns)                     4.48            4.53            4.32            at most 6        extracted
Sense margin of a one at the decision (mV)            61.2            64.3            37.5            at least 36      extracted
Sense margin of a zero at the decision (mV)           156.2           39.0            197.1           at least 36      extracted
Word-line settling to VRD (ns)                        0.64            0.92                            at most 1        schematic
Read disturb through the driver, bit-lines held at    184.0           527.5                           at least 100     schematic
VDD (mV)
Read disturb, every one of 50 samples, bit-line fed   322.7                                           at least 100     schematic
from VDD through 2 kOhm (mV)
Read current, mean - 3 sigma, 50 samples (uA)                         7.85                            at least 1.7     schematic
Wake from VDDP at ground: lost cells, wrong bits      0, 0                                            0                extracted
====================================================  ==============  ==============  ==============  ===============  =========

The signal's target of 130 mV holds at the law, not at VRD's high edge. The sense margins at the decision hold 36 mV, 4.5 times the offset row's 8 mV, at both windows' edges. Just before SAE, the one at ff has 5.3 mV and the zero at ss 29.2 mV. The word-line and cell rows at VRD's high edge run with VREF at its law, since neither bench has a reference.

The VRD source sinks the word-lines' charge on every read, and in idle takes the leakage of the drivers' read gates. The VREF source recharges the 16 reference nodes after each read's kickback. Positive figures are drawn from the source, negative ones returned to it (``read`` for the mean over the eight cycles of a read, ``standby`` for idle and sleep on a zero background, CI run M, extracted core):

======================================  ========  ========  ========  ========  ========
Pin current                             tt        ss        ff        fs        sf
======================================  ========  ========  ========  ========  ========
VRD, mean over a read (uA)              -3.07     -3.08     -3.41     -3.08     -3.27
VRD, idle (nA)                          -1.1      -0.06     -282      -0.56     -124
VRD, asleep (nA)                        -0.60     -0.10     -3.8      -0.90     -0.24
VREF, mean over a read (nA)             186       199       128       203       131
VREF, idle (nA)                         0.06      0.009     -8.5      0.02      -8.5
VREF, asleep (nA)                       0.00      0.00      -1.9      0.00      -1.5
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

The sleep benches feed VDD from an ideal source through 2 Ohm, with 10 pF of the chip's decoupling at the macro's VDD pin, and the dip during the wake is taken at the pin. VRD and VREF stay at their laws in VDD through a sleep. While SLP is high each sense amplifier's reference node is cut from VREF and floats up towards VDD, so the VREF pin carries almost no current in sleep. SLP's fall connects it again, 8 ns before the first access releases the precharge.

Operating conditions
--------------------

=====================  ===============================  =======================================
Condition              Range                            Note
=====================  ===============================  =======================================
VDD                    1.08 to 1.32 V
Temperature            -40 to 125 C
VRD                    VDD - 0.70 V, within 30 mV       source impedance at most 1.5 kOhm
VREF                   VDD - 0.11 V, within 20 mV       source impedance at most 2 kOhm
Clock                  500 MHz                          eight cycles an access
VDD source for a wake  2 Ohm, 10 pF at the VDD pin      as the sleep benches feed it
=====================  ===============================  =======================================

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, slow passives), ff (1.32 V, 125 C, fast passives), fs (fast NMOS, slow PMOS, 1.08 V, -40 C) and sf (slow NMOS, fast PMOS, 1.08 V, 125 C).

Characteristics
---------------

Unless a row says otherwise, the figures come from one run of ``.ci/run`` on a fresh clone of commit 2a1ec95, 2026-12-26 (CI run M below), with the reference path cut in sleep and the supply switch of one section. "Extracted" means the drawn core from its extraction with the periphery from its schematics, and "schematic" the block's schematic with junction areas and estimated wire loads.

Read
~~~~

======================================  =======  =======  =======  =======  =======  ==========  =========
Figure                                  tt       ss       ff       fs       sf       Limit       Netlist
======================================  =======  =======  =======  =======  =======  ==========  =========
Read access, WL edge to DOUT (ns)       4.30     4.51     4.26     4.33     4.50     at most 6   extracted
Bit-line signal at SAE (mV)             194.4    135.2    274.8    155.3    258.6    at least    extracted
                                                                                     130
Sense margin of a one (mV)              53.9     54.3     55.2     57.5     61.7     at least    extracted
                                                                                     36
Sense margin of a zero (mV)             103.9    60.3     169.1    71.2     141.5    at least    extracted
                                                                                     36
One margin just before SAE (mV)         43.7     54.5     27.6     53.1     41.0                 extracted
Zero margin just before SAE (mV)        140.7    73.3     232.1    93.6     205.5                extracted
REF's step at the release (mV)          11.2     9.0      14.0     9.5      10.6                 extracted
BL's step at the release (mV)           13.5     12.1     12.4     12.2     11.1                 extracted
Bit-line signal, core alone (mV)        217.7    156.6    300.3    176.3    288.7    at least    extracted
                                                                                     100
Read energy per 16-bit access (pJ)      3.17     2.44     4.40     2.51     2.69     at most 5   extracted
                                                                                     (tt)
Drop across the supply switch, mean     3.8      5.2      4.1      4.7      4.3      at most 30  extracted
over an access (mV)                                                                  (ss)
Drop across the supply switch, peak     50.0     44.0     60.6     46.0     45.9                 extracted
(mV)
Column capacitance (fF)                 42.81    42.88    42.93    42.80    43.42                extracted
Word-line settling to VRD (ns)          0.53     0.83     0.41     0.61     0.64     at most 1   schematic
Sense offset sigma, 50 samples (mV)     5.03     4.79     5.69     4.95     5.13     at most 8   schematic
Read current, 3 sigma weak (uA)                  9.90                                at least    schematic
                                                                                     1.7
======================================  =======  =======  =======  =======  =======  ==========  =========

The specification's limit on the signal is 100 mV, and 130 mV is the project's target. The sense margins are the distance of each bit-line from its amplifier's sampled reference at the latch decision, and just before SAE, in the read bench, which reads a one that starts at its standby level next to neighbours reading zeros. At the decision both hold 36 mV, 4.5 times the offset row's 8 mV, so at least 4.5 sigma of each corner's own offset. In sigmas of its own corner the smallest is a one at ff, 9.7 sigma at the laws and 6.6 sigma at the windows' edges. The release steps are REF's and BL's rise when PCH_B releases them. The offset sigma at ss, ff, fs and sf comes from ``signoff sim signoff/sram.toml sa_offset --corner C`` on the tree of commit 2a1ec95, since CI run M took that row at tt alone. The core-alone signal reads the farthest cell of the farthest column through a 2 kOhm word-line source (``column``, on signoff/sram_core.toml). The read energy counts the supply switch, since every block draws from the macro's VDD pin. The bit-line of the worst corner is plotted below (``make plots``, extracted).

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
Read disturb through the driver's release           303.4 mV (sf)       at least 100 mV   schematic
==================================================  ==================  ================  =========

The write room is the highest level of the word-line at which a one is still written into a zero through the write driver, which is hardest at fs, 1.32 V, -40 C. The 50-sample disturb rows feed the bit-line from VDD through 2 kOhm, which the read current pulls some tens of millivolts below VDD. With the bit-line held at VDD, zeros under mismatch are lost at VRD's low edge at sf, 1.08 V, 125 C. In the macro a zero is kept there because its bit-line floats and falls as it is read, so a column multiplexer or any other circuit that holds a bit-line at VDD through a read would need the disturb run again. The driver's release row holds the bit-lines at VDD by an ideal source, on the nominal cell.

Retention
~~~~~~~~~

===================================================  =============  ========================  ===============  =========
Figure                                               Value          At                        Limit            Netlist
===================================================  =============  ========================  ===============  =========
Hold margin                                          154.5 mV       ss, 1.08 V, -40 C         at least 120 mV  schematic
Hold margin, mean - 3 sigma, 50 samples              133.6 mV       fs alone, 1.08 V, -40 C   at least 60 mV   schematic
Hold margin, mean - 3 sigma, 50 samples, 1.32 V      133.2 mV       ss, 1.32 V, -40 C         at least 60 mV   schematic
A one under back-to-back zero writes to its column   134.1 mV       ss, 1.08 V, -40 C         at least 120 mV  schematic
===================================================  =============  ========================  ===============  =========

The 1.32 V mismatch row runs at tt, ss and fs; it gives 184.2 mV at tt and 150.5 mV at fs. Each one is also held for 50 ms in a transient from its written level, which settled within 2.1 mV of the DC balance in every hold run of CI run C (design notes, section Failures met); CI run J was not read for that figure.

The hold margin is each storage node's distance from the inverter's trip point in standby. It is smallest cold, where the access device's leakage barely beats the inverter NMOS's gate current. The model gives the margin's mean and sigma over temperature, and from them the retention yield.

Retention of a stored one over temperature at 1.08 V (model, ``model`` bench at ss and fs in CI run M, the same bench that ``make plots`` runs). The margin's mean and sigma were simulated at the temperatures marked "sim." and interpolated at the others. A macro fails when any of its 256 bits has less margin than the limit.

=======  ======  ==============  ===============  ====================  ===========================
Corner   T (C)   Mean (mV)       Sigma (mV)       Bit below 0 mV        Macros with every bit
                                                                        above 120 mV
=======  ======  ==============  ===============  ====================  ===========================
ss       -40     154.7 (sim.)    12.9             2.9e-33               0.389
ss       -35     167.4 (int.)    13.3             7.6e-37               0.956
ss       -30     186.1 (sim.)    14.0             1.3e-40               0.9997
ss       -20     245.7 (sim.)    17.9             2.1e-43               1 - 2e-10
ss       0       442.5 (sim.)    16.6             below 1e-100          1
ss       125     503.5 (sim.)    14.9             below 1e-100          1
fs       -40     178.4 (sim.)    12.5             1.9e-46               0.9996
fs       -30     211.7 (sim.)    14.2             1.0e-50               1 - 1e-8
fs       0       448.5 (sim.)    23.5             below 1e-80           1
fs       125     554.9 (sim.)    15.0             below 1e-100          1
=======  ======  ==============  ===============  ====================  ===========================

No bit is expected to lose its data at any corner or temperature. At ss, 1.08 V, -40 C about three macros in five have a bit whose margin falls below 120 mV under mismatch, while the specification's 120 mV limit applies to the nominal cell (154.5 mV there) and its 60 mV limit to the mean less three sigma. The model puts that at 116 mV at ss, 1.08 V, -40 C, the lowest of the table and below the row's figure at fs. The model's hold sigma now takes the kit's width, length and mobility mismatch as well as the threshold. It is within 4 % of 500-sample runs and 17 to 18 % below the 50-sample rows when cold, whose 50 draws happen to spread wider (design notes, section Model of the read and retention).

.. image:: plots/hold_margin.png

.. image:: plots/retention_failure.png

Standby and sleep
~~~~~~~~~~~~~~~~~

===================================================  ===========  ===================  ===========  =========
Figure                                               Value        At                   Limit        Netlist
===================================================  ===========  ===================  ===========  =========
Cell leakage against a 6T cell of the same devices   56.6 %       ff, 1.32 V, 125 C    at most 75   schematic
Idle macro, zero background                          7315 nA      ff, 1.32 V, 125 C                 extracted
of which the array                                   1371 nA      ff, 1.32 V, 125 C                 extracted
Sleeping macro, zero background                      1482 nA      ff, 1.32 V, 125 C                 extracted
Sleeping macro, one background                       814 nA       ff, 1.32 V, 125 C                 extracted
Periphery asleep, against the array on a one         15.7 %       ff, 1.32 V, 125 C    at most 25   extracted
background                                           15.1 %       ss, 1.08 V, 125 C    at most 25   extracted
Supply switch off, against the array on a one        4.2 %        ff, 1.32 V, 125 C    at most 5    extracted
background
Idle macro, zero background                          43.5 nA      tt                                extracted
Sleeping macro, zero background                      14.3 nA      tt                                extracted
===================================================  ===========  ===================  ===========  =========

The cell leakage misses the stretch goal of 55 %. Most of the idle current is in the periphery, which the sleep mode switches off. The array's own current depends on the data: a one background draws 704 nA at ff, 1.32 V, 125 C against 1371 nA for zeros, while the periphery draws the same on both, so each share is taken against the array on the same background and the one background sets it. At tt the sleeping periphery, 6.2 nA, is larger than the array's 2.9 nA on a one background.

======  ============  ============  ============  ============  ==========  ===========  ============
Corner  Idle, zero    Sleep, zero   Sleep, one    Array, one    Periphery   Share, one   VDDP asleep
        (nA)          (nA)          (nA)          (nA)          (nA)        (%)          (mV)
======  ============  ============  ============  ============  ==========  ===========  ============
tt      43.5          14.3          9.10          2.88          6.23        217          55
ss      2.78          1.60          0.92          0.052         0.87        1658         897
ff      7315          1482          814           704           110.1       15.7         2.5
fs      10.8          3.99          2.79          0.147         2.64        1801         693
sf      2235          477           372           337           34.4        10.2         4.3
======  ============  ============  ============  ============  ==========  ===========  ============

The figures come from ``standby``: 10 us idle, then a sleep to 400 us, the currents averaged at the end of each phase, with every cell started at its rails. The ss and fs figures are therefore those of cells written 400 us earlier. A one held cold settles within about 10 ms to its hold point, where both devices of its cell's inverter conduct, and a one background then draws far more than the table shows. Cold, the switched rail also falls far more slowly than the run, so VDDP is still high at its end. At tt and at the hot corners a one stays near VDD.

Sleep and wake
~~~~~~~~~~~~~~

==================================================  =======  =======  =======  =======  =======  ===========  =========
Figure                                              tt       ss       ff       fs       sf       Limit        Netlist
==================================================  =======  =======  =======  =======  =======  ===========  =========
Wrong DOUT bits and lost cells over a sleep         0        0        0        0        0        0            extracted
Wrong DOUT bits, first read after a wake            0        0        0        0        0        0            extracted
Wake, SLP's fall to VDDP within 30 mV, from 0 V     1.64     3.00     5.14     2.31     2.17     at most 4    extracted
(ns)                                                                                             (ss)
VDDP's sag under VDD once ISO falls, from 0 V       29.9     30.3     40.6     29.8     41.6                  extracted
(mV)
VDD dip at the pin in a wake (mV)                   7.5      3.4      13.5     3.9      6.0      at most 50   extracted
Lowest word-line under VDD, sleep and wake (mV)     2.2      5.2      2.6      2.0      1.8      at most 50   extracted
Lowest bit-line under VDD, sleep and wake (mV)      0.8      0.6      1.8      0.6      0.9      at most 50   extracted
Highest DOUT while ISO is high (mV)                 6.2      3.8      8.3      4.3      5.2      at most 100  extracted
Bit-line signal, first read after a wake (mV)       206.1    146.2    287.7    166.1    268.6                 extracted
VRD under its level at that read's SAE (mV)         8.3      7.4      11.0     6.7      6.6                   extracted
REF over VREF's law before that read's release      1.4      3.3      1.1      2.7      2.1                   extracted
(mV)
VDDP at the end of a 5 us sleep (mV)                1157     1100     1.6      1085     4.3      at most 100  extracted
                                                                                                 (ff)
==================================================  =======  =======  =======  =======  =======  ===========  =========

With the switch of one section, VDDP reaches the 30 mV band within 2 ns of SLP's fall at ff, 1.32 V, 125 C, then sags 40.6 mV when ISO releases the clamps and the switched logic charges its nodes, and is back in the band 1.2 ns later, 0.7 ns before the first access. The bench takes the last entry into the band, 5.14 ns after SLP. The row holds the wake at ss, where the switch is weakest, and the first read after the wake at ff meets every row. The figures are the worst over the three starts.

``sleep`` writes and reads words 0 and 15 of a checkerboard through the cosimulated sequencer, sleeps 5 us with its clock stopped, wakes and reads them again, and checks every cell. ``wake`` wakes the macro from VDDP held at 0, 35 % and 70 % of VDD, with the output latches at random, and reads word 14, whose ones start at their standby level. The figures are the worst of both benches at each corner; the first read's figures are those of ``wake``, whose drivers' side of the VRD cut starts at ground, below anywhere a sleep leaves it, so that the wake dumps the most charge on the VRD pin, and whose reference nodes start at VDD, where a long sleep leaves them. The supply switch is a thick-oxide PMOS of 360 um in one section, opened at once, with about 0.5 pF of gate and 383 um2 in the kit's device cells (``make switch-area``), 12.0 % of sram_core. VDDP has no decoupling of its own.

Model
~~~~~

The model (``nelta/model.py``) predicts the bit-line signal from the cell's read current, the column's extracted capacitance and the word-line's settling, each simulated at the corner in hand, and is compared with a transistor read of the extracted core in the same run (``model`` bench, CI run M).

=====================================================  =======  =======  =======  =======  =======  ============
Figure                                                 tt       ss       ff       fs       sf       Limit
=====================================================  =======  =======  =======  =======  =======  ============
Bit-line signal, model (mV)                            195.7    137.2    267.4    155.3    254.2
Bit-line signal, extracted transistors (mV)            200.2    140.4    280.2    160.4    264.8
Difference (%)                                         2.2      2.3      4.5      3.2      4.0      at most 15
Sense margin: half a weak cell's signal less 3 offset  79.9     51.9     112.7    60.3     109.2    at least 10
sigmas (mV)
Sense-limited access time, model (ns)                  1.16     1.76     0.94     1.45     1.44
=====================================================  =======  =======  =======  =======  =======  ============

The sense-limited access time is the word-line's settling, the time for a weak cell to reach six offset sigmas, and the latch delay. The sequencer fires SAE two periods after the word-line edge, so the macro's access time is the 4.3 to 4.5 ns of the read table.

Sequencer
~~~~~~~~~

The sequencer's self-checking bench in Icarus runs 600 accesses with sleeps among them around a behavioural model of the macro, and makes 66720 checks of the controls' edges, the sleep sequence, READY and the data, with no failure. After reset no output bit is unknown. The routed sequencer has a worst setup slack of 0.137 ns (slow corner, 1.08 V, 125 C) and a worst hold slack of 0.165 ns (fast corner, 1.32 V, -40 C) with a 5 % derate, and no routing, antenna, slew, capacitance or fanout violation (``seq`` and ``flow`` benches, CI run M).

Area and layout
---------------

The drawn core (array and precharge row) is 44.32 x 72.18 um, 3199 um2, with a cell of 2.32 x 4.26 um (``make layout``). It passes the kit's DRC and LVS in CI run M. The extraction of the first drawing gave every bit-line 13.7 to 13.8 fF of wiring, and the cell is 0.5 % taller now. The periphery is not drawn. Its largest part is the 7.8 pF MIM on VRD, 5184 um2, and the supply switch takes 383 um2. The sequencer, routed with sg13g2_stdcell, uses 196 cells and 3358 um2 in a 100 x 100 um core (``sh flow/run.sh``).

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
CI run M      ``.ci/run`` on a fresh clone of commit 2a1ec95 with an empty HOME, beside the working tree, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, 2673 s of wall time with no other work on the machine; the reference path cut in sleep, VREF's window, and the supply switch of one section
CI run N      ``.ci/run`` on a fresh clone of commit c31b3be with an empty HOME, beside the working tree, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, 2554 s of wall time with no other work on the machine; the offset row at all five corners
CI run O      ``.ci/run`` on a fresh clone of commit b536ff9 with an empty HOME, beside the working tree, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, the same figure in every row as CI run N, 2549 s of wall time
CI run P      ``.ci/run`` on a fresh clone of commit ccafe7a with an empty HOME, beside the working tree, 2026-12-26: both configurations SIGNOFF PASS, every planted fault caught, 2662 s of wall time
CI run Q      ``.ci/run`` on a fresh clone of commit 741adcb with an empty HOME, beside the working tree, 2026-12-27: both configurations SIGNOFF PASS, every planted fault caught, the same figure in every row as CI run M, 4220 s of wall time and 28996 s of CPU (17448 s in CI run N) for the same runs
run S         ``signoff sim signoff/sram.toml sa_offset --corner C --samples 50`` at ss, ff, fs and sf, 2026-12-26, on a working tree whose sense amplifier, offset bench and levels are those of commit 2a1ec95
make plots    ``make plots`` on the tree of commit 2a1ec95, 2026-12-26: the circuits, benches and model of CI run M
============  ===================================================================================
