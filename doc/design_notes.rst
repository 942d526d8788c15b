Design notes
============

These notes keep the sizing runs of the cell and every design failure met so far, with its cause and fix. Each figure names its bench and corner (``signoff sim signoff/sram.toml BENCH --corner C``, or ``signoff/sram_core.toml`` for ``column``). The cell, hold and leakage benches run on the schematic cell. Since the core was drawn, ``func``, ``read``, ``write``, ``standby``, ``sleep``, ``wake`` and ``column`` run on its extraction with the periphery on the schematic, and a line says so where a figure is older.

Cell sizing
-----------

The cell was sized before the periphery, in the order that the architecture gives: MN first, then MP, MA, V_M and MD last. The sizing sweeps were run with nominal devices on single cells, then the chosen sizes were rerun through the ``cell``, ``hold`` and ``leak`` benches.

What the sweeps showed was not what the plan expected, and it changed the order of the levers:

* Cold, MA's subthreshold current is tiny (about 0.01 pA for 0.3 um at ss, -40 C) and a stored one is held mostly by gate currents. MN's gate current pulls ST down, and so does the gate-drain overlap current of MP, whose drain (STB) sits at VSS under a one. A wide or large MP therefore lowers a cold one. With MP at 1.6/0.4 um, MP's gate current was ten times MN's.
* A zero written through MA stalls where MA runs out of overdrive. At fs, 1.08 V, -40 C a bare MA reaches only 0.47 V in the 6 ns pulse, and ST near V_M is slowed further by the inverter's Miller capacitance. With V_M at 0.49 V the cell stayed at a weak one (ST 0.53 V, STB 0.17 V) after the pulse.
* A wider MA at minimum length broke the leakage row (87 % of the 6T cell at W 0.5 um). A longer MA did not: at L 0.2 um the hot off-current at 1.32 V drain bias falls by about half, while the end of a write, at 0.5 V drain bias, slows much less.

Sizes chosen, with the figures of the ``cell``, ``hold`` and ``write_one`` benches (nominal devices, schematic, ``signoff sim signoff/sram.toml cell hold write_one --corner fs,ss,sf --at vdd=1.08,1.32 --samples 0`` on the tree of commit c43ed0b):

=====  ======================  ==============================================================================
Dev.   Size (W/L, um)           Reason
=====  ======================  ==============================================================================
MA     1.2 / 0.28 (lv PMOS)     written zero under mismatch at fs, 1.08 V, -40 C; the read level's window; leakage
MD     1.3 / 0.45 (hv NMOS)     read disturb at sf, 1.08 V, 125 C, bounded by the write of a one at fs, 1.32 V, -40 C
MP     0.8 / 0.25 (lv PMOS)     V_M above the written-zero level; narrow for a cold one
MN     0.15 / 0.13 (lv NMOS)    minimum gate area
=====  ======================  ==============================================================================

================  ======  =========  ==========  ===========  ===========  ==========
Corner            V_M     MA alone   read (uA)   disturb      hold         write room
                  (V)     (V)                    margin (mV)  margin (mV)  (mV)
================  ======  =========  ==========  ===========  ===========  ==========
fs 1.08 V -40 C   0.531   0.452      12.7        486          178          83
fs 1.32 V -40 C   0.643   0.481      12.9        612          194          86
ss 1.08 V -40 C   0.580   0.472      10.8        526          154          186
ss 1.32 V -40 C   0.694   0.501      11.1        661          175          186
sf 1.08 V 125 C   0.590   0.284      19.3        400          490          336
sf 1.32 V 125 C   0.700   0.314      19.7        595          619          380
================  ======  =========  ==========  ===========  ===========  ==========

"MA alone" is the level that ST reaches through MA by the end of the write pulse with STB held at VSS. The read current is taken with the word-line at VRD (VDD - 0.70 V) and the bit-line fed from VDD through 2 kOhm, and the disturb margin is V_M less the peak ST of a zero during a 4 ns read. The hold margin is from the ``hold`` bench. The write room is the highest level of the word-line at which a one is still written into a zero through the write driver (``write_one``, section Write driver). Leakage at ff, 1.32 V, 125 C is 56.6 % of the 6T reference (``leak`` bench).

The first sizes were MA 1.2/0.2 um and MD 1.2/0.45 um, with VRD = VDD - 0.65 V. They were changed to give the read level a window (section Read level and its window). The conflict between cold retention and hot leakage closes with either: the smallest hold margin is now 154 mV (ss, 1.08 V, -40 C, 161 mV before) against 120 mV, and leakage is 56.6 % (68.9 % before) against 75 %. The stretch goal of 55 % is still missed, because MA must stay 1.2 um wide for the written zero under mismatch.

A written one overshoots VDD when the word-line returns to VDD, through MA's gate-drain capacitance. On the schematic it reached 1.57 V at ss, 1.32 V. On the extraction, written through the write drivers, ``write`` gives at most 1.502 V, at fs, 1.32 V (CI run J), against the 1.65 V that the SG13G2 Process Specification (section 2.1) allows on lv gates at 125 C. The project row written_one_peak holds it at every corner and both supplies.

Read level and its window
-------------------------

VRD and VREF each follow one law in VDD, set in ``benches/levels.sp`` for every bench: VRD = VDD - 0.70 V and VREF = VDD - 0.11 V. Both come from the bench through a real source impedance (1.5 kOhm for VRD, 2 kOhm for VREF). VRD may sit anywhere within 30 mV of its law. The benches that run an edge of that window move their own VRD source by ``vrd_shift``, and the rows of each edge run at the corner where it is worst: the low edge (VDD - 0.73 V), which strengthens the read and its disturb, at sf, 1.08 V, 125 C, and the high edge (VDD - 0.67 V), which weakens the read, at ss, 1.08 V, -40 C.

A read is a weak write. With the word-line at VRD, MA lifts a stored zero against MD exactly as it lifts it to a one in a write with the word-line at VSS, and once MA's current beats what MD can sink at saturation, ST runs to the bit-line and the zero is lost. So the two contests share one ratio of MA to MD, and they bind at opposite corners: the read at sf, 1.08 V, 125 C, where MA is fast and MD slow, and the write at fs, 1.32 V, -40 C, where MD is fastest against MA. The bit-line signal at ss, in turn, depends on VDD - VRD almost alone, because the zero's bit-line stops falling where MA runs out of gate drive (section Read path on the extraction). Widening MD moves the read's flip point away from VRD and takes the write's room with it. Lengthening MA does a little better, since MA's current at the read level, near threshold, falls faster with length than its current with the word-line at VSS.

The first sizes (MA 1.2/0.2 um, MD 1.2/0.45 um) flipped a zero being read, with the bit-line held at VDD by an ideal source, once VRD was 20 mV under VDD - 0.65 V at sf, and gave 102.6 mV of signal at ss. Single-cell sweeps over MA's width and length and MD's width, run outside the project with nominal devices on scratch decks (a cell with the bit-line held ideally at VDD and a 4 ns read through 1.5 kOhm, a write of a one at fs, 1.32 V, -40 C with the bit-line at VDD through 300 Ohm over 50 mismatch samples, and one zero and one sagged one on a floating column for the signal), gave this picture of the choice, where the read disturb fails at the first level of a 5 or 10 mV sweep that flips the zero or leaves it less than 100 mV under V_M:

===================  ==========================  ==========================================
MA / MD (um)         Disturb fails at VDD - VRD  Ones written at fs, 1.32 V, -40 C
===================  ==========================  ==========================================
1.2/0.2, 1.2         0.66 V                      50 of 50
1.2/0.2, 1.6         0.715 V                     50 of 50
1.2/0.2, 2.0         0.77 V                      none, even without mismatch
1.2/0.25, 1.5        0.745 V                     50 of 50
1.2/0.25, 1.6        0.76 V                      35 of 50
1.2/0.3, 1.4         0.765 V                     43 of 50
1.2/0.28, 1.3        0.735 V                     50 of 50
===================  ==========================  ==========================================

MA 1.2/0.28 um with MD 1.3/0.45 um was taken. 30 mV of window under a law of VDD - 0.70 V puts the low edge at VDD - 0.73 V, where ``wordline`` keeps 183.8 mV of disturb margin at sf (CI run J), and 145.6 mV 5 mV further down (on a scratch copy), so the low edge sits just inside the cliff. The signal at ss is 135.6 mV at the law and 112.9 mV at the high edge (``read``, CI run J). The write of a one keeps 47 mV of room at mean less three sigma at fs, 1.32 V, -40 C (row write_one_mismatch), after its driver was strengthened (section Write driver). Each further 0.1 um of MD gives about 15 mV more of read window and costs about 40 mV of that room: with MD at 1.4 um it is 5.5 mV, at 1.5 um -36.5 mV (``write_one`` on scratch copies). The cell is 0.02 um taller (section Core layout).

The signal target of 130 mV holds at the law at every corner, not at the high edge, where ss gives 112.9 mV against the specification's 100 mV. A law 30 mV lower would put the low edge past the flip point, and a wider MD would take the write's room at fs, 1.32 V, -40 C.

The word-line bench and the cell bench once disagreed on where a zero flips at sf (W5 in the design review table). The cell bench holds its bit-line at VDD through 2 kOhm, and the read current of about 20 uA pulls that bit-line some 40 mV down, which weakens MA by as much. The word-line bench holds its bit-lines with an ideal source. The lone cell with an ideal bit-line flips 20 mV under VDD - 0.65 V, where ``wordline`` flipped it, so the driver's transient was not the cause. Both benches are kept as they are. The ideal source is the harder case, and the read disturb rows of both hold at the law and at the low edge, the word-line bench's on the nominal cell alone. With an ideal bit-line, zeros under mismatch are lost at the low edge at sf, 1.08 V, 125 C. The macro keeps them because its bit-line floats and falls as a zero is read.

VREF sits midway between the lowest one and the highest zero at the latch decision. With VRD 50 mV lower the zeros fall further, and VDD - 0.1 V left the one's margin at 22.9 mV at ff against 71.9 mV for the zero at ss, and a first read after a wake at ff read six ones as zeros (``wake``), its reference sampled above VREF while the line recovered from the wake. VREF at VDD - 0.12 V left at least 46.0 mV for a one (ff) and 59.6 mV for a zero (ss), 49.7 mV at the high edge (``read``, CI run J). Once the reference path stopped kicking the VREF line, the law moved to VDD - 0.11 V, and VREF has a window of its own (section Reference path).

Sense amplifier
---------------

Each amplifier samples VREF onto its own reference node during precharge. The StrongARM input pair (10/0.15 um, 1.5 um2 of gate) kicks both inputs down by about 290 mV at the decision, so the two inputs must carry the same capacitance, or the kick leaves a bias. The residue is about 2.9 mV per percent of mismatch: the first cut's 4 x 4 um MIM against a real column left -16.7, -6.1 and -32.8 mV at tt, ss and ff (``sa`` on copies with the old MIM).

REF therefore carries the column's own devices: sixteen copies of the access device with their gates at VDD, the write driver's pull-down held off, and the reference switch, half the precharge device (subsection Reference path). Their far terminals float, as the storage nodes and the driver's inner node do. A MIM stands for the bit-line wire and for the write driver's pull-up. For the wire alone it was 2.75 x 2.75 um (11.8 fF), sized from ``column`` on the extracted core, where the edge column came out about 2 fF heavier than REF with a 9 fF MIM, and the inner columns carry 1 to 1.4 fF more wire than the edge ones when their neighbours stand still. When every amplifier kicks together the neighbours move together, and the inner and edge columns look alike. A copy of the 6 um pull-up of section Write driver added 3.6 fF to REF at tt, ss and ff alike, but its junction sat 100 mV under its well in sleep and leaked into the VREF pin, so the MIM carries that capacitance instead. It is now 3.2 x 3.2 um, 0.05 um more than before the switch was halved.

======  ================  =================  ============
Corner  Column (fF)       REF (fF)           Difference
======  ================  =================  ============
tt      42.81             42.73              -0.2 %
ss      42.88             44.20              +3.1 %
ff      42.93             41.34              -3.7 %
fs      42.80             42.73              -0.1 %
sf      43.42             43.08              -0.8 %
======  ================  =================  ============

These are from ``column`` on the extracted core (column 15, an edge column, with its amplifier and write driver), by a known charge into each floating node, in CI run M. Before the write driver and the cell changed, CI run of commit ac680fb gave 40.58 against 40.72 fF at tt, +2.8 % at ss and -0.7 % at ff. The MIM follows the passives' corner and the devices it replaced did not, so REF is now lighter at ff and heavier at ss than before. In ``sa``, whose column is sixteen real cells, a precharge, a disabled write driver and 12 fF of wire, the kick residue at the decision is -1.3 mV at tt.

The offset is found by bisection in ``sa_offset``: seven halvings of a 80 mV window with ``alterparam`` and ``reset`` in one mismatch sample, then a check of either end that the search ran into. With the first sizes its sigma over 50 samples was 8.63 mV at ff, over the 8 mV budget, because at ff the latch NMOS's mismatch reaches the input undivided. The latch NMOS went from 2.0/0.4 to 3.0/0.4 um, the tail from 0.6/0.13 to 0.6/0.2 um, and the set and clear inverters to twice minimum to keep SAE to DOUT at 0.788 ns at ss. The sigma is now 5.32, 4.74 and 7.30 mV at tt, ss and ff (50 samples each, row sense_offset, in the CI run of commit ac680fb).

For the sleep mode the StrongARM latch and its reset moved to VDD, the tail got a 2 um cut on ISO_B, and the output stage became a NOR with ISO (section Retention sleep). The sigma is 5.72, 5.00 and 7.29 mV at tt, ss and ff after the change (CI run of commit e2c7d7b), against 5.32, 4.74 and 7.30 mV before. The cut is now a thick 4 um NMOS (section Failures met), and the sigma was 5.43, 4.89 and 6.54 mV at tt, ss and ff in CI run J, with the column 2 fF heavier. With the reference path of the next subsection the offset is taken at all five corners:

======  ===========  ==========================================================
Corner  Sigma (mV)   Run
======  ===========  ==========================================================
tt      5.03         CI run M
ss      4.79         ``signoff sim signoff/sram.toml sa_offset --corner ss``
ff      5.69         ``--corner ff``
fs      4.95         ``--corner fs``
sf      5.13         ``--corner sf``
======  ===========  ==========================================================

Each is over 50 samples on the schematic amplifier with a real column, on the tree of commit 2a1ec95. CI run M took the row at tt alone, since a row with samples and no list of corners runs at the typical corner only, and the row now lists all five. The offset fell at ff from 6.54 to 5.69 mV with the smaller switch and the cut on REF's sampling path.

Reference path
~~~~~~~~~~~~~~

Each amplifier samples VREF onto REF while PCH_B is low, and REF floats from PCH_B's rise, as the bit-line does. In the first design the 16 reference switches released their charge on the VREF line, which has only the pin's 2 kOhm behind it. The line jumped 171 mV at ff and 141 mV at ss, and REF was sampled 36.7 mV above VREF's law at ff and 20.8 mV at ss, while the bit-lines stepped 13.0 and 12.5 mV (``read`` with its new figures and VRD at the low edge of its window, on the circuits of commit dd1db76). REF thus sat 16 mV nearer the one at ff than at ss, which no single law of VREF can centre, and at ff a one stood only 14.4 mV above REF just before SAE (G1 in the design review table).

Each switch now reaches VREF through a thick cut of its own (a 4/0.45 um PMOS whose gate is SLP), and the switch is half the precharge device (0.5/0.13 um). The cut's resistance, about 7 kOhm at ss, -40 C, keeps most of the switches' charge on their own side of it, and the switch's far side becomes a small node that hands part of the charge back to REF. With the 1 um switch behind the cut REF still stepped 26.6 mV at ff. With 0.5 um it steps about as far as the bit-line at every corner (``read``, CI run M, VRD and VREF at their laws):

======  =========  =========  =========  =========  =========  ===========  =============  =============
Corner  Kick on    REF step   BL step    REF less   One's      REF less     One margin,    Zero margin,
        VREF (mV)  (mV)       (mV)       law (mV)   fall (mV)  middle (mV)  before SAE /   before SAE /
                                                                            decision (mV)  decision (mV)
======  =========  =========  =========  =========  =========  ===========  =============  =============
tt      24.8       11.2       13.5       13.3       66.1       56.4         43.7 / 53.9    140.7 / 103.9
ss      19.6       9.0        12.1       11.0       55.0       17.3         54.5 / 54.3    73.3 / 60.3
ff      28.8       14.0       12.4       15.9       77.3       111.8        27.6 / 55.2    232.1 / 169.1
fs      20.7       9.5        12.2       11.7       56.5       28.0         53.1 / 57.5    93.6 / 71.2
sf      21.7       10.6       11.1       12.3       64.3       89.4         41.0 / 61.7    205.5 / 141.5
======  =========  =========  =========  =========  =========  ===========  =============  =============

The kick is the VREF line's peak over the 1.5 ns after the release, and the steps are those of REF and BL over the same time. REF less law is REF 1.5 ns after the release against VREF's law. The one's fall runs from the word-line's edge to SAE. REF less middle is REF at SAE, averaged over the amplifiers, less the midpoint of the lowest one and the highest zero of the same read, the largest either way. The margins are the smallest over the six reads, just before SAE rises and where the winning latch node falls through VDD/2.

Two other fixes were tried on scratch copies of the first read alone (the first 35 ns of ``read``, extracted core, at ff and ss) and not kept. A MIM of 1 pF on the VREF line without a cut brought the kick at ff from 171 to 16 mV but left REF 21.9 mV above the law, and 4 pF left it at 20.8 mV. That rest is the switch's own charge. It is larger than the precharge device's on the bit-line because the schematic's device carries the kit's pre-layout overlap, which the extracted core's device leaves to the extraction: a lone 1/0.13 um PMOS released onto 42 fF steps 19.0 mV with the schematic's default and 12.3 mV as the core's extraction gives it (ff, scratch deck). The MIM also slowed the line's recovery from each read's kickback, so that at ss REF started the second read 4.4 mV off VREF, and at a wake it would hold the charge that the reference nodes bring back. A cut between the switch and REF took the one's margin instead (section Failures met). When the amplifier is drawn, its switch becomes an extracted device too, and the two release steps are to be compared again then.

In sleep REF sat at VREF, 110 to 120 mV under the wells of its 16 dummy access devices, whose junctions returned 0.46 nA per amplifier through the VREF pin at ss, 1.08 V, 125 C (an operating point of one amplifier, schematic), 7.5 nA in all. SLP now opens the cut, and REF floats up under the same junctions until they stop drawing. The VREF pin then returns 0.47 nA at ss, 1.08 V, 125 C, from the cuts' own junctions (``standby``, CI run M). The cut's gate is on SLP rather than ISO so that, at the wake, the 16 reference nodes have the 8 ns from SLP's fall to the first release to give their charge back through the pin, about 76 fC. ``wake`` starts every REF at VDD, where a long sleep leaves it, and REF is then at most 3.3 mV above the law just before the first release, at ss (CI run M). The 16 cut gates add about 70 fF to the SLP pin, which delays the wake at ss by about 0.17 ns (2.99 against 2.83 ns in ``wake`` on the header alone).

VREF's law is VDD - 0.11 V. A fixed law must meet two limits at different corners. The one falls farthest at ff, 77 mV from the word-line's edge to SAE, because the charge it shares with its sagged storage node grows with VDD. The zero stays highest at ss, where the signal is smallest. With REF sampled alike at every corner, moving the law 10 mV up from VDD - 0.12 V balances the smallest one margin (53.9 mV at tt, 55.2 mV at ff) against the smallest zero margin (60.3 mV at ss), and both are above 36 mV, 4.5 times the offset row's 8 mV.

VREF may sit anywhere within 20 mV of its law. Each edge of that window runs with the edge of VRD's window that weakens the same bit, at the corner where that bit is weakest: VREF 20 mV high with VRD 30 mV low at ff, 1.32 V, 125 C for a one, and VREF 20 mV low with VRD 30 mV high at ss, 1.08 V, -40 C for a zero. ``func`` and ``read`` give 0 errors at both, and the margins at the decision are 37.5 mV for the one and 39.0 mV for the zero (rows sense_margin_one_reference_high and sense_margin_zero_read_level_high, CI run M). Just before SAE they are 5.3 and 29.2 mV. At ff the one's margin at the decision is well above its margin just before SAE. REF is 3.7 % lighter than the column there (column table above), and the kickback moves the lighter node further, which we take to be the reason, though it was not run apart.

Core layout
-----------

``layout/sram_core.py`` draws the core from the kit's device cells: one cell of 2.32 x 4.26 um, mirrored in pairs of rows and columns and arrayed as two halves of 8 columns with a tie column at each end and between columns 7 and 8. The core is 44.32 x 72.18 um (3199 um2). Bit-lines run vertically on Metal2, word-lines horizontally on Metal1, and word 0 sits next to the precharge row. The script also measures two of the kit's rules on its own output (``layout/rules.py``): the farthest N+ area lies 10.29 um from a substrate tie (LU.b, at most 20 um), and the smallest space beside a wide Metal1 or Metal2 line is 0.47 and 0.25 um. ``doc/layout.png`` was made by ``make layout-png``.

The cell was 2.32 x 4.24 um with MA 1.2/0.2 um and MD 1.2/0.45 um. MD's 0.1 um of extra width cost only 0.02 um of height. The well edge now sits at exactly the 0.62 um that NW.d1 asks from MD's active, the word-line poly pads of mirrored rows at their 0.18 um minimum space, the word-line contact on the lower edge of its Metal1 line, and the VSS rail is 0.30 um wide instead of 0.34, which lets MD move down. MA grew 0.08 um towards the MD edge, so its storage-node side and MP stayed in place. With the rail at 0.34 um and the contact centred the cell would be 4.30 um tall. Trial variants one hundredth of a micrometre tighter each broke a rule (NW.d1, Gat.b or M1.b) in the kit's DRC.

In the first drawing the two bit-lines of each mirrored pair faced each other across their shared edge and coupled by 4.1 fF of 14.8 fF. A one read next to neighbours reading zeros lost about 12 mV more than on an edge column. A 0.2 um VSS line on Metal2 now runs along that edge, and the access device moved 0.33 um away from it. The coupling fell to 0.66 fF and every bit-line carries 13.7 to 13.8 fF of wiring (``signoff extract``).

Read path on the extraction
---------------------------

``read`` starts words 14 and 15 with the checkerboards 0xAAAA and 0x5555, their ones at 0.48 VDD + 120 mV. That level is below V_M + 120 mV at every corner, since V_M is 0.487 VDD at fs and higher elsewhere (``cell`` at 1.08, 1.2 and 1.32 V), so the bench reads a one that has sagged as far as the hold row allows. It is lower than that limit by 81 mV at ss, 21 mV at fs and 15 mV at ff, which the row read_standby_one_start prints (CI run J). A level per corner would need the cell's trip point before the transient, and a second analysis stops the cosimulated sequencer. The bench then writes word 15, reads it twice in a row, writes the inverse, reads it, and reads the all-zero word 0 for the energy.

At ss on the extraction a one that has sat in standby loses about 48 mV before sense enable (about 27 mV of it to the storage node's own charge, the rest to its neighbours and the 15 zeros of its column), while a zero falls about 140 mV (first sizes, VRD = VDD - 0.65 V). The zero's fall is limited by the read level rather than by time, because MA's source falls with the bit-line and MA runs out of gate drive about 150 mV below VDD at ss, -40 C. So at ss the signal grows by about 8 mV for every 10 mV that VRD is lowered: ``read`` on the first sizes gave 102.6, 126.3, 142.0 and 165.3 mV at VDD - 0.65, 0.68, 0.70 and 0.73 V (``signoff sim signoff/sram.toml read --corner ss --at vrd_shift=...`` on a scratch copy). That is the lever that section Read level and its window spends.

The read current row uses this arithmetic. The column was 40.7 fF at ss (``column``), the budget is 100 mV plus three sigmas of an 8 mV offset, and the window is 4 ns less the 1 ns that the word-line may take to settle (row wordline_read_settle). This needs 40.7 fF x 124 mV / 3 ns = 1.7 uA. With the stronger write pull-up the column is now about 42.9 fF, which would ask for 1.8 uA, and the row's 1.7 uA was kept, since ``cell`` gives 9.90 uA at mean minus three sigma over 50 samples at ss, and 7.85 uA at the high edge of VRD. That figure is taken with the bit-line fed from VDD through 2 kOhm and near VDD, so it overstates the current that flows while the bit-line falls, and the bit-line signal on the extraction stays the binding check.

Word-line driver
----------------

The first driver took 1.33 ns at tt and 2.51 ns at ss to bring the far end of a row within 10 mV of VRD, against a 0.5 ns target (``wordline``). Its interlock cost four gate stages before the transmission gate opened, the gate's NMOS had only 0.65 V of drive at the read level, and the 1.5 kOhm source of VRD returned the word-line's charge only over about 1 ns. RP is now driven one stage after PUG, the transmission gate's NMOS is 12 um wide, and the macro holds 7.8 pF of MIM (four 36 x 36 um capacitors, 5184 um2) on its VRD line. Settling is 0.53 ns at tt, 0.90 ns at ss and 0.39 to 0.64 ns at the other corners. The wide NMOS dropped an 81 mV undershoot onto the word-line at release, which flipped a zero being read at sf, 125 C (disturb margin -119 mV). A 9 um dummy NMOS gated by SELB returns that charge, and the undershoot is 21 mV. The costs are 1.23 uA more idle current at ff, 1.32 V, 125 C and about 0.33 pJ more per read at tt. The decoupling MIM is larger than the core, and a lower source impedance for VRD would shrink it. Since the sleep mode the drivers reach VRD through the cut devices of section Retention sleep, and their logic runs from VDDP; settling is 0.95 ns at ss (CI run of commit e2c7d7b).

The driver's transient on a zero being read is printed at every corner by ``wordline``: the undershoot is how far the row falls under VRD over the read and its release, and the kick is how far a zero's ST rises after WLE falls, from its level during the read. Both are from CI run J (schematic, bit-lines held at VDD by an ideal source):

======  ==============  ==========  ============  ============  ==============
Corner  VRD             Settling    Undershoot    Kick on a     Disturb margin
                        (ns)        (mV)          zero (mV)     (mV)
======  ==============  ==========  ============  ============  ==============
tt      law             0.52        23.1          10.5          532.5
ss      law             0.82        31.8          17.1          507.5
ss      law + 30 mV     0.91        26.2          11.3          527.0
ff      law             0.41        11.4          6.2           527.3
fs      law             0.61        33.3          13.6          470.5
sf      law             0.63        18.3          27.7          302.9
sf      law - 30 mV     0.63        19.6          38.6          183.8
======  ==============  ==========  ============  ============  ==============



The kick comes from the word-line's rise through MA's gate-drain overlap, and it lands on a zero already lifted by the read, so it is largest at sf and at the low edge of VRD. There it is part of the peak that row wordline_read_disturb holds 100 mV under V_M. The driver was left as it was, because the flip point that bounds the read level is static: a zero pushed past it flips during the read, before the release.

Write driver
------------

Each write driver pulls its bit-line to VSS for a zero through a 1.0 um NMOS pair behind a thick cut on ISO_B, and holds it at VDD for a one through a single 6 um PMOS, whose gate is a NAND of DIN and WRE on VDDP. The pull-up's source and well sit on VDD, so a collapsing VDDP turns it on and it holds the bit-line at VDD in sleep beside the precharge.

The pull-up decides whether a one can be written where MD is strongest against MA, at fs, 1.32 V, -40 C. While MA lifts ST, its current flows through the pull-up and pulls the bit-line down, and MA loses that much gate drive. ``write_one`` measures the room that the write has: a zero is written with a one through the driver on a column of the cell's neighbours, the precharge and the extracted wire (the sense amplifier's input left out, so the bit-line is lighter than in the macro), and a search finds the highest low level of the word-line at which the one is still written. The row write_one_mismatch holds its mean less three sigma over 50 samples at zero or more. Nominal figures at fs, 1.32 V, -40 C (``write_one``, schematic, on scratch copies):

=================================================  ===========================  ===============
Pull-up                                            Cell                         Room (mV)
=================================================  ===========================  ===============
pair of 2 um PMOS in series, on DIN_B and WRE_B    first sizes (MD 1.2 um)      1.6
pair of 2 um PMOS in series                        MA 0.28 um, MD 1.3 um        -170.3
pair of 6 um PMOS in series                        MA 0.28 um, MD 1.3 um        42.2
pair of 20 and 8 um                                MA 0.28 um, MD 1.3 um        82.8
single 6 um PMOS on a NAND of DIN and WRE          MA 0.28 um, MD 1.3 um        85.9
=================================================  ===========================  ===============

The first driver's pair of 2 um devices let the bit-line sag 130 mV at fs, 1.08 V, -40 C with the new cell, where ``write`` then wrote no one at all. It had almost none with the first sizes either. One device on a NAND gives the resistance of a pair of about twice its width, and two fingers share its drain, so the bit-line takes 2.1 fF more than with the first driver (``column``: 42.8 against 40.7 fF at tt) where a pair of 20 and 8 um took 3.4 fF. Over 50 samples the room is 47.1 mV at mean less three sigma in CI run J.

Retention sleep
---------------

In sleep the cells, their bit-lines and word-lines stay on VDD as in standby, and the rest of the periphery runs from a switched rail, VDDP, which a thick-oxide PMOS header opens. SLP opens the header and ISO isolates the always-on nodes from the switched logic. The sequencer raises ISO an edge before SLP and releases it WAKE_CYCLES (2) edges after SLP falls, also after a reset.

==========  ==================================================================================================
Domain      Contents
==========  ==================================================================================================
always on   sram_core; the word-line pull-up, which is also its park device, and the cuts of the word-line's
            write pull-down and read gate; the write driver's pull-up and the cut of its pull-down; the sense
            amplifier's reference switch, its cut and dummies and its StrongARM latch with its reset and tail cut; the
            clamps; sram_sleep's buffers, the VRD cut and its dummy
switched    decoder, control buffers, the logic of the word-line drivers, the write drivers' inverter and NAND, and the
            sense amplifiers' latch buffers, output latch and output stage
==========  ==================================================================================================

The rules of the plan hold at any level of VDDP, because every always-on node reaches the switched logic only through gates. The pull-ups of WL and BL have their source and well on VDD, so a falling VDDP turns them on. Switched nodes are clamped low only: the word-line pull-up's gate, SAE, the precharge gate and DOUT are held low by NMOS clamps on ISO, which need no supply. Every pull-down from WL or BL has an off device on ISO_B in series, thick oxide where the stack would otherwise leak. The precharge buffer gates its first stage with ISO_B, and DOUT is a NOR of the latch and ISO, so neither output stage fights its clamp.

Two pieces are not in the plan's domain table. The StrongARM latch and its reset stay on VDD. On VDDP its nodes fell to ground in sleep, its input pair then tunnelled about 9 nA per amplifier from BL and REF at ff, 1.32 V, 125 C, and their rise at the wake kicked the VREF line by 257 mV through the input gates. On VDD the reset holds every node at VDD in sleep, and the tail, which then holds VDD off alone, is cut by ISO_B. The read gate's PMOS half in each word-line driver has a cut of its own, for the reason given below.

Switch sizing
~~~~~~~~~~~~~

The switch is sized from single devices at the corners that bound it (``signoff sim signoff/sram.toml switch_devices --corner ss`` and ``--corner ff``, 10 um wide devices, schematic):

=====================  ==================  =================  ==================
Device                 On, ss, -40 C       Linear, ss, -40 C  Off, ff, 125 C
                       (uA/um)             (kOhm um)          (pA/um)
=====================  ==================  =================  ==================
hv PMOS, L 0.45 um     5.0                 28.7               75
lv PMOS, L 0.13 um     123                 2.67               11900
lv PMOS, L 0.5 um      38                  7.8                1070
lv PMOS, L 1.0 um      21                  14.5               610
hv NMOS, L 0.45 um     22                  7.2                54
=====================  ==================  =================  ==================

Three budgets bound the header. Its off-state current must stay under 5 % of the array's current on the same background at ff, 1.32 V, 125 C, and the one background sets it: about 35 nA against that background's 704 nA. The whole periphery may draw 25 % of the array at ss, 1.08 V, 125 C as well, where that is only 16 nA on a one background and the thick PMOS leaks 9 pA/um. The wake from a rail at ground must finish within 4 ns at ss, 1.08 V, -40 C, and the mean drop across the switch over an access must stay under 30 mV.

The thick PMOS has the best ratio of cold on-current to hot off-current of the PMOS candidates. At the off-state budget at ff it may be up to about 470 um wide, which gives 61 Ohm at ss, -40 C; the thin PMOS at 0.5 um would be 33 um wide, 1.3 mA and 240 Ohm. The thick NMOS footer is better again, but a footer turns every rule round: the switched nodes float up in sleep, so each pull-up of WL and BL would need a gate from the always-on domain, and the precharge gate's low clamp would pull the footer's rail down through the buffer that drives it.

The wake sets the width from below and the off-state share on a one background from above. The switched logic takes a few pC as VDDP returns, much of it as the nodes of the decoder and drivers charge once VDDP passes their thresholds, and at ss, -40 C the thick PMOS gives only 5 uA/um. The header was first drawn as 560 um in two sections: 240 um that opened as soon as SLP fell and alone charged VDDP from ground, and 320 um behind a NAND of SLP_B and VDDP, which opened only once VDDP had passed an NMOS threshold. That left the off-state current at 6.5 % of a one background's array at ff, 1.32 V, 125 C.

The header is now one section of 360 um, opened at once by a 36 um thick NMOS on its gate (1 um for every 10 um of switch, as the first section had). Two staged sections narrow enough for the budget wake slowly, because the first section alone has to lift VDDP past the NAND's threshold: at 160 and 240 um the wake from ground took 3.76 ns at ss, -40 C, and their 400 um still leak 4.7 %, above the 4.5 % we aim at to keep some room under the 5 %. One section of 360 um wakes in 2.83 ns and leaks 29.6 nA at ff, 1.32 V, 125 C, 4.2 % of the one background's 704 nA. Staging bought nothing that a row needs, since the whole width at once dips the VDD pin 13.5 mV at ff, against 50 mV. The options, each with the same wake and standby benches:

================  ============  ============  ===================  ===========  ===========
Header            Off, ff,      Off, ss,      Wake at ss from      VDD dip,     VDD dip,
                  125 C         125 C         0 / 0.35 / 0.7 V     ss (mV)      ff, from 0
                  (nA, % one)   (nA, % one)   (ns)                              (mV)
================  ============  ============  ===================  ===========  ===========
240 + 320 um      46.0, 6.5     6.65, 10.6    3.50 from 0          2.9 from 0   11.8
160 + 240 um      32.8, 4.7     4.76, 7.6     3.76 / 3.12 / 2.21   2.2          9.7
360 um at once    29.6, 4.2     4.28, 6.8     2.83 / 2.38 / 1.91   3.4          13.5
400 um at once    32.8, 4.7     4.76, 7.6     2.77 / 2.35 / 1.92   3.7          14.3
================  ============  ============  ===================  ===========  ===========

The figures come from ``signoff sim signoff/sram.toml wake --corner ss --at vddp_start=V`` and ``--corner ff --at vddp_start=0``, and from ``standby --corner ff --at temp=125`` and ``--corner ss --at temp=125``, on the tree of commit dd1db76 with only the header changed, 2026-12-26, with the extracted core and the periphery from its schematics. The share is against the array on a one background (703.7 nA at ff and 62.7 nA at ss). The dip at ss is the worst of the three starts. At ff the 360 um header was also woken from 0.35 and 0.7 V, which dipped the pin 12.0 and 9.8 mV. Every wake read its first word with 0 errors and lost no cell.

With a single section of 360 um, VDDP falls more than 30 mV under VDD at ff, 1.32 V, 125 C when ISO releases the clamps and the switched logic charges its nodes, and comes back within 1.2 ns of ISO's fall, so the wake measure reads 5.20 ns there from 0 and 0.35 V. VDDP is back in the band 2.8 ns before the first access releases the precharge, and the first read develops 288 mV of signal with 0 errors. The staged 160 and 240 um showed the same step at ff (5.19 ns). The 560 um header does not show it at ff (1.40 ns from ground), but does at sf (datasheet). The row holds the wake at ss, where the switch is weakest in its rise from ground.

The mean drop over an access at ss, 1.08 V, -40 C is 5.2 mV, its peak 43.9 mV, against 3.3 and 33.2 mV with 560 um in CI run J. The read at ss keeps 135.6 mV of signal, margins of 53.1 and 59.7 mV and an access time of 4.52 ns, against 135.6 mV, 53.4 and 59.6 mV and 4.50 ns there (``signoff sim signoff/sram.toml read --corner ss``, same tree). At the high edge of the read level the signal at ss is 112.9 mV with 0 errors, as in CI run J (``--at vrd_shift=0.03``). ``sleep`` at ff meets every row with the 360 um header, VDDP falling to 1.4 mV asleep.

The buffers on VDD have thick devices wherever a device is off in sleep, wide where the wake at ss, -40 C needs speed. ISO_B is pulled down by a 6 um thin NMOS, which must drop it and raise ISO_INT within the period before SLP at ss, -40 C (section Failures met). Thick PMOS of 60 and 30 um pull up ISO_B and SLP_B: at 5 uA/um against 9 pA/um of leakage at ss, 1.08 V, 125 C they do better than the long thin PMOS, whose 1.0 um version gives 21 uA/um for 63 pA/um.

In the kit's device cells the 360 um section is 61.30 x 6.24 um, 383 um2 or 12.0 % of sram_core's 3199 um2, where the two sections took 599 um2 (``make switch-area``). Its gate capacitance is about 0.5 pF (1.3 to 1.5 fF/um, ``switch_devices``). VDDP has no decoupling of its own beyond the periphery's capacitance.

Read level through a sleep
~~~~~~~~~~~~~~~~~~~~~~~~~~

A single cut device of 160 um sits between the VRD pin, with its 7.8 pF on the pin side, and the drivers' VRD_INT line. Its source sits at VRD, so at ss, -40 C it has only 0.65 V of drive, and the cut costs the word-line's settling about 50 ps at ss (0.95 against 0.90 ns, ``wordline``). In sleep RP falls with VDDP and turns on the read gate's PMOS, which lifted VRD_INT to VDD in the first cut; at the wake the line's 0.3 to 0.4 pF then dumped its charge on the pin. Each driver now cuts its PMOS half with an 8 um device of its own, which costs about 10 ps.

The cut devices' gates still swing by VDD on ISO_B at every entry and wake, and their overlap and channel charge landed on the VRD line: 33 mV at ss and 44 mV at ff at the wake, which the 1.5 kOhm source returns only over some 12 ns. A shorted 440 um device on the pin side, whose gate falls as ISO_B rises, takes back about the same charge. It has a driver of its own: hung on ISO_INT it slowed the clamps' release so much that they held the word-line pull-up partly on through the first read at ss (section Failures met). The drivers' side of the cut does not hold the read level through a sleep: the cut's gate charge drops it to about 80 mV as ISO rises, and a sleep leaves it between 75 and 400 mV (``sleep`` and ``standby``, CI run of commit 1ce88d4), always below VRD. ``wake`` therefore starts it at ground, where its 0.3 to 0.4 pF takes the most charge from the pin. The first read after such a wake sees VRD 8.2 to 13.0 mV below its level at SAE over the five corners (8.8 mV at ss, 13.0 mV at ff), and develops 115.2 mV of bit-line signal at ss, against 102.6 mV in ``read``, whose ones start at the same standby level, with 0 errors and no cell lost at every corner (``wake``, CI run of commit 65eb752).

Sleep current
~~~~~~~~~~~~~

``standby`` runs the macro on a zero and on a one background. Each run starts from an operating point of the idle macro with the cells held by ``.ic``, idles for 10 us and then sleeps to 400 us, ISO rising an edge before SLP. The idle current is the mean over 9 to 10 us and the sleep current the mean over 390 to 400 us; the windows 5 us and 100 us earlier show the drift. Hot, VDDP is down well inside the run. Cold, it would take far longer, so the cold sleep figures are those of a rail still near VDD. They are also those of cells written 400 us earlier. A one held cold settles within about 10 ms to its hold point, where both devices of its cell's inverter conduct, and a one background then draws far more than the tables of this section show. The array's share comes from a lone core in the same state on its own supply. The shares of the periphery are device currents: the switch's drain current, the top drain current of every WL and BL pull-down stack, the PMOS source current of every stage of sram_sleep, and the current drawn from the VRD and VREF sources. A pin that returns current to its source passes on current drawn from VDD, so it counts as none there. The rest is what is left.

The rows take the periphery's and the switch's current on each background against the array's own current on the same background, and judge the worse background. A one background draws about half the array current of a zero background (704 against 1371 nA at ff, 1.32 V, 125 C), while the periphery draws the same on both, so the one background sets both rows (subsection Against a one background alone). Until CI run J the rows took the array's mean over the two backgrounds instead.

Sleep current on the two backgrounds, with the idle current on a zero background beside it (``standby``, CI run M, extracted core). Each share is the periphery against the array on the same background:

==============  ==========  ===========  ===========  ==========  ==========  ==========  ==========  ===========
Corner          Idle, zero  Sleep, zero  Array,       Sleep, one  Array, one  Periphery   Share,      VDDP asleep
                (nA)        (nA)         zero (nA)    (nA)        (nA)        (nA)        one (%)     (mV)
==============  ==========  ===========  ===========  ==========  ==========  ==========  ==========  ===========
tt, 27 C        43.5        14.3         8.03         9.10        2.88        6.23        217         55
ss, -40 C       2.78        1.60         0.73         0.92        0.052       0.87        1658        897
ff, 125 C       7315        1482         1371         814         704         110.1       15.7        2.5
fs, -40 C       10.8        3.99         1.35         2.79        0.147       2.64        1801        693
sf, 125 C       2235        477          442          372         337         34.4        10.2        4.3
ss, 125 C       276         102.0        92.6         72.2        62.7        9.45        15.1        9.1
==============  ==========  ===========  ===========  ==========  ==========  ==========  ==========  ===========

The one background is the worse at every corner. On a zero background the periphery is 8.1 % at ff, 1.32 V, 125 C and 10.2 % at ss, 1.08 V, 125 C.

The shares against the plan's allocation, as a percentage of the array on a one background (CI run M):

==============  =========  ==============  ===========  ==========  =========
Corner          Switch     Pull-down       Buffers      VRD and     The rest
                (5 %)      stacks (10 %)   (3 %)        VREF (5 %)  (2 %)
==============  =========  ==============  ===========  ==========  =========
ff, 125 C       4.2        1.3             3.6          0           6.6
ss, 125 C       6.8        0.8             2.2          0           5.1
==============  =========  ==============  ===========  ==========  =========

The whole periphery is inside its 25 % at both corners, but three of its parts are over their allocation. The buffers on VDD are at 3.6 % at ff. The rest is 6.6 % at ff, mostly the StrongARM's cut tail stack and the word-line pull-ups, which feed their rows' leakage, and 5.1 % at ss. The switch is 6.8 % at ss, 1.08 V, 125 C and 5.1 % at sf, 1.08 V, 125 C, where its row does not apply: the plan holds the switch at ff, where its current is largest. The VREF pin now returns 0.47 nA in sleep at ss, 1.08 V, 125 C and 1.87 nA at ff, against 7.5 and 8.7 nA with REF held at VREF (section Reference path).

Against a one background alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until CI run J the rows compared the periphery on the worse background with the array's mean over a zero and a one background. The plan states both budgets against the array on the same background, and taken that way the one background missed both (``standby``, CI run J, extracted core):

====================  ==========  ===========  ============  ===========
Corner, background    Array (nA)  Periphery    Share (%)     Switch (%)
                                  (nA)
====================  ==========  ===========  ============  ===========
ff, 125 C, zero       1371        135.6        9.9           3.4
ff, 125 C, one        703.7       134.4        19.1          6.5
ss, 125 C, zero       92.6        18.9         20.4          7.2
ss, 125 C, one        62.7        18.9         30.1          10.6
====================  ==========  ===========  ============  ===========

Three levers were measured for it. The StrongARM's tail stack came first: an operating point of one amplifier in sleep (schematic, ff, 1.32 V, 125 C) put 3.12 nA through the thin cut of 2 um, 50 nA over the 16 amplifiers, and a thick cut of 4 um now holds it (section Failures met), which took about 41 nA off the periphery at ff. The reference nodes came second: their dummies' junctions returned 7.5 nA through the VREF pin at ss, 1.08 V, 125 C, over a third of the periphery there, and the cut of section Reference path removes it. The switch came last: one section of 360 um in place of two of 240 and 320 um (section Switch sizing). Together they bring the one background to 15.7 % at ff and 15.1 % at ss, 1.08 V, 125 C, and the switch to 4.2 % at ff (CI run M), against 19.1, 30.1 and 6.5 % in CI run J.

Idle current
~~~~~~~~~~~~

Before the sleep mode the idle macro drew 7159 nA at ff, 1.32 V, 125 C, of which the array was 1831 nA. A copy of the macro with one supply per block put 2913 nA of the periphery in the word-line drivers (182 nA a row), 1289 nA in the sense amplifiers, 713 nA in the five control buffers, whose 10 um output PMOS is off at full bias, 227 nA in the decoder and 74 nA in the write drivers. The sleep mode does not change the idle current much: the always-on cut devices, clamps and dummy add a little, and ``standby`` gives 7751 nA idle at ff on a zero background in the CI run of commit e2c7d7b, and 7320 nA in CI run J, whose cells leak less.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench once, without mismatch, at four corners beyond the specification's five (``sweeps/crossings.toml`` and ``sweeps/core_crossings.toml``): ss (1.08 V, -40 C), ff_low (ff, 1.08 V, 125 C), ss_cap_min (ss transistors with the best-case passives, 1.08 V, -40 C) and ff_cap_max (ff transistors with the worst-case passives, 1.32 V, 125 C). ``func`` ran once at fs_high (fs, 1.32 V, -40 C), where the written one rises highest. The core is the extraction, the other blocks their schematics. A row with its own supplies and temperatures (hold, write) keeps them and takes only the corner's process and passives. The figures below are from one run of ``make crossings`` on the tree of this section, 2026-12-25. Every row was met, so no case is listed. The hold and cell benches still started their transients under ``uic`` then (section Failures met), and the crossings have not been run again since.

==========  ==========================================================================================
Corner      Figures (row or printed figure: worst value)
==========  ==========================================================================================
ss          column 118.9 mV; hold margin 161.0 mV, hold under traffic 135.2 mV; word-line settle 0.896 ns, release 0.846 ns, dip 2.5 mV, read disturb 518 mV; write bit-line fall 0.376 ns; written one 1.474 V; cell read 8.26 uA, disturb 537 mV; sa 0 wrong decisions, offset -1.18 mV
ff_low      column 288.5 mV; hold margin 428.7 mV, hold under traffic 274.6 mV; word-line settle 0.499 ns, release 0.591 ns, dip 2.6 mV, read disturb 279 mV; write bit-line fall 0.270 ns, driver leakage 6.2 nA; written one 1.447 V; cell read 22.6 uA, disturb 373 mV; sa 0 wrong decisions, offset -0.73 mV
ss_cap_min  column 118.9 mV; hold as at ss; word-line settle 0.906 ns, release 0.837 ns, dip 2.6 mV, read disturb 518 mV; write bit-line fall 0.321 ns; written one 1.474 V; cell as at ss; sa 0 wrong decisions, offset -0.58 mV
ff_cap_max  column 282.7 mV; hold as at ff_low; word-line settle 0.374 ns, release 0.455 ns, dip 3.1 mV, read disturb 499 mV; write bit-line fall 0.249 ns, driver leakage 7.1 nA; written one 1.446 V; cell read 23.3 uA, disturb 541 mV; sa 0 wrong decisions, offset -1.17 mV
fs_high     ``func``: 0 wrong bits (607 s of one thread)
==========  ==========================================================================================

The offsets are the nominal amplifier's systematic offset, since the crossings run without mismatch. The narrowest case is the word-line's settling at ss_cap_min, 0.906 ns against the project's 1.0 ns, and the column's 118.9 mV at ss, which the best-case passives barely move (118.90 against 118.94 mV): the extracted wire is plain capacitance, which the kit's passive corner does not scale, and the junctions follow the transistors' corner.

Of these crossings only ``func`` at fs_high has been run on the cell, write driver and read level of section Read level and its window: 0 wrong bits (``signoff sim sweeps/crossings.toml func --corner fs_high --samples 0`` on the tree of commit c43ed0b, 2026-12-26), where the written one is hardest. The write of a one at fs, 1.32 V, -40 C is also a row of CI now (write_one_mismatch, and written_one_level in ``write`` at every corner and both supplies). The table above predates the retention sleep mode, whose cut devices sit in the word-line driver, the write driver and the sense amplifier; those crossings have not been run again on the present blocks. Only the wake bench (schematic of the whole macro, cosimulated sequencer) was run at the four corners on the tree of commit e2c7d7b with the sleep block as committed, 2026-12-25, with ``signoff sim sweeps/crossings.toml wake --corner C --samples 0``, one thread each. The bench then still started the drivers' side of the VRD cut at the read level (section Failures met). Every row was met; the worst of the three VDDP starts is given:

==========  ==========================================================================================
Corner      Wake figures (worst of VDDP starting at 0, 0.35 and 0.7 V)
==========  ==========================================================================================
ss          wake 3.460 ns (at most 4); VDD dip 2.95 mV; lowest WL 5.97 mV and BL 0.45 mV below VDD; DOUT 2.69 mV; 0 errors
ff_low      wake 2.019 ns; VDD dip 6.21 mV; WL 1.62 mV, BL 0.43 mV; DOUT 4.51 mV; 0 errors
ss_cap_min  wake 3.454 ns; VDD dip 2.96 mV; WL 6.00 mV, BL 0.46 mV; DOUT 2.69 mV; 0 errors
ff_cap_max  wake 1.385 ns; VDD dip 11.86 mV; WL 2.13 mV, BL 0.48 mV; DOUT 6.32 mV; 0 errors
==========  ==========================================================================================

Model of the read and retention
-------------------------------

``nelta/model.py`` predicts the bit-line signal, the sense margin, the access time and the hold margin with its retention yield. The command bench ``model`` (``nelta/model_bench.py``) runs short block decks at the corner in hand, evaluates the model from them and, in the same run, reads word 15 of column 15 through the extracted core on transistors. No parameter of the model is taken from that transistor read.

A zero's bit-line is discharged by the cell's read current I(dV), which falls as the bit-line drops because MA's source follows it down. Between two points of the simulated table the current is exponential in the drop, so each step follows dV = s ln(1 + I t / (C s)). The read window is the 4 ns from WLE to SAE less the word-line's settling within 10 mV of VRD, and the zero starts from the charge that its own nodes take when the word-line opens. A one's bit-line loses the word-line's charge through MA (Q_wl / C), the charge it shares with the storage node, C_st (V_BL - V_ST) / (C + C_st) from the read bench's standby start of 0.48 VDD + 120 mV, and the column's leakage over the 6 ns float. The weak cell carries the read current less three sigmas, with sigma^2 the sum of the current's changes when each device's threshold moves by one sigma. The offset sigma is sqrt(2 sum (k_i sigma_i)^2) over the input pair and both latch pairs, where k_i is the offset that the amplifier shows with one device moved by three sigma. The sense margin is half the weak cell's signal less three offset sigmas, since the reference sits between the levels. The access time is the word-line's settling after its edge, the time until the weak cell reaches six offset sigmas, and the SAE to DOUT delay at three sigmas of input, from t = t_10 - tau ln(V / 10 mV).

Mismatch samples cannot be drawn inside one command run, because its header carries the corner's models without mismatch. The sigmas therefore come from the kit's mismatch parameters and the simulated sensitivities. The read current and the sense offset take the threshold coefficients alone (3.9 mV um for the lv NMOS, 2.2 for the lv PMOS, 7.0 for the hv NMOS), while the hold margin takes every term that the kit draws.

============================  ==========================================================  =====================
Parameter                     Block run                                                   Netlist
============================  ==========================================================  =====================
I(dV), its sigma, C_st,       ``model_cell``: zero read with STB held at VDD, charge      schematic cell
Q_wl, zero's charge           drawn from a bit-line held at VDD
C, I_leak, precharge step     ``model_column``: column 15 floating, 4 fC in 2 ns          extracted core
settling and edge             ``model_wordline``: one driver on a row of cells            schematic
offset referrals, delays      ``model_sa``: bisection, one device moved by three sigma    schematic
hold balance                  ``model_hold``: forced-ST sweeps, each kit term +-1 sigma     schematic cell
============================  ==========================================================  =====================

The transistor read and the model agree within 4.6 % (model against extracted transistors, CI run J; the CI run of commit e2c7d7b, with the first cell and VRD = VDD - 0.65 V, gave at most 4.2 %):

======  ============  =================  ======  ===========  ===========  ========
Corner  Model (mV)    Extracted (mV)     Error   Margin (mV)  Access (ns)  CPU (s)
======  ============  =================  ======  ===========  ===========  ========
tt      196.2         200.6              2.2 %   80.2         1.15         88.7
ss      137.7         140.9              2.3 %   52.2         1.76         85.6
ff      267.8         280.7              4.6 %   113.0        0.94         76.9
fs      158.0         160.9              1.8 %   61.8         1.27         89.3
sf      254.6         265.2              4.0 %   109.5        1.43         79.7
======  ============  =================  ======  ===========  ===========  ========

The offset sigma from the model is 5.32, 4.88 and 6.37 mV at tt, ss and ff, against 5.43, 4.89 and 6.54 mV over 50 samples (row sense_offset), in the same run.

The model's one falls 7 to 16 mV further than the extracted one and its zero 4 to 8 mV further, because the schematic cell draws about a quarter more charge when its word-line falls than the extracted cell does. Most of this cancels in the signal. The model's access time is the sense-limited time. The macro fires SAE at a fixed edge, so its access time is set by the sequencer (``read``, 4.12 to 4.22 ns).

The hold bench's samples draw each device's threshold (delvto), mobility factor (factuo), width and length from the kit's mismatch models, and ``model_hold`` moves each of these 16 terms by plus and minus one sigma in turn. The margin's sigma is the root sum of squares of the changes. Cold, the largest term after the thresholds is the width of MN, which is drawn at the minimum of 0.15 um. At fs, 1.08 V, -40 C it gives 4.9 mV of the one's 12.5 mV, against 11.3 mV from the thresholds alone, and factuo adds no more than 1.2 % at any point. The hold bench takes its one and its zero from two cells, so the model bench prints hold_mean_mv and hold_sigma_mv for the lower of two independent margins, and these are the figures to compare with the rows. The retention yield keeps the correlation between one cell's two states.

======  =====  =======  ==========  ==========  =======  ===========  =======
Corner  T (C)  VDD (V)  Model (mV)  50 samples  Error    500 samples  Error
======  =====  =======  ==========  ==========  =======  ===========  =======
fs      -40    1.08     12.51       15.30       -18.2 %  12.93        -3.2 %
fs      125    1.08     14.43       15.29       -5.6 %   14.71        -1.9 %
fs      -40    1.32     12.34       14.92       -17.3 %  12.83        -3.8 %
tt      -40    1.32     13.07       15.88       -17.7 %  13.47        -3.0 %
ss      -40    1.32     11.91       14.34       -16.9 %  12.37        -3.7 %
======  =====  =======  ==========  ==========  =======  ===========  =======

The model column comes from the model (figure hold_sigma_mv of ``signoff sim signoff/sram.toml model --corner fs``, and of the same command with ``--at temp=125``, with ``--at vdd=1.32``, and at tt and ss with ``--at temp=-40 --at vdd=1.32``). The sample columns are schematic cell samples of ``hold`` (figure margin_mv). The 50-sample column comes from ``signoff sim signoff/sram.toml hold --corner fs``, ``--corner tt`` and ``--corner ss`` (rows hold_margin_mismatch and hold_mismatch_high_supply), the 500-sample column from the same command with ``--samples 500``. All were run on the tree of commit 1b46a8c, not in CI.

Cold, the model is 17 to 18 % below the 50-sample rows, against the 10 % we aimed at, and within 4 % of 500 samples, so signoff/pending lists it (``model-hold-sigma``). The rows draw the same 50 seeds at every corner and temperature, and these draws happen to spread a cold one's margin wider than the kit's sigmas do. Of the ten blocks of 50 in the 500-sample run at fs, 1.08 V, -40 C, the rows' block is the widest (15.3 mV, the others 10.6 to 14.6 mV). We put each sample's own draws, printed by copies of the rows' sample decks, into the model's changes. The model then finds each sample's trip point within 0.8 mV rms and its one level within 0.9 mV rms, and its sigma over the rows' 50 samples comes within 3.3 % at every point of the table. A sigma from 50 samples has a standard error of about 10 %, so the rows' mean less three sigma is 6 to 7 mV conservative when cold.

Retention yield is simulated at -40, -30, -20, -10, 0, 15, 27, 50, 85 and 125 C and interpolated (PCHIP) on a 5 C grid in between. The yield table is in the datasheet.

The model counts no read current before the word-line settles, so it is pessimistic for a slow word-line. With the planted fault (``tests/faults/wordline_gate_narrow.patch``, at ss) the model's margin is -1.7 mV in CI run J, and model_margin fails (it gave -42 mV against the transistors' 75 mV with VRD at VDD - 0.65 V).

Sequencer bench
---------------

``seq`` runs the sequencer in Icarus against a behavioural model of the macro (``tb/sram_macro_model.sv``). The model writes DIN into the addressed word while WLE and WRE are high with precharge off. It drives DOUT with the read word only from the fall of SAE until SAE next rises, and gives unknowns for a word written with precharge on, or for a read whose word-line has pulled the bit-lines for less than two periods when SAE rises. The bench issues 600 accesses from a fixed seed. The first 16 write every word back to back, and the rest are random reads and writes, most of them back to back. While the sequencer is busy, REQ is held high, dropped or toggled, and the other inputs change every cycle. Sixteen accesses are cut by a reset, one after each edge of a read and of a write.

A reference of the access sequence gives the level of PCH_B, WLE, RDE, WRE, SAE and READY after every edge. Every change of these controls must fall on the edge and in the direction that the reference gives, and their levels are compared a quarter period after each edge and just after reset. A and DIN may move only at edge 0 or in reset. The orderings of the access sequence are checked again from the controls' own edge times. DOUT is compared with a reference copy of the memory at every falling clock edge from edge 5 of a read to edge 4 of the next, and the model's words are compared with the copy at the end. A word whose write was cut by reset while its word-line was open is left out until it is written again.

The model has the sleep mode too. Its words survive a sleep only if SLP rises while ISO is already high, with PCH_B low and WLE, RDE, WRE and SAE low, and ISO stays high until two periods after SLP falls. SLP rising at any other time, or ISO falling early, makes every word unknown. While ISO is high the model holds precharge on and every word-line at VDD, and drives DOUT low. The sense latch sits on the switched rail, so DOUT is unknown after ISO falls until the next read.

The bench raises SLEEP at each of the eight edges of a read and of a write, and holds it long enough to reach SLP. Random sleep requests of 1 to 16 cycles start in about one cycle in 50, and they land inside accesses, at idle edges, together with a request and during wakes. Twelve more accesses raise SLEEP at edge 3 and are reset after edge 7, during entry, after the first and fourth edge asleep, or during the wake. The reference gives SLP and ISO after every edge with the other controls, and the bench checks again from the controls' own edges that SLP rises exactly one period after ISO with precharge on and every enable and READY low, that SLP falls at the first edge that sees SLEEP low, that ISO falls with READY exactly two periods after the wake began, and that READY is low whenever ISO or SLP is high. DOUT must be low while ISO is high, and the model's words are compared with the reference copy after every wake and at the end. If SLEEP falls again before SLP has risen, SLP never rises and ISO is released WAKE_CYCLES edges later, as after a wake.

The reset test keeps RST_N high for two cycles, so that all 28 output bits start unknown, and then resets for three cycles. It counts the output bits that are still unknown just after release and after each of the next four edges, with REQ low and the data inputs unknown. After every reset READY stays low for two edges, while ISO is held.

The clean run makes 66720 checks with no failure and leaves no unknown output (``sh tb/seq_bench.sh``). With SAE raised at edge 3 (``tests/faults/seq_sae_early.patch``) the bench counts 4339 failures, and with sleep entry tested ahead of the access sequence, so that SLP rises while an access is under way (``tests/faults/seq_sleep_during_access.patch``), 8527. Removing the reset of the edge counter alone is not seen, because READY is reset and the next request reloads the counter.

A reset in the middle of a write drops WLE, WRE and PCH_B and sets A to 0 at once. In the analog macro this can overlap precharge with a word-line that has not yet returned to VDD, and the word being written is lost. The model sees all controls of one edge together and does not show this race, so the bench treats the interrupted word as unknown.

Sequencer layout
----------------

The sequencer goes through the kit's stock OpenROAD flow with sg13g2_stdcell (``sh flow/run.sh``, or ``make flow``). The die is 140 by 140 um with a core of 100 by 100 um and a placement density of 0.60. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with 50 ps of setup and hold margin, on a 2.0 ns clock with a 5 % derate, early and late, on cell and net delays. Port delays count from the mean clock arrival at the registers, because the processor shares the balanced clock tree, so timing is repaired again once the tree is built. Both sides drive the interface from registers. Inputs are valid within 0.8 ns of the edge, and every control reaches the macro within 0.8 ns, which keeps the access events in order. Clock-tree leaves are clustered by eight to respect the Liberty fanout limit, and only fill cells are placed, because the decap cells break M1.b. The kit's extraction rules have one RC model, so both corners are timed on the same parasitics, with the net derate on top.

With inputs allowed up to half the period, the decode of REQ into the enables of the 20 address and data registers missed setup by 107 ps at the slow corner, and the flow's repair could not recover it. That is why the interface is registered on both sides.

With the sleep ports the idle branch of the sequencer is tested before the sleep branch, because READY and ISO are never high together, and otherwise ISO joined the decode of REQ and left only 0.057 ns of setup slack.

The routed layout is timed in OpenSTA once with each Liberty file, on the flow's extracted parasitics (``flow`` in the CI run of commit e2c7d7b):

=====================================================  ==============  ======
Figure                                                 Value           Corner
=====================================================  ==============  ======
Worst setup slack (REQ to the DIN[6] register)         0.137 ns        slow
Worst hold slack (SAE register to its port)            0.165 ns        fast
Router DRC, antenna, slew, capacitance, fanout         0               both
Standard cells, fill aside                             196, 3358 um2
=====================================================  ==============  ======

Simulation time
---------------

``func`` took 1650 to 2300 s of one thread per corner in the first cut. Almost all of it is device evaluation (764 of 875 s in one run), so the number of Newton iterations sets the time. Four changes brought it under the 15 minutes of the plan:

* ``.option klu``, and a 100 ps print step, which is also the largest step.
* ``set xtrtol=7``. With any XSPICE device in the circuit ngspice cuts the truncation tolerance from 7 to 1, which roughly doubled the time points.
* Eight accesses in ``func``: the checkerboard and its inverse written to words 0 and 15 and read back, word 0 read after word 15 is written. ``read`` covers the read right after a write.
* The step alone did not help: 200 ps gave 9443 accepted points against 9931 at 100 ps, because the edges set the step.

=====================================================  =========  =================================================
Run (one thread)                                       CPU (s)    Figures
=====================================================  =========  =================================================
``func`` tt, first cut, 10 ps, 12 accesses, schematic  2551       0 errors
``func`` tt, KLU, 100 ps, 8 accesses, extraction       1008       0 errors
the same with ``xtrtol=7``                             658        0 errors
``read`` tt, 10 ps, schematic with wire estimates      1867       183.74 mV, 60.45 / 91.03 mV, 4.0895 ns, 2.4175 pJ
the same with KLU and 100 ps                           833        183.91 mV, 60.46 / 91.06 mV, 4.0825 ns, 2.4149 pJ
``read`` ss, KLU, 100 ps, extraction                   1068       89.43 mV, 10.91 / 55.14 mV, 4.1378 ns, 2.3658 pJ
the same with ``xtrtol=7``                             687        89.53 mV, 10.90 / 55.20 mV, 4.1422 ns, 2.3696 pJ
=====================================================  =========  =================================================

The figures are the bit-line signal, the one and zero margins, the access time and the read energy. The ss pair ran before the bit-line shield and the new word-line driver. No figure moved by more than 0.2 mV, 7 ps or 0.004 pJ, under a tenth of its margin. The CPU times were taken with other runs on the machine and vary by about a third with its load. On the final design ``func`` took 701 s at tt and 685 s at ss, and ``read`` 686 to 699 s.

The sleep mode added three benches on the whole macro. In the CI run of commit e2c7d7b, with eight runs at a time on eight cores, each corner's ``sleep`` took 356 to 389 s of wall time, each ``wake`` run 73 to 101 s, and each ``standby`` run 289 to 344 s, against 452 to 489 s for ``func``. ``sleep`` stops its clock for 5 us of the sleep and lets the step grow to 10 ns there, and ``standby`` spends most of its time on the operating points that start its two runs.

With the windows of VRD and VREF and the offset at five corners, CI run M took 2673 s of wall time and 18666 s of CPU, over the 40 minutes we aim at, against 2233 s and 15644 s in the CI run of commit dd1db76. Each ``func`` and ``read`` run took 488 to 537 s of wall time there, with eight at a time on eight cores, and each uses nearly two cores, since the cosimulated sequencer's Icarus process runs beside ngspice (a ``read`` alone at tt took 364 s of wall time and 656 s of CPU). The edge of VREF's window at ff added one run of each. A print step of 200 ps saved 3 % on ``read`` and 5 % on ``func`` and was not taken, and a sleep of 200 us in ``standby`` in place of 400 us saved 6 %, since the two operating points take most of that bench. Two runs were the same twice over: ``standby`` at ff and sf ran once for the lone-core row and again for the rows held at 125 C, which are those corners' own temperature. Those rows are now split, so that ff and sf run once, and the write-zero rows no longer write out the temperature and supply that fs and ss already have, which shares 50 cell samples at ss with the read-current row.

A deck of a ``signoff sim`` run can be rerun alone in a copy of its run folder (``run.sp`` and ``cells.spice``), with the kit's ``.spiceinit`` beside it and ``PDK=ihp-sg13g2`` in the environment. The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``, so a shell whose ``PDK`` names another kit runs the deck without them and ngspice stops on the first MOS model.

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
    Cause: with ``reltol=1e-4``, which the kit's models need against "timestep too small", ``func`` took 1580 to 1804 s of one thread per corner and ``read`` about 600 s, against the plan's 15 minutes. ngspice also cut the truncation tolerance to a seventh for the XSPICE devices. Fix: KLU, ``xtrtol=7`` and a shorter access list (section Simulation time).

Sense amplifier read a 37 mV input wrong
    Cause: in the first version the NAND output latch hung straight off the StrongARM's two nodes, and its input load depended on the stored bit, which favoured the last decision. Fix: two equal inverters between the StrongARM and a NOR latch, so both nodes see the same load whatever is stored.

Word-line settling to the read level is slower than its target
    Cause: the driver's interlock cost four gate stages before the transmission gate opened, and at the read level both devices of the gate sat near threshold, so the far end took 2.5 ns at ss, -40 C. Fix: RP one stage after PUG, a 12 um NMOS and a MIM on VRD (section Word-line driver), 0.90 ns at ss.

Wide transmission gate flipped a zero at sf, 125 C
    Cause: the 12 um NMOS dropped 81 mV of charge onto the floating word-line when RN fell, and the undershoot below VRD strengthened every access device of the row. Fix: a dummy NMOS on SELB returns the charge. The row wordline_read_disturb holds 100 mV of margin.

Reference capacitance did not follow the column
    Cause: the reference was a MIM alone, sized to an estimate of the column, and only the MIM followed the cap corner. Fix: the column's own devices on REF and a MIM for the wire alone, sized from the extraction (section Sense amplifier).

Sense offset over its budget at ff
    Cause: at ff the latch NMOS's mismatch reached the input undivided, and the sigma was 8.63 mV. Fix: a wider latch NMOS and a longer tail (section Sense amplifier), 7.20 mV.

Bit-line signal under 100 mV on the extraction
    Cause: once the standby one and the checkerboard were read, the extracted core gave 89 mV at ss, with 10.9 mV of one margin, from the neighbours' coupling and the slow word-line. Fix: the VSS shield between mirrored bit-lines and the faster word-line driver, which gave 102.4 mV at ss. The margin is small, and the lever that is left is a stronger MD with a lower read level (section Read path on the extraction).

Cosimulated sequencer stopped after a second analysis
    Cause: a trip-point sweep before the transient, meant to set each corner's standby level, left d_cosim's Icarus run finished, and the transient that followed had a sequencer that never moved. Fix: the standby level is one law in VDD below V_M + 120 mV at every corner, and the trip point is measured on a lone cell inside the transient, with the gap printed as a row.

Offset search stopped on a balanced latch
    Cause: in the first CI run of ``sa_offset``, one of 150 samples (ss, sample 41) brought the input to within 1 mV of the offset at the sixth step, and the latch stayed balanced until SAE fell, since a transient has no noise to tip it. The search counted that as a failed run. Fix: once the window is down to 10 mV, an input that leaves the latch balanced is taken as the offset, with the remaining window as its resolution. The rerun at ss (``signoff sim signoff/sram.toml sa_offset --corner ss --samples 50``) gave a value in every sample and a sigma of 4.74 mV.

Sequencer missed setup at the slow corner
    Cause: with the processor's inputs allowed up to half the period after the clock edge, the decode of REQ into the enables of the 20 address and data registers missed setup by 107 ps at 1.08 V, 125 C, and the flow's repair could not recover it. Fix: the interface is registered on both sides, with inputs valid within 0.8 ns of the edge (section Sequencer layout), which gives 0.108 ns of slack.

A one lost under mismatch at tt, 1.32 V, -40 C
    Cause: the hold bench's transient started under ``uic``, so the supply and the parked word-line and bit-line stepped from 0 V in the first time step, and the solver settled each latch wherever its Newton iteration landed. Three of 50 samples (9, 28 and 32) ended the 50 ms transient with the one at VSS (margin -1871 mV, row figure -1388.9 mV), while the DC current balance kept each of them at about 950 mV. A copy of sample 9's deck, run outside signoff with the kit's model set-up, showed ST at 0.2 mV at the first time point (100 ns) and nothing after. Fix: the transient starts from an operating point with the written levels held by ``.ic``, and the supply is up from the start. Sample 9 then settles at 952 mV, and at tt every sample's transient level is within 0.3 mV of its DC level; the row gives 205.7 mV at tt (``signoff sim signoff/sram.toml hold --corner tt``). The cell and leakage benches started the same way and now start the same way as the hold bench; at tt their figures moved by at most 0.22 mV, and the leakage ratio not at all. The row keeps tt. In the CI run of commit 5d9bc2a every hold run's transient level is within 2.1 mV of its DC level. The crossings above were made with the old start and have not been run again.

Read gates lifted the VRD line in sleep
    Cause: in the first cut of the sleep mode every read gate's PMOS reached VRD through the single cut device. RP falls with VDDP, so in sleep all sixteen PMOS were on and lifted the drivers' side of the cut to VDD, and at the wake that line's charge landed on the VRD pin: 41 mV at ff, 1.32 V, 125 C (``wake``). Fix: each driver cuts its PMOS half with an 8 um device on ISO_B, so the shared line stays near VRD through a sleep.

Cut devices' gate charge stepped VRD at every wake
    Cause: with the line held, the cut devices' overlap and channel charge still landed on the VRD line as ISO_B rose, 33 mV at ss and 44 mV at ff, and the 1.5 kOhm source returns it only over some 12 ns. A first read after a wake at ss then saw VRD 10 mV high at SAE. Fix: a shorted 440 um device whose gate falls as ISO_B rises takes back that charge; 320 um left 12 mV.

VRD dummy held the clamps on into the first read
    Cause: the dummy's 440 um of gate first hung on ISO_INT, and ISO_B was pulled up by a 6 um thin PMOS of 1.0 um length against about 0.6 pF of cut and off-device gates. At ss, -40 C ISO_INT then fell some 5 ns after ISO, and the clamp on the word-line pull-up's gate held the pull-up partly on while the first read's word-line fell. In the CI run of commit 31cdad3 ``read`` gave 95.5 mV of bit-line signal at ss against the specification's 100 mV; without the dummy the same deck gave 100.4 mV. Fix: the dummy sits on the pin side with a driver of its own, and ISO_B and SLP_B are pulled up by thick PMOS of 60 and 30 um, which leak less at ss, 1.08 V, 125 C than the thin ones did. ``read`` gives 102.6 mV at ss.

Wake too slow at ss, -40 C
    Cause: the first sleep block drove the switch through thick-oxide inverters of a few um, whose PMOS gives about 5 uA/um at ss, 1.08 V, -40 C, and opened its second section through a slow NAND. SLP_B took 1.3 ns to rise, the first section's gate about 1 ns to fall, and VDDP stalled near 0.75 V while the switched logic's nodes charged, so VDDP came within 30 mV of VDD 7.2 ns after SLP fell. Fix: wider pull-ups on SLP_B, a 24 um thick NMOS on each section's gate, and a thin NMOS on VDDP in the second section's NAND so that it opens at a lower VDDP when cold. The StrongARM's move to VDD took its nodes off the rail as well. The wake is 3.46 ns.

Sense amplifier's input pair tunnelled in sleep and kicked VREF at the wake
    Cause: with the StrongARM on VDDP its nodes fell to ground in sleep under input gates held at VDD and VREF. The pairs tunnelled 146 nA at ff, 1.32 V, 125 C, more than half the periphery's sleep current, and at the wake their nodes rose under the gates and kicked the VREF line by 257 mV. At ff a first read after a wake from VDDP at ground then read eight ones as zeros, their reference sampled 59 mV above VREF. Fix: the StrongARM latch and its reset on VDD, which hold every node at VDD in sleep, with the tail cut by ISO_B, since it then held VDD off alone and leaked 15 nA per amplifier.

Thin pull-down cuts leaked in sleep
    Cause: a word-line's write pull-down behind a thin 3 um cut still leaked 6 nA at ff, 1.32 V, 125 C, 93 nA over the rows. Fix: thick-oxide cuts in the word-line and bit-line pull-down stacks, 9 nA over all 32 stacks.

Sleep-current bench started the rail at VDD
    Cause: the bench's start state held the sense amplifiers' output latches with ``.ic`` at their levels on VDD, which lifted VDDP through their wells at the operating point. At ss, 1.08 V, 125 C the rail then fell only to 0.64 V in 10 us, and the share of the periphery read 35 % instead of 25. Fix: the output latches are left to the operating point.

Sleep-current bench hung on a cold operating point
    Cause: at ss, -40 C the operating point of the sleeping macro, whose VDDP nodes are held by femtoamperes, failed gmin stepping and ran source stepping for more than 15 minutes in the CI run of commit 31cdad3. Fix: each run starts from the idle macro's operating point and enters sleep at 10 us.

Model's offset search stopped on a balanced latch
    Cause: in the CI run of commit 31cdad3 the model's sense bench at ss brought the input within a fraction of a millivolt of the offset with one latch device moved, and the latch stayed balanced until SAE fell, which the search counted as a failure, as ``sa_offset`` once did. Fix: once the window is down to 10 mV, a balanced latch is taken as the offset, as in ``sa_offset``.

Wake bench's operating point failed cold
    Cause: with VDDP held at ground at ss, -40 C, the nodes of the switched logic are tied by nothing but femtoampere leakage, and ngspice's operating point ran into a singular matrix. Fix: 1 TOhm from every node to ground in that bench (``rshunt``), which moves no node by more than a microvolt over its 22 ns.

Wake bench started the VRD line at the read level
    Cause: ``wake`` started the drivers' side of the VRD cut at the read level, where an awake macro holds it, but the cut devices' gate charge drops that line to about 80 mV as ISO rises, and a sleep leaves it between 75 and 400 mV (``sleep`` and ``standby`` in the CI run of commit 1ce88d4). The bench then showed VRD within 1.7 mV of its level at the first read's SAE, which no real wake gives. Fix: the bench starts that line at ground, the far end of where a sleep leaves it. VRD is then 8.2 to 13.0 mV low at the first read's SAE over the five corners, with 0 errors and no cell lost at any (CI run of commit 65eb752).

Read disturb blamed on the word-line driver
    Cause: with VRD 30 mV under VDD - 0.65 V, ``wordline`` flipped a zero being read at sf, 1.08 V, 125 C, while ``cell`` kept 238 mV of margin over 50 samples, and the difference was put down to the driver's undershoot and release. The two benches hold the bit-line differently: ``cell`` through 2 kOhm, which the read current pulls some 40 mV down, and ``wordline`` with an ideal source. A lone cell with an ideal bit-line flipped 20 mV under the law as well. Fix: the cell was resized against the harder bench, and VRD's window is run on both (section Read level and its window).

A wider MD could not write a one
    Cause: the notes had proposed MD at 1.6 um for the read disturb. A one written at fs, 1.32 V, -40 C failed in 15 of 50 samples with MA 1.2/0.25 um and MD 1.6 um, and with MD at 2.0 um it failed without mismatch, because the write and the read disturb are one contest of MA against MD. Fix: MA 0.28 um long with MD 1.3 um, and the write's room held by row write_one_mismatch.

Written ones lost in the macro at fs and at ss, 1.32 V
    Cause: with the new cell, ``write`` wrote no one at fs (both supplies) or at ss, 1.32 V, because the write driver's two 2 um pull-ups in series let the bit-line sag 130 mV, and the row written_one_peak passed it, since a one that was never written has a low peak. Fix: one 6 um pull-up on a NAND of DIN and WRE (section Write driver), and the row written_one_level, which holds the written level itself at every corner and both supplies.

Periphery's sleep share over 25 % at ss, 125 C
    Cause: the longer MA lowered the array's own current at ss, 1.08 V, 125 C (83.8 to 77.6 nA, the mean over both backgrounds), while a 6 um copy of the new pull-up on each reference node leaked into the VREF pin in sleep. The share read 27.6 %. Fix: a MIM of 3.15 x 3.15 um in place of that copy, and a thick 4 um cut in the StrongARM's tail in place of the thin 2 um one, which together took the periphery from 21.4 to 18.0 nA there (``standby`` on scratch copies). VREF at VDD - 0.12 V then put about 0.9 nA back through the reference nodes' junctions, and CI run J gives 18.9 nA, 24.4 %. The thick cut costs about 0.13 ns of SAE to DOUT at ss.

DOUT still high one period after ISO rose at ss, -40 C
    Cause: ISO_B is pulled down by a 2 um NMOS against some 0.6 pF, and the DOUT clamps follow ISO_B through ISO_INT, so DOUT fell through 300 mV just as SLP rose. The row sleep_output read 28.0 mV in CI run H, and 126.4 mV once the changes for the read level had moved the edges by some 10 ps. Fix: a 6 um NMOS on ISO_B, which gives 0.15 mV there (``sleep`` at ss on a scratch copy).

First read after a wake at ff read six ones as zeros
    Cause: with VRD at VDD - 0.70 V and VREF at VDD - 0.1 V, the one's margin at ff fell to 22.9 mV in ``read``, and after a wake, whose reference is sampled while the VREF line recovers, ``wake`` read six ones of word 14 as zeros at every start level. No row held that bench's errors. Fix: VREF at VDD - 0.12 V, midway between the levels again (section Read level and its window), and the row wake_errors at every corner and start level.

Reference sampled on a kicked VREF line
    Cause: the 16 reference switches released their charge on the VREF line, which has only the pin's 2 kOhm behind it. The line jumped 171 mV at ff and 141 mV at ss, REF was sampled 36.7 mV above VREF's law at ff and 20.8 mV at ss, and at ff with VRD at the low edge of its window a one stood only 14.4 mV above REF just before SAE (``read`` on the circuits of commit dd1db76). Fix: a thick cut between each switch and VREF, and the switch halved to 0.5 um, so that REF steps about as far as the bit-line at every corner; VREF's law moved to VDD - 0.11 V (section Reference path).

Reference nodes drew through the VREF pin in sleep
    Cause: REF stayed at VREF in sleep, 110 to 120 mV under the wells of its sixteen dummy access devices, whose junctions returned 7.5 nA through the VREF pin at ss, 1.08 V, 125 C, and the periphery was 30.1 % of a one background's array there. Fix: the same cut opens on SLP, and REF floats up until the junctions stop drawing. The periphery is now 15.1 % there (section Reference path).

A cut on REF's side of the switch took the one's margin
    Cause: a first try put the cut between the switch and REF. Awake the cut is on, and its channel's capacitance joined REF, so REF no longer matched the column and the kickback left the one's margin at the decision at 3.3 mV at ff (first read alone, on a scratch copy). Fix: the cut sits on VREF's side of the switch, where it carries no charge while SAE is high.

Supply switch over its share on a one background
    Cause: once each share was taken against the array on the same background, the 560 um header in two sections leaked 6.5 % of a one background's array at ff, 1.32 V, 125 C. Fix: one section of 360 um, opened at once, 4.2 % (section Switch sizing).

Sleep bench read the first access's drop as a rail still waking
    Cause: the bench looked for VDDP's last entry into the band 30 mV under the pin up to the first access's precharge release. With the 360 um header a cold sleep at ss never takes VDDP out of the band, but the access's own first edge, two nanoseconds before the release, drew VDDP 30.04 mV under the pin at the release, and the bench printed no figures. Fix: the band is tested up to the access's first edge, in ``sleep`` and in ``wake``.

Offset row ran at the typical corner alone
    Cause: when the offset row was widened to all five corners, its list of corners was deleted, and a row with samples and no list runs at the typical corner only, so CI run M took the offset at tt alone. Fix: the row lists all five corners, and CI run N took 50 samples at each (4.79 to 5.69 mV).

Cold standby figures read as settled
    Cause: ``standby`` runs 400 us from cells at their rails, and a one held cold takes about 10 ms to settle to its hold point, where both devices of its cell's inverter conduct. The cold figures on a one background were given as the macro's standing current. Fix: the datasheet and section Sleep current give them as those of the first 400 us after a write.

Leakage claim wider than its row
    Cause: the leakage row holds at ff, 1.32 V, 125 C, and the opening paragraphs claimed less current than a 6T array whenever hot. On typical and slow NMOS when hot the cell leaks more than sram_cell6t. Fix: both paragraphs give the row's corner and say the rest in words.

Disturb rows described with a held bit-line
    Cause: the cell bench's comment said the bit-line was held at VDD while the bench feeds it through 2 kOhm, and the row texts and datasheet repeated it. With a held bit-line, zeros under mismatch are lost at VRD's low edge at sf, 1.08 V, 125 C. Fix: the comment, the rows and the datasheet name the feed and the failing held case.

Hold row's only corner given as its worst
    Cause: the README's results promised each row's worst corner, while the mismatch hold row runs at fs alone and the model puts ss, 1.08 V, -40 C lower. Fix: the tables say where each figure falls, and the model's 116 mV at ss is given beside the row.
