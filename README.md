# nelta-cache

nelta-cache is a 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the L1 data cache of a small embedded processor. It is built around a loadless four-transistor cell that keeps its data by leakage, so its standby current stays below that of a 6T array when hot. The analog macro is hand-written SPICE on the kit's devices, and a SystemVerilog sequencer runs each access in eight cycles of a 500 MHz clock.

```
 CLK REQ WE ADDR[3:0] WDATA[15:0]
        |
  +-----v------+ A[3:0], DIN[15:0], PCH_B, WLE, RDE, WRE, SAE
  | sram_seq   |------------------------------------------+
  | (RTL)      |                                          |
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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 94aa6da with an empty HOME, 2026-12-25, which ended SIGNOFF PASS for both configurations, sram and sram_core. The run of commit 5d9bc2a, whose figures the datasheet gives, and two earlier runs, on commit ac680fb (before the model, the sequencer's bench and the flow were added) and on commit 0e9497d (before the hold, cell and leakage benches started their transients from an operating point), gave the same worst figures for every row that they shared, to the digits printed here. The worst corner of each row is given. "Extracted" means the drawn core from its extraction, with the periphery (decoder, word-line drivers, write drivers, sense amplifiers, buffers) from its schematics, which signoff reports as "on the schematic" because those cells have no layout. The datasheet (`doc/datasheet.rst`) gives every corner.

| Row of the specification | Limit | Figure | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| Checkerboard and inverse, nearest and farthest words, typical | 0 bits | 0 bits | tt | extracted | met |
| The same at every corner | 0 bits | 0 bits | all five corners | extracted | met |
| Read access, word-line edge to valid data | at most 6 ns | 4.22 ns | sf | extracted | met |
| Bit-line signal at sense enable | at least 100 mV | 102.4 mV | ss | extracted | met |
| Hold margin in standby | at least 120 mV | 161.0 mV | ss, -40 C, 1.08 V | schematic | met |
| Hold margin, mean minus three sigma, 50 samples | at least 60 mV | 145.8 mV | fs, -40 C | schematic | met |
| Standby leakage against the 6T cell | at most 75 % | 68.9 % | ff, 1.32 V, 125 C | schematic | met |
| Standby leakage, stretch | at most 55 % | 68.9 % | ff, 1.32 V, 125 C | schematic | missed (stretch, gates nothing) |
| Read energy per 16-bit access | at most 5 pJ | 3.11 pJ | tt | extracted | met |
| Model's bit-line signal against the transistors | at most 15 % | 4.1 % | ff | model against extracted | met |
| Sequencer bench failures | 0 | 0 (40760 checks) | | RTL | met |
| Unknown outputs after reset | 0 | 0 | | RTL | met |
| Setup slack of the routed sequencer, 5 % derate | at least 0 ns | 0.108 ns | slow corner | routed | met |
| Hold slack of the routed sequencer, 5 % derate | at least 0 ns | 0.165 ns | fast corner | routed | met |
| Routing and rule violations of the routed sequencer | 0 | 0 | | routed | met |

Rows of the project's own, from the same run:

| Row | Limit | Figure | Worst at | Netlist |
|---|---|---|---|---|
| Model's sense margin: half a three-sigma weak cell's signal less three offset sigmas | at least 10 mV | 35.2 mV | ss | model |
| Bit-line signal of word 15, column 15, on the core alone (sram_core) | at least 100 mV | 118.9 mV | ss | extracted |
| Wrong DOUT bits over the read bench's six reads | at most 0 | 0 | all five corners | extracted |
| Standby level of the read bench's ones below V_M + 120 mV | at least 0 mV | 15.3 mV | ff | extracted |
| Peak ST of a written one | at most 1.65 V | 1.474 V | fs, 1.32 V | extracted |
| A one under back-to-back zero writes to its column | at least 120 mV | 135.2 mV | ss, -40 C, 1.08 V | schematic |
| Hold margin, mean minus three sigma, 50 samples, 1.32 V, tt, ss and fs | at least 60 mV | 136.1 mV (tt: 205.7 mV) | ss, -40 C | schematic |
| Written zero: V_M less the level MA alone reaches, mean minus three sigma | at least 0 mV | 29.4 mV | fs, -40 C, 1.08 V | schematic |
| Written zero in every one of 50 samples, 13 ns after the pulse | at most 108 mV | 0.00002 mV | fs, -40 C, 1.08 V | schematic |
| Read current, mean minus three sigma, 50 samples | at least 1.7 uA | 7.23 uA | ss, 1.08 V, -40 C | schematic |
| Read disturb in every one of 50 samples | at least 100 mV | 335.8 mV | sf, 1.08 V, 125 C | schematic |
| Sense offset sigma, 50 samples | at most 8 mV | 7.30 mV | ff | schematic |
| Sense decisions 40 to 50 mV either side of the reference | 0 wrong | 0 | all five corners | schematic |
| Word-line at the far end within 10 mV of VRD | at most 1 ns | 0.896 ns | ss | schematic |
| Word-line back at VDD after WLE falls | at most 2 ns | 0.846 ns | ss | schematic |
| Dip of an unselected word-line | at most 50 mV | 3.3 mV | ff | schematic |
| Read disturb through the word-line driver's release | at least 100 mV | 197.2 mV | sf | schematic |
| Bit-line fall of a write | at most 2 ns | 0.376 ns | ss | schematic |
| Leakage of a disabled write driver | at most 100 nA | 7.1 nA | ff | schematic |

The read bench also prints the two sense margins, the distance of each bit-line from its amplifier's sampled reference at the latch decision. In the same run the smallest were 22.9 mV for a one (ff) and 56.0 mV for a zero (ss). The idle macro draws 7159 nA at ff, 1.32 V, 125 C (1831 nA in the array, 5328 nA in the periphery) and 42.0 nA at tt, from `signoff sim signoff/sram.toml standby` at each corner on the extracted core. CI runs no row on that bench, so it is a figure only.

The whole of `.ci/run` took 1984 s of wall time on 8 cores and 12526 s of CPU (207 min 27 s user and 79 s system, summed over every process that it waited for), with no other work on the machine. The planted faults (a thin-oxide cell driver, a narrow word-line gate, an early sense enable and a missing substrate tie) were each caught in that run.

`signoff run --release` ran once on each configuration in the clone of 0e9497d after its CI run, 2026-12-25. sram_core ended SIGNOFF PASS and sram ended SIGNOFF PASS, with the same figures. The stretch row was printed as missed, and stretch rows gate nothing. It has not been run again since; the later commits change the start of three benches' transients and tidy the model's code. In the CI run of 94aa6da `func` took about 650 to 870 s of wall time per corner (from the times at which each corner's deck was written and its log last written), with other runs sharing the eight cores. A lone run on an idle machine took 701 s at tt (design notes, section Simulation time).

## Commands

The whole macro at typical (the checkerboard test on every transistor, with the sequencer cosimulated):

    make cosim layout && signoff sim signoff/sram.toml func --corner tt

The sequencer's bench and reset test in Icarus, and the sequencer through the kit's stock OpenROAD flow:

    make seq
    make flow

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
