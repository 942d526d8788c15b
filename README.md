# nelta-cache

nelta-cache is a 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the L1 data cache of a small embedded processor. It is built around a loadless four-transistor cell that keeps its data by leakage. At ff, 1.32 V, 125 C, where the specification sets the comparison, the cell leaks 56.6 % of a 6T cell of the same lv devices (schematic, CI run M). On typical and slow NMOS when hot, it leaks more than that 6T cell. The analog macro is hand-written SPICE on the kit's devices, and a SystemVerilog sequencer runs each access in eight cycles of a 500 MHz clock. In retention sleep the cells stay on VDD and the rest of the periphery is switched off by a thick-oxide header.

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

Every figure below comes from CI run M: `.ci/run` on a fresh clone of commit 2a1ec95 with an empty HOME, beside the working tree, 2026-12-26, in which both configurations ended SIGNOFF PASS (the Run column names it; the datasheet lists every run). The sense offset at ss, ff, fs and sf comes from `signoff sim signoff/sram.toml sa_offset --corner C` on the tree of the same commit (run S), since CI run M took that row at tt alone. Each row's figure is the worst over the corners that the row runs at, and the At column names where it falls. "Extracted" means the drawn core from its extraction, with the periphery (decoder, word-line drivers, write drivers, sense amplifiers, buffers, sleep block) from its schematics, which signoff reports as "on the schematic" because those cells have no layout. The datasheet (`doc/datasheet.rst`) gives every corner.

| Row of the specification | Limit | Figure | At | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Checkerboard and inverse, nearest and farthest words, typical | 0 bits | 0 bits | tt | extracted | met | M |
| The same at every corner | 0 bits | 0 bits | all five corners | extracted | met | M |
| Read access, word-line edge to valid data | at most 6 ns | 4.51 ns | ss | extracted | met | M |
| Bit-line signal at sense enable | at least 100 mV | 135.2 mV | ss | extracted | met | M |
| Hold margin in standby | at least 120 mV | 154.5 mV | ss, -40 C, 1.08 V | schematic | met | M |
| Hold margin, mean minus three sigma, 50 samples | at least 60 mV | 133.6 mV | fs, -40 C (the row's only corner) | schematic | met | M |
| Standby leakage against the 6T cell | at most 75 % | 56.6 % | ff, 1.32 V, 125 C | schematic | met | M |
| Standby leakage, stretch | at most 55 % | 56.6 % | ff, 1.32 V, 125 C | schematic | missed (stretch, gates nothing) | M |
| Read energy per 16-bit access, supply switch included | at most 5 pJ | 3.17 pJ | tt | extracted | met | M |
| Model's bit-line signal against the transistors | at most 15 % | 4.5 % | ff | model against extracted | met | M |
| Sequencer bench failures | 0 | 0 | | RTL | met | M |
| Unknown outputs after reset | 0 | 0 | | RTL | met | M |
| Setup slack of the routed sequencer, 5 % derate | at least 0 ns | 0.137 ns | slow corner | routed | met | M |
| Hold slack of the routed sequencer, 5 % derate | at least 0 ns | 0.165 ns | fast corner | routed | met | M |
| Routing and rule violations of the routed sequencer | 0 | 0 | | routed | met | M |

At ss, 1.08 V, -40 C, where the hold margin's row of mean less three sigma does not run, the model gives 116 mV (a mean of 154.7 mV less three sigmas of 12.9 mV, `model`, CI run M), lower than the row's figure and still well above its 60 mV.

Rows of the project's own, from the same run. VRD's law is VDD - 0.70 V with a window of 30 mV, and VREF's law VDD - 0.11 V with a window of 20 mV. "Low edge" and "high edge" are VRD 30 mV under and over its law. The zero's edge is VRD's high edge with VREF's low edge at ss, and the one's edge VREF's high edge with VRD's low edge at ff.

| Row | Limit | Figure | At | Netlist | Run |
|---|---|---|---|---|---|
| Bit-line signal at sense enable, the read margin's target | at least 130 mV | 135.2 mV | ss | extracted | M |
| Sense margin of a one at the latch decision | at least 36 mV | 53.9 mV | tt | extracted | M |
| Sense margin of a zero at the latch decision | at least 36 mV | 60.3 mV | ss | extracted | M |
| Sense offset sigma, 50 samples, all five corners | at most 8 mV | 5.69 mV | ff | schematic | M (tt), S |
| Checkerboard and inverse, low edge / zero's edge / one's edge | 0 bits | 0 / 0 / 0 | sf / ss / ff | extracted | M |
| Wrong DOUT bits over the read bench's six reads, the same three | 0 | 0 / 0 / 0 | sf / ss / ff | extracted | M |
| Bit-line signal at sense enable, low edge / zero's edge | at least 100 mV | 280.6 / 112.5 mV | sf / ss | extracted | M |
| Read access, low edge / zero's edge / one's edge | at most 6 ns | 4.48 / 4.53 / 4.32 ns | sf / ss / ff | extracted | M |
| Sense margin of a one at the one's edge | at least 36 mV | 37.5 mV | ff | extracted | M |
| Sense margin of a zero at the zero's edge | at least 36 mV | 39.0 mV | ss | extracted | M |
| Word-line settling to VRD, low edge / high edge | at most 1 ns | 0.638 / 0.918 ns | sf / ss | schematic | M |
| Word-line back at VDD, low edge / high edge | at most 2 ns | 0.768 / 0.938 ns | sf / ss | schematic | M |
| Read disturb through the word-line driver, low edge / high edge | at least 100 mV | 184.0 / 527.5 mV | sf / ss | schematic | M |
| Read disturb in every one of 50 samples, low edge | at least 100 mV | 322.7 mV | sf | schematic | M |
| Read current, mean minus three sigma, 50 samples, high edge | at least 1.7 uA | 7.85 uA | ss | schematic | M |
| Wake from VDDP at ground and its first read, low edge: cells lost / wrong bits | 0 / 0 | 0 / 0 | sf | extracted | M |
| Write room of a one: highest word-line low level that still writes it, mean minus three sigma, 50 samples | at least 0 mV | 47.1 mV | fs, 1.32 V, -40 C | schematic | M |
| Lowest written one, 10 ns after WLE falls | at least 0.97 V | 1.146 V | ff, 1.08 V | extracted | M |
| Wrong DOUT bits of the first read after a wake from VDDP at 0, 35 and 70 % of VDD | 0 | 0 | all five corners | extracted | M |
| Model's sense margin: half a three-sigma weak cell's signal less three offset sigmas | at least 10 mV | 51.9 mV | ss | model | M |
| Bit-line signal of word 15, column 15, on the core alone (sram_core) | at least 100 mV | 156.6 mV | ss | extracted | M |
| Wrong DOUT bits over the read bench's six reads | at most 0 | 0 | all five corners | extracted | M |
| Standby level of the read bench's ones below V_M + 120 mV | at least 0 mV | 15.4 mV | ff | extracted | M |
| Peak ST of a written one | at most 1.65 V | 1.502 V | fs, 1.32 V | extracted | M |
| A one under back-to-back zero writes to its column | at least 120 mV | 134.1 mV | ss, -40 C, 1.08 V | schematic | M |
| Hold margin, mean minus three sigma, 50 samples, 1.32 V, tt, ss and fs | at least 60 mV | 133.2 mV (tt: 184.2 mV) | ss, -40 C | schematic | M |
| Written zero: V_M less the level MA alone reaches, mean minus three sigma | at least 0 mV | 32.0 mV | fs, -40 C, 1.08 V | schematic | M |
| Written zero in every one of 50 samples, 13 ns after the pulse | at most 108 mV | 0.00002 mV | fs, -40 C, 1.08 V | schematic | M |
| Read current, mean minus three sigma, 50 samples | at least 1.7 uA | 9.90 uA | ss, 1.08 V, -40 C | schematic | M |
| Read disturb in every one of 50 samples | at least 100 mV | 367.9 mV | sf, 1.08 V, 125 C | schematic | M |
| Sense decisions 40 to 50 mV either side of the reference | 0 wrong | 0 | all five corners | schematic | M |
| Word-line at the far end within 10 mV of VRD | at most 1 ns | 0.827 ns | ss | schematic | M |
| Word-line back at VDD after WLE falls | at most 2 ns | 0.938 ns | ss | schematic | M |
| Dip of an unselected word-line | at most 50 mV | 4.3 mV | ff | schematic | M |
| Read disturb through the word-line driver's release | at least 100 mV | 303.4 mV | sf | schematic | M |
| Bit-line fall of a write | at most 2 ns | 0.620 ns | sf | schematic | M |
| Leakage of a disabled write driver | at most 100 nA | 7.1 nA | ff | schematic | M |
| Sleep: wrong DOUT bits over the reads before and after a sleep | at most 0 | 0 | all five corners | extracted | M |
| Sleep: cells of the checkerboard lost | at most 0 | 0 | all five corners | extracted | M |
| Sleep: word-line under VDD, from ISO's rise to the first access after the wake | at most 50 mV | 2.5 mV | ff | extracted | M |
| Sleep: bit-line under VDD, the same window | at most 50 mV | 1.8 mV | ff | extracted | M |
| Sleep: DOUT while ISO is high | at most 100 mV | 8.3 mV | ff | extracted | M |
| Sleep: dip at the VDD pin, fed through 2 Ohm with 10 pF | at most 50 mV | 10.9 mV | ff | extracted | M |
| Sleep: VDDP at the end of the sleep | at most 100 mV | 1.6 mV | ff | extracted | M |
| Wake from VDDP at 0, 35 and 70 % of VDD: cells lost | at most 0 | 0 | all five corners | extracted | M |
| Wake: word-line under VDD | at most 50 mV | 5.2 mV | ss, from 0 V | extracted | M |
| Wake: bit-line under VDD | at most 50 mV | 0.95 mV | sf, from 35 % | extracted | M |
| Wake: DOUT while ISO is high | at most 100 mV | 8.2 mV | ff, from 0 V | extracted | M |
| Wake: dip at the VDD pin | at most 50 mV | 13.5 mV | ff, from 0 V | extracted | M |
| Wake: SLP's fall to VDDP within 30 mV of VDD | at most 4 ns | 3.00 ns | ss, from 0 V | extracted | M |
| Standby bench's lone core on the macro's background | at most 0 cells | 0 | all five corners | extracted | M |
| Standby and sleep currents settled, ff and sf / ss at 125 C | at most 1 % | 0.002 / 0.011 % | sf / ss, 1.08 V, 125 C | extracted | M |
| Periphery's sleep current against the array's on the same background, the worse background, ff / ss at 125 C | at most 25 % | 15.7 / 15.1 % | ff / ss, 1.08 V, 125 C, one background | extracted | M |
| Supply switch's off-state current against the same | at most 5 % | 4.2 % | ff, 1.32 V, 125 C, one background | extracted | M |
| Mean drop across the supply switch over a read and over a write | at most 30 mV | 5.2 mV | ss | extracted | M |

In CI run M the two rows of the settled currents and of the periphery's share each ran at ff, sf and ss, 1.08 V, 125 C as single rows; they are now split so that the ff and sf runs are the same as those of the lone-core row (section Simulation time of the design notes). The write-zero rows ran with their corners' own temperature and supply written out, and now share the read-current row's samples at ss. Neither change moves a figure.

The read bench also prints REF's and BL's steps at the precharge release, the one's fall from the word-line's edge to SAE, REF's distance from the midpoint of the two levels, and both margins just before SAE. At ff the one's margin is 27.6 mV just before SAE and 55.2 mV at the decision, and at the one's edge 5.3 and 37.5 mV (design notes, section Reference path). The peak drop across the supply switch was 60.6 mV (ff). The bit-line signal at the zero's edge, 112.5 mV at ss, meets the specification's 100 mV but not the 130 mV target, which holds at the laws (design notes, section Read level and its window). The idle macro draws 7315 nA at ff, 1.32 V, 125 C on a zero background (1371 nA in the array) and 43.5 nA at tt. Asleep it draws 1482 nA at ff (814 nA on a one background) and 14.3 nA at tt.

The model's hold-margin sigma, with every mismatch term of the kit, is 17 to 18 % below the 50-sample rows when cold and within 4 % of 500-sample runs; `signoff/pending` lists it against the 10 % we aimed at (design notes, section Model of the read and retention).

The whole of `.ci/run` in run M took 2673 s of wall time on 8 cores and 18666 s of CPU (309 min 24 s user and 102 s system, summed over every process that it waited for), with no other work on the machine. That is over the 40 minutes we aim at. The edges of VREF's window added a `func` and a `read` run at ff, each about 500 s of one run's time. CI run N, on commit c31b3be with the duplicate runs removed and the offset at all five corners, took 2554 s and 17448 s of CPU, still over, so `signoff/pending` lists it (`ci-time`). Run N gave the same figure in every row as run M, and the offset sigmas of run S. CI run Q, on commit 741adcb, where only documents had changed, gave the same figures again but took 4220 s and 28996 s of CPU, 66 % more CPU than run N for the same runs. The planted faults (a thin-oxide cell driver, a narrow word-line gate, an early sense enable, a sleep entered while an access is under way, and a missing substrate tie) were each caught in that run.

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

The windows of the read level and the reference (a bench's own VRD and VREF sources move by `vrd_shift` and `vref_shift`), and the room for writing a one over 50 samples:

    make cosim layout && signoff sim signoff/sram.toml read --corner sf --at vrd_shift=-0.03
    signoff sim signoff/sram.toml read --corner ff --at vrd_shift=-0.03 --at vref_shift=0.02
    signoff sim signoff/sram.toml wordline --corner ss --at vrd_shift=0.03
    signoff sim signoff/sram.toml write_one --corner fs --at vdd=1.32

The sense offset over 50 samples at one corner:

    signoff sim signoff/sram.toml sa_offset --corner ff --samples 50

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
