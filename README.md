# nelta-cache

nelta-cache is a 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the L1 data cache of a small embedded processor. It is built around a loadless four-transistor cell that keeps its data by leakage, so its standby current stays below that of a 6T array when hot. The analog macro is hand-written SPICE on the kit's devices, and a SystemVerilog sequencer runs each access in eight cycles of a 500 MHz clock. In retention sleep the cells stay on VDD and the rest of the periphery is switched off by a thick-oxide header.

```
 CLK REQ WE ADDR[3:0] WDATA[15:0] SLEEP
        |
  +-----v------+ A[3:0], DIN[15:0], PCH_B, WLE, RDE, WRE, SAE, SLP, ISO
  | sram_seq   |------------------------------------------+
  | (RTL)      |         SLP, ISO -> sram_sleep -> VDDP   |
  +------------+        sram_macro                        v
        +-------------+  +------------------------------------------+
 A[3:0]>| sram_decoder|->| 16 x sram_wldrv -> WL[15:0]              |
        +-------------+  |         +---------------------------+    |
           VRD ---------->|         | sram_core                 |    |
                          |         |  16 x 16 sram_cell4t      |    |
                          |         |  row of sram_precharge    |    |
                          |         +------------+--------------+    |
                          |                 BL[15:0]                 |
                          |   16 x sram_wdrv (DIN)  16 x sram_sa     |
           VREF --------->|                         (StrongARM)----->|-> DOUT[15:0]
                          +------------------------------------------+
```

## Results

Every figure below comes from CI run H: `.ci/run` on a fresh clone of commit 65eb752 with an empty HOME, beside the working tree, 2026-12-26, in which both configurations ended SIGNOFF PASS (the Run column names it; the datasheet lists every run). The CI runs of e2c7d7b, 43712c8 and 1ce88d4, on the same circuits, gave the same figure in every row but those of the `wake` bench, whose start changed after them. The worst corner of each row is given. "Extracted" means the drawn core from its extraction, with the periphery (decoder, word-line drivers, write drivers, sense amplifiers, buffers, sleep block) from its schematics, which signoff reports as "on the schematic" because those cells have no layout. The datasheet (`doc/datasheet.rst`) gives every corner.

| Row of the specification | Limit | Figure | Worst at | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Checkerboard and inverse, nearest and farthest words, typical | 0 bits | 0 bits | tt | extracted | met | H |
| The same at every corner | 0 bits | 0 bits | all five corners | extracted | met | H |
| Read access, word-line edge to valid data | at most 6 ns | 4.34 ns | ss | extracted | met | H |
| Bit-line signal at sense enable | at least 100 mV | 102.6 mV | ss | extracted | met | H |
| Hold margin in standby | at least 120 mV | 161.0 mV | ss, -40 C, 1.08 V | schematic | met | H |
| Hold margin, mean minus three sigma, 50 samples | at least 60 mV | 145.8 mV | fs, -40 C | schematic | met | H |
| Standby leakage against the 6T cell | at most 75 % | 68.9 % | ff, 1.32 V, 125 C | schematic | met | H |
| Standby leakage, stretch | at most 55 % | 68.9 % | ff, 1.32 V, 125 C | schematic | missed (stretch, gates nothing) | H |
| Read energy per 16-bit access, supply switch included | at most 5 pJ | 3.15 pJ | tt | extracted | met | H |
| Model's bit-line signal against the transistors | at most 15 % | 4.2 % | ff | model against extracted | met | H |
| Sequencer bench failures | 0 | 0 (66720 checks) | | RTL | met | H |
| Unknown outputs after reset | 0 | 0 | | RTL | met | H |
| Setup slack of the routed sequencer, 5 % derate | at least 0 ns | 0.137 ns | slow corner | routed | met | H |
| Hold slack of the routed sequencer, 5 % derate | at least 0 ns | 0.165 ns | fast corner | routed | met | H |
| Routing and rule violations of the routed sequencer | 0 | 0 | | routed | met | H |

Rows of the project's own, from the same run:

| Row | Limit | Figure | Worst at | Netlist | Run |
|---|---|---|---|---|---|
| Model's sense margin: half a three-sigma weak cell's signal less three offset sigmas | at least 10 mV | 35.0 mV | ss | model | H |
| Bit-line signal of word 15, column 15, on the core alone (sram_core) | at least 100 mV | 118.9 mV | ss | extracted | H |
| Wrong DOUT bits over the read bench's six reads | at most 0 | 0 | all five corners | extracted | H |
| Standby level of the read bench's ones below V_M + 120 mV | at least 0 mV | 15.3 mV | ff | extracted | H |
| Peak ST of a written one | at most 1.65 V | 1.474 V | fs, 1.32 V | extracted | H |
| A one under back-to-back zero writes to its column | at least 120 mV | 135.2 mV | ss, -40 C, 1.08 V | schematic | H |
| Hold margin, mean minus three sigma, 50 samples, 1.32 V, tt, ss and fs | at least 60 mV | 136.1 mV (tt: 205.7 mV) | ss, -40 C | schematic | H |
| Written zero: V_M less the level MA alone reaches, mean minus three sigma | at least 0 mV | 29.4 mV | fs, -40 C, 1.08 V | schematic | H |
| Written zero in every one of 50 samples, 13 ns after the pulse | at most 108 mV | 0.00002 mV | fs, -40 C, 1.08 V | schematic | H |
| Read current, mean minus three sigma, 50 samples | at least 1.7 uA | 7.23 uA | ss, 1.08 V, -40 C | schematic | H |
| Read disturb in every one of 50 samples | at least 100 mV | 335.8 mV | sf, 1.08 V, 125 C | schematic | H |
| Sense offset sigma, 50 samples | at most 8 mV | 7.29 mV | ff | schematic | H |
| Sense decisions 40 to 50 mV either side of the reference | 0 wrong | 0 | all five corners | schematic | H |
| Word-line at the far end within 10 mV of VRD | at most 1 ns | 0.952 ns | ss | schematic | H |
| Word-line back at VDD after WLE falls | at most 2 ns | 0.884 ns | ss | schematic | H |
| Dip of an unselected word-line | at most 50 mV | 4.1 mV | ff | schematic | H |
| Read disturb through the word-line driver's release | at least 100 mV | 201.6 mV | sf | schematic | H |
| Bit-line fall of a write | at most 2 ns | 0.599 ns | sf | schematic | H |
| Leakage of a disabled write driver | at most 100 nA | 7.1 nA | ff | schematic | H |
| Sleep: wrong DOUT bits over the reads before and after a sleep | at most 0 | 0 | all five corners | extracted | H |
| Sleep: cells of the checkerboard lost | at most 0 | 0 | all five corners | extracted | H |
| Sleep: word-line under VDD, from ISO's rise to the first access after the wake | at most 50 mV | 2.1 mV | ff | extracted | H |
| Sleep: bit-line under VDD, the same window | at most 50 mV | 0.73 mV | ff | extracted | H |
| Sleep: DOUT while ISO is high | at most 100 mV | 28.0 mV | ss | extracted | H |
| Sleep: dip at the VDD pin, fed through 2 Ohm with 10 pF | at most 50 mV | 9.5 mV | ff | extracted | H |
| Sleep: VDDP at the end of the sleep | at most 100 mV | 1.8 mV | ff | extracted | H |
| Wake from VDDP at 0, 35 and 70 % of VDD: cells lost | at most 0 | 0 | all five corners | extracted | H |
| Wake: word-line under VDD | at most 50 mV | 5.9 mV | ss, from 0 V | extracted | H |
| Wake: bit-line under VDD | at most 50 mV | 0.56 mV | ff, from 70 % | extracted | H |
| Wake: DOUT while ISO is high | at most 100 mV | 6.3 mV | ff, from 0 V | extracted | H |
| Wake: dip at the VDD pin | at most 50 mV | 11.9 mV | ff, from 0 V | extracted | H |
| Wake: SLP's fall to VDDP within 30 mV of VDD | at most 4 ns | 3.46 ns | ss, from 0 V | extracted | H |
| Standby bench's lone core on the macro's background | at most 0 cells | 0 | all five corners | extracted | H |
| Standby and sleep currents settled | at most 1 % | 0.009 % | ss, 1.08 V, 125 C | extracted | H |
| Periphery's sleep current against the array's mean over a zero and a one background | at most 25 % | 23.9 % (ff: 14.0 %) | ss, 1.08 V, 125 C | extracted | H |
| Supply switch's off-state current against the same | at most 5 % | 3.6 % | ff, 1.32 V, 125 C | extracted | H |
| Mean drop across the supply switch over a read and over a write | at most 30 mV | 3.3 mV | ss | extracted | H |

The read bench also prints the two sense margins, the distance of each bit-line from its amplifier's sampled reference at the latch decision. In the same run the smallest were 24.8 mV for a one (ff) and 56.1 mV for a zero (ss), and the peak drop across the supply switch was 47.4 mV (ff). The idle macro draws 7751 nA at ff, 1.32 V, 125 C on a zero background (1831 nA in the array) and 45.9 nA at tt. Asleep it draws 2009 nA at ff (870 nA on a one background) and 15.4 nA at tt (`standby`, now run by CI at every corner). The periphery's sleep share is taken against the array's mean over the two backgrounds, as the specification averages the cell's leakage over stored zero and one; against a one background alone it is 25.3 % at ff and 32.0 % at ss, 1.08 V, 125 C, and the switch's share 6.6 % at ff. That reading is listed in `signoff/pending` until the plan's meaning is settled (design notes, section Retention sleep).

The whole of `.ci/run` in run H took 1922 s of wall time on 8 cores and 13217 s of CPU (218 min 49 s user and 88 s system, summed over every process that it waited for), with no other work on the machine. The planted faults (a thin-oxide cell driver, a narrow word-line gate, an early sense enable, a sleep entered while an access is under way, and a missing substrate tie) were each caught in that run.

`signoff run --release` last ran on commit 0e9497d, before the sleep mode, and has not been run since. In the CI run of e2c7d7b `func` and `read` took 452 to 489 s of wall time per corner, `sleep` 356 to 389 s, each `wake` run 73 to 101 s and each `standby` run 289 to 344 s, with eight runs sharing the eight cores.

## Commands

The whole macro at typical (the checkerboard test on every transistor, with the sequencer cosimulated):

    make cosim layout && signoff sim signoff/sram.toml func --corner tt

The sequencer's bench and reset test in Icarus, and the sequencer through the kit's stock OpenROAD flow:

    make seq
    make flow

The retention sleep through the cosimulated sequencer, the wakes from set levels of VDDP, and the idle and sleep current share by share, at one corner:

    make cosim layout && signoff sim signoff/sram.toml sleep --corner ff
    signoff sim signoff/sram.toml wake --corner ss
    signoff sim signoff/sram.toml standby --corner ff

The per-um figures of the switch's candidate devices, and the switch's area from the kit's device cells:

    signoff sim signoff/sram.toml switch_devices --corner ss
    make switch-area

The model against a transistor read of the extracted core, at one corner:

    signoff sim signoff/sram.toml model --corner ss

The datasheet's plots (the column at ss and the model at ss and fs, each from its own run):

    make plots

The crossings beyond the specification's corners, outside CI (results in the design notes):

    make crossings

The tests, as CI runs them (installs packages, builds, runs pytest, then `signoff run` on every configuration and prints the pending list):

    bash .ci/run

## Tools

The project needs the `signoff` command, which judges every figure against the locked limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. It also needs ngspice 45 with XSPICE and the Icarus shim for d_cosim, Icarus Verilog, KLayout with its Python module (the core's layout and its rule measurements), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (the sequencer's flow), Python 3 with numpy, scipy, matplotlib (plots only) and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one block a file, with `generate.py` for the regular levels (row, array, core, macro) |
| layout/ | the core's KLayout script, its rule measurements and the script of `doc/layout.png` |
| benches/ | ngspice decks, one per bench of the sign-off configuration |
| rtl/, tb/ | the sequencer, the host that the benches cosimulate with it, and the sequencer's Icarus bench and reset test |
| flow/ | the sequencer's stock-flow script, configuration and constraints |
| nelta/ | Python measurement code and the model, tested in tests/ |
| signoff/ | the two configurations (macro and core), the copies of the locked limits, and the pending list |
| sweeps/ | corners beyond the specification's, for `make crossings` (outside CI) |
| tests/ | tests of the measurement and layout code, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table and design notes, with the plots and their scripts in doc/plots/ |
