Design notes
============

These notes keep the sizing runs of the cell and every design failure met so far, with its cause and fix. Figures are from the schematic (``signoff sim signoff/sram.toml BENCH --corner C``) unless a line says otherwise.

Cell sizing
-----------

The cell was sized before the periphery, in the order that the architecture gives: MN first, then MP, MA, V_M and MD last. The sizing sweeps were run with nominal devices on single cells, then the chosen sizes were rerun through the ``cell``, ``hold`` and ``leak`` benches.

What the sweeps showed was not what the plan expected, and it changed the order of the levers:

* Cold, MA's subthreshold current is tiny (about 0.01 pA for 0.3 um at ss, -40 C) and a stored one is held mostly by gate currents. MN's gate current pulls ST down, and so does the gate-drain overlap current of MP, whose drain (STB) sits at VSS under a one. A wide or large MP therefore lowers a cold one. With MP at 1.6/0.4 um, MP's gate current was ten times MN's.
* A zero written through MA stalls where MA runs out of overdrive. At fs, 1.08 V, -40 C a bare MA reaches only 0.47 V in the 6 ns pulse, and ST near V_M is slowed further by the inverter's Miller capacitance. With V_M at 0.49 V the cell stayed at a weak one (ST 0.53 V, STB 0.17 V) after the pulse.
* A wider MA at minimum length broke the leakage row (87 % of the 6T cell at W 0.5 um). A longer MA did not: at L 0.2 um the hot off-current at 1.32 V drain bias falls by about half, while the end of a write, at 0.5 V drain bias, slows much less.

Sizes chosen, with the figures of the ``cell`` bench (nominal devices, schematic):

=====  ======================  =========================================================
Dev.   Size (W/L, um)           Reason
=====  ======================  =========================================================
MA     1.2 / 0.2 (lv PMOS)      written zero under mismatch at fs, 1.08 V, -40 C; leakage
MD     1.2 / 0.45 (hv NMOS)     read disturb at sf, 1.08 V, 125 C, with VRD = VDD - 0.65 V
MP     0.8 / 0.25 (lv PMOS)     V_M above the written-zero level; narrow for a cold one
MN     0.15 / 0.13 (lv NMOS)    minimum gate area
=====  ======================  =========================================================

================  ======  =========  ==========  ===========  ==================
Corner            V_M     MA alone   read (uA)   disturb      hold margin (mV)
                  (V)     (V)                    margin (mV)
================  ======  =========  ==========  ===========  ==================
fs 1.08 V -40 C   0.531   0.454      10.2        493          194
fs 1.32 V -40 C   0.643   0.482      10.6        616          201
ss 1.08 V -40 C   0.580   0.476      8.26        537          161
ss 1.32 V -40 C   0.694   0.504      8.64        667          178
sf 1.08 V 125 C   0.590   0.273      19.5        373          490
sf 1.32 V 125 C   0.700   0.302      20.2        586          619
================  ======  =========  ==========  ===========  ==================

"MA alone" is the level that ST reaches through MA by the end of the write pulse with STB held at VSS. The read current is taken with the word-line at VRD and the bit-line at VDD, and the disturb margin is V_M less the peak ST of a zero during a 4 ns read. The hold margin is from the ``hold`` bench. Leakage at ff, 1.32 V, 125 C is 68.9 % of the 6T reference (``leak`` bench).

The conflict between cold retention and hot leakage did close by sizing at nominal devices: the smallest hold margin is 161 mV (ss, 1.08 V, -40 C) against 120 mV, and leakage is 68.9 % against 75 %. The stretch goal of 55 % is missed, because the wider MA that the written zero needs under mismatch costs leakage.

A written one overshoots VDD by up to 0.25 V (1.57 V at ss, 1.32 V) when the word-line returns to VDD, through MA's gate-drain capacitance. It decays by leakage and stays under the kit's 1.6 V limit for lv gates.

Read level and reference
------------------------

VRD and VREF each follow one law in VDD, set in ``benches/levels.sp`` for every bench: VRD = VDD - 0.65 V and VREF = VDD - 0.1 V. Both come from the bench through a real source impedance (1.5 kOhm for VRD, 2 kOhm for VREF).

The read current is steep in VRD, because MA sits near threshold at the read level: at ss, 1.08 V, -40 C it is 2.5 uA with a 0.55 V drop and 8.3 uA with 0.65 V. The word-line driver's transmission gate is also slowest when the drop leaves both of its devices near threshold at ss, -40 C. A larger drop helps both, and the read disturb that it brings at sf, 1.08 V, 125 C is held by a wider MD (1.2 um), which keeps a read zero 373 mV under V_M there with the bit-line held at VDD. VREF sits midway between the lowest one (VDD - 55 mV at ff, 125 C, after the droop of the 6 ns float) and the highest zero (VDD - 156 mV at ss, -40 C), both at sense time in the ``read`` bench.

Sense amplifier
---------------

Each amplifier samples VREF onto its own 24.6 fF MIM capacitor during precharge. The StrongARM input pair (10/0.15 um, 1.5 um2 of gate) kicks both inputs down by 300 to 400 mV at the decision, far more than the tens of mV that the plan assumed. Because the two inputs see nearly the same capacitance, the residue is under 3 mV in the ``sa`` bench. Two hazards follow, and neither has its own bench yet: a cell holding a one still has its word-line at VRD for a few hundred ps after SAE rises and shares charge with a bit-line that the kick pulled down, and any difference between the column's capacitance and the reference capacitor leaves about 4 mV of residue per percent. The offset sigma was 6.75 mV at tt and 5.4 mV at ss from 20 fixed seeds, run outside CI with the kit's mismatch sections.

Failures met
------------

Written zero failed at fs, 1.08 V, -40 C
    Cause: V_M (0.49 V) sat below the level that MA leaves ST at the end of the pulse (0.51 V), so the inverter never switched and MD never turned on. Fix: MA made longer and wider (0.8/0.2 um, then 1.2/0.2 um) and MP stronger, which gives 80 mV between V_M and that level.

Written zero failed in mismatch samples with a positive margin
    Cause: with MA at 0.8/0.2 um and MP at 0.5/0.3 um the margin's mean minus three sigma was 6 mV above zero, yet about one sample in ten stayed at the one, because regeneration through MD needs ST some 30 mV below V_M before the pulse ends. Fix: MA 1.2 um and MP 0.8/0.25 um (32 mV at mean minus three sigma, all 50 samples written). The project row ``written_zero_mismatch`` now holds the written level itself in every sample, beside the margin row.

Bit-line signal too small at ss, -40 C
    Cause: with VRD = VDD - 0.55 V the first full ``signoff run`` gave 47 mV of bit-line signal at ss and a zero read 42 mV above VREF, so a zero would read as a one, and 98 mV at fs. MA had almost no overdrive, and the word-line took about 2 ns to settle through the transmission gate. Fix: VRD = VDD - 0.65 V, MD widened from 0.6 to 1.2 um so that the stronger read does not flip a zero at sf, 125 C (it did with 0.6 um: the ``cell`` bench read -662 mV of disturb margin). A second run with VREF at VDD - 0.2 V read a zero 44 mV above the reference at ss, because the word-line still takes 2.5 ns to settle there, so VREF went back to VDD - 0.1 V, midway between the worst levels.

Hold bench's operating point found the flipped state
    Cause: at tt, 1.32 V, -40 C the operating point under ``.nodeset`` converged to ST at VSS for a healthy one, and the margin read -1863 mV. Fix: the DC level now comes from the net current into ST, swept through a probe, and the highest stable point is taken for a one and the lowest for a zero. The 50 ms transient still checks it.

Sequencer outputs garbled beyond 32 bits
    Cause: the Icarus shim of ngspice's d_cosim carries at most 32 bits in one Verilog port, and the bench needs 35 outputs (the macro's 26 controls, READY, DONE and an 8-bit error count). Bits 32 and up came out wrong. Fix: the cosimulated top has one input port and two output ports (the macro's controls, and the host's status). On the XSPICE side this is still one input vector and one output vector, in the declared order.

Whole-macro benches over their CPU budget
    Cause: with ``reltol=1e-4``, which the kit's models need against "timestep too small", ``func`` takes 1580 to 1804 s of one thread per corner and ``read`` about 600 s, against the plan's 15 minutes. Not fixed yet. CI still runs in about 35 minutes on 8 cores because the corners run side by side.

Sense amplifier read a 37 mV input wrong
    Cause: in the first version the NAND output latch hung straight off the StrongARM's two nodes, and its input load depended on the stored bit, which favoured the last decision. Fix: two equal inverters between the StrongARM and a NOR latch, so both nodes see the same load whatever is stored.

Word-line settling to the read level is slower than its target
    Cause: the driver's interlock costs four gate stages before the transmission gate opens, and at the read level both devices of the gate sit near threshold. With a real row of cells as load, the ``wordline`` bench gives 1.35 ns at tt and 2.5 ns at ss, -40 C, against a target of 0.5 ns. Not fixed yet. The read still meets its rows, but this delay is what sets the bit-line signal at ss.

