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

Every figure below comes from CI run J: `.ci/run` on a fresh clone of commit c43ed0b with an empty HOME, beside the working tree, 2026-12-26, in which both configurations ended SIGNOFF PASS (the Run column names it; the datasheet lists every run). The worst corner of each row is given. "Extracted" means the drawn core from its extraction, with the periphery (decoder, word-line drivers, write drivers, sense amplifiers, buffers, sleep block) from its schematics, which signoff reports as "on the schematic" because those cells have no layout. The datasheet (`doc/datasheet.rst`) gives every corner.

| Row of the specification | Limit | Figure | Worst at | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Checkerboard and inverse, nearest and farthest words, typical | 0 bits | 0 bits | tt | extracted | met | J |
| The same at every corner | 0 bits | 0 bits | all five corners | extracted | met | J |
| Read access, word-line edge to valid data | at most 6 ns | 4.50 ns | ss | extracted | met | J |
| Bit-line signal at sense enable | at least 100 mV | 135.6 mV | ss | extracted | met | J |
| Hold margin in standby | at least 120 mV | 154.5 mV | ss, -40 C, 1.08 V | schematic | met | J |
| Hold margin, mean minus three sigma, 50 samples | at least 60 mV | 133.6 mV | fs, -40 C | schematic | met | J |
| Standby leakage against the 6T cell | at most 75 % | 56.6 % | ff, 1.32 V, 125 C | schematic | met | J |
| Standby leakage, stretch | at most 55 % | 56.6 % | ff, 1.32 V, 125 C | schematic | missed (stretch, gates nothing) | J |
| Read energy per 16-bit access, supply switch included | at most 5 pJ | 3.19 pJ | tt | extracted | met | J |
| Model's bit-line signal against the transistors | at most 15 % | 4.6 % | ff | model against extracted | met | J |
| Sequencer bench failures | 0 | 0 (66720 checks) | | RTL | met | J |
| Unknown outputs after reset | 0 | 0 | | RTL | met | J |
| Setup slack of the routed sequencer, 5 % derate | at least 0 ns | 0.137 ns | slow corner | routed | met | J |
| Hold slack of the routed sequencer, 5 % derate | at least 0 ns | 0.165 ns | fast corner | routed | met | J |
| Routing and rule violations of the routed sequencer | 0 | 0 | | routed | met | J |

Rows of the project's own, from the same run. VRD's law is VDD - 0.70 V, and "low edge" and "high edge" are VRD 30 mV under and over it.

| Row | Limit | Figure | Worst at | Netlist | Run |
|---|---|---|---|---|---|
| Bit-line signal at sense enable, the read margin's target | at least 130 mV | 135.6 mV | ss | extracted | J |
| Checkerboard and inverse, low edge / high edge | 0 bits | 0 / 0 | sf / ss | extracted | J |
| Wrong DOUT bits over the read bench's six reads, low edge / high edge | 0 | 0 / 0 | sf / ss | extracted | J |
| Bit-line signal at sense enable, low edge / high edge | at least 100 mV | 281.1 / 112.9 mV | sf / ss | extracted | J |
| Read access, low edge / high edge | at most 6 ns | 4.50 / 4.50 ns | sf / ss | extracted | J |
| Word-line settling to VRD, low edge / high edge | at most 1 ns | 0.634 / 0.911 ns | sf / ss | schematic | J |
| Word-line back at VDD, low edge / high edge | at most 2 ns | 0.764 / 0.931 ns | sf / ss | schematic | J |
| Read disturb through the word-line driver, low edge / high edge | at least 100 mV | 183.8 / 527.0 mV | sf / ss | schematic | J |
| Read disturb in every one of 50 samples, low edge | at least 100 mV | 322.7 mV | sf | schematic | J |
| Read current, mean minus three sigma, 50 samples, high edge | at least 1.7 uA | 7.85 uA | ss | schematic | J |
| Wake from VDDP at ground and its first read, low edge: cells lost / wrong bits | 0 / 0 | 0 / 0 | sf | extracted | J |
| Write room of a one: highest word-line low level that still writes it, mean minus three sigma, 50 samples | at least 0 mV | 47.1 mV | fs, 1.32 V, -40 C | schematic | J |
| Lowest written one, 10 ns after WLE falls | at least 0.97 V | 1.146 V | ff, 1.08 V | extracted | J |
| Wrong DOUT bits of the first read after a wake from VDDP at 0, 35 and 70 % of VDD | 0 | 0 | all five corners | extracted | J |
| Model's sense margin: half a three-sigma weak cell's signal less three offset sigmas | at least 10 mV | 52.2 mV | ss | model | J |
| Bit-line signal of word 15, column 15, on the core alone (sram_core) | at least 100 mV | 156.8 mV | ss | extracted | J |
| Wrong DOUT bits over the read bench's six reads | at most 0 | 0 | all five corners | extracted | J |
| Standby level of the read bench's ones below V_M + 120 mV | at least 0 mV | 15.4 mV | ff | extracted | J |
| Peak ST of a written one | at most 1.65 V | 1.502 V | fs, 1.32 V | extracted | J |
| A one under back-to-back zero writes to its column | at least 120 mV | 134.1 mV | ss, -40 C, 1.08 V | schematic | J |
| Hold margin, mean minus three sigma, 50 samples, 1.32 V, tt, ss and fs | at least 60 mV | 133.2 mV (tt: 184.2 mV) | ss, -40 C | schematic | J |
| Written zero: V_M less the level MA alone reaches, mean minus three sigma | at least 0 mV | 32.0 mV | fs, -40 C, 1.08 V | schematic | J |
| Written zero in every one of 50 samples, 13 ns after the pulse | at most 108 mV | 0.00002 mV | fs, -40 C, 1.08 V | schematic | J |
| Read current, mean minus three sigma, 50 samples | at least 1.7 uA | 9.90 uA | ss, 1.08 V, -40 C | schematic | J |
| Read disturb in every one of 50 samples | at least 100 mV | 367.9 mV | sf, 1.08 V, 125 C | schematic | J |
| Sense offset sigma, 50 samples | at most 8 mV | 6.54 mV | ff | schematic | J |
| Sense decisions 40 to 50 mV either side of the reference | 0 wrong | 0 | all five corners | schematic | J |
| Word-line at the far end within 10 mV of VRD | at most 1 ns | 0.820 ns | ss | schematic | J |
| Word-line back at VDD after WLE falls | at most 2 ns | 0.931 ns | ss | schematic | J |
| Dip of an unselected word-line | at most 50 mV | 4.0 mV | ff | schematic | J |
| Read disturb through the word-line driver's release | at least 100 mV | 302.9 mV | sf | schematic | J |
| Bit-line fall of a write | at most 2 ns | 0.620 ns | sf | schematic | J |
| Leakage of a disabled write driver | at most 100 nA | 7.1 nA | ff | schematic | J |
| Sleep: wrong DOUT bits over the reads before and after a sleep | at most 0 | 0 | all five corners | extracted | J |
| Sleep: cells of the checkerboard lost | at most 0 | 0 | all five corners | extracted | J |
| Sleep: word-line under VDD, from ISO's rise to the first access after the wake | at most 50 mV | 2.0 mV | ff | extracted | J |
| Sleep: bit-line under VDD, the same window | at most 50 mV | 1.8 mV | ff | extracted | J |
| Sleep: DOUT while ISO is high | at most 100 mV | 6.2 mV | ff | extracted | J |
| Sleep: dip at the VDD pin, fed through 2 Ohm with 10 pF | at most 50 mV | 9.2 mV | ff | extracted | J |
| Sleep: VDDP at the end of the sleep | at most 100 mV | 2.0 mV | ff | extracted | J |
| Wake from VDDP at 0, 35 and 70 % of VDD: cells lost | at most 0 | 0 | all five corners | extracted | J |
| Wake: word-line under VDD | at most 50 mV | 5.5 mV | ss, from 0 V | extracted | J |
| Wake: bit-line under VDD | at most 50 mV | 0.67 mV | sf, from 35 % | extracted | J |
| Wake: DOUT while ISO is high | at most 100 mV | 6.2 mV | ff, from 0 V | extracted | J |
| Wake: dip at the VDD pin | at most 50 mV | 11.8 mV | ff, from 0 V | extracted | J |
| Wake: SLP's fall to VDDP within 30 mV of VDD | at most 4 ns | 3.50 ns | ss, from 0 V | extracted | J |
| Standby bench's lone core on the macro's background | at most 0 cells | 0 | all five corners | extracted | J |
| Standby and sleep currents settled | at most 1 % | 0.010 % | ss, 1.08 V, 125 C | extracted | J |
| Periphery's sleep current against the array's mean over a zero and a one background | at most 25 % | 24.4 % (ff: 13.1 %) | ss, 1.08 V, 125 C | extracted | J |
| Supply switch's off-state current against the same | at most 5 % | 4.4 % | ff, 1.32 V, 125 C | extracted | J |
| Mean drop across the supply switch over a read and over a write | at most 30 mV | 3.3 mV | ss | extracted | J |

The read bench also prints the two sense margins, the distance of each bit-line from its amplifier's sampled reference at the latch decision. In the same run the smallest were 46.0 mV for a one (ff) and 49.7 mV for a zero (ss, high edge; 59.6 mV at the law), and the peak drop across the supply switch was 46.6 mV (ff). The bit-line signal at the high edge, 112.9 mV at ss, meets the specification's 100 mV but not the 130 mV target, which holds at the law (design notes, section Read level and its window). The idle macro draws 7320 nA at ff, 1.32 V, 125 C on a zero background (1371 nA in the array) and 43.8 nA at tt. Asleep it draws 1507 nA at ff (838 nA on a one background) and 14.3 nA at tt. The periphery's sleep share is taken against the array's mean over the two backgrounds; against a one background alone it is 19.1 % at ff and 30.1 % at ss, 1.08 V, 125 C, and the switch's share 6.5 % at ff. That reading is listed in `signoff/pending` until the reference path is rebuilt (design notes, section Retention sleep).

The whole of `.ci/run` in run J took 2142 s of wall time on 8 cores and 15179 s of CPU (251 min 32 s user and 86 s system, summed over every process that it waited for), with no other work on the machine. The planted faults (a thin-oxide cell driver, a narrow word-line gate, an early sense enable, a sleep entered while an access is under way, and a missing substrate tie) were each caught in that run.

`signoff run --release` last ran on commit 0e9497d, before the sleep mode, and has not been run since.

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

The read level's window, its low edge at sf and its high edge at ss (a bench's own VRD source moves by `vrd_shift`), and the room for writing a one over 50 samples:

    make cosim layout && signoff sim signoff/sram.toml read --corner sf --at vrd_shift=-0.03
    signoff sim signoff/sram.toml wordline --corner ss --at vrd_shift=0.03
    signoff sim signoff/sram.toml write_one --corner fs --at vdd=1.32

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
