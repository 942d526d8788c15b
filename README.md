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

Every figure below comes from the schematic with estimated wire loads (the core is not drawn yet), from one run of `signoff run signoff/sram.toml` on the tree of commit 862a09d, 2026-12-24, which ended SIGNOFF OPEN. `.ci/run` on a fresh clone of commit 1d146f5, with an empty HOME, gave the same figures. The worst corner of each row is given. The model has not been built, so no figure comes from it yet.

| Row of the specification | Limit | Figure | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| Checkerboard and inverse, nearest and farthest words, typical | 0 bits | 0 bits | tt | schematic | met |
| The same at every corner | 0 bits | 0 bits | all five corners | schematic | met |
| Read access, word-line edge to valid data | at most 6 ns | 4.15 ns | ss | schematic | met |
| Bit-line signal at sense enable | at least 100 mV | 147 mV | ss | schematic | met |
| Hold margin in standby | at least 120 mV | 161 mV | ss, -40 C, 1.08 V | schematic | met |
| Hold margin, mean minus three sigma, 50 samples | at least 60 mV | 146 mV | fs, -40 C | schematic | met |
| Standby leakage against the 6T cell | at most 75 % | 68.9 % | ff, 1.32 V, 125 C | schematic | met |
| Standby leakage, stretch | at most 55 % | 68.9 % | ff, 1.32 V, 125 C | schematic | missed (stretch, gates nothing) |
| Read energy per 16-bit access | at most 5 pJ | 2.42 pJ | tt | schematic | met |
| Model's bit-line signal against the transistors | at most 15 % | none | | | pending: no model yet |
| Sequencer bench, reset test, flow slack and violations | 0 / 0 ns | none | | | pending: not built yet |

Rows of the project's own, from the same run:

| Row | Limit | Figure | Worst at | Netlist |
|---|---|---|---|---|
| A one under back-to-back zero writes to its column (bit-line high 4 ns in 16) | at least 120 mV | 135 mV | ss, -40 C, 1.08 V | schematic |
| Hold margin, mean minus three sigma, 50 samples, 1.32 V | at least 60 mV | 136 mV | ss, -40 C | schematic |
| Written zero: V_M less the level MA alone reaches, mean minus three sigma | at least 0 mV | 29 mV | fs, -40 C, 1.08 V | schematic |
| Written zero in every one of 50 samples, 13 ns after the pulse | at most 108 mV | 0.00002 mV | fs, -40 C, 1.08 V | schematic |

The read bench also prints the two sense margins, the distance of each bit-line from its amplifier's sampled reference at sense time. In the same run the smallest were 41 mV for a one (ff) and 60 mV for a zero (ss).

The whole-macro benches are the long ones. In that run `func` took 1653 s of one thread at tt (1580 to 1804 s over the five corners) and `read` 601 s, against a plan of 15 minutes. The spec check of the whole run took 1804 s on 8 cores, and the whole of `.ci/run` took 1763 s.

## Commands

The whole macro at typical (the checkerboard test on every transistor, with the sequencer cosimulated):

    make cosim && signoff sim signoff/sram.toml func --corner tt

The tests, as CI runs them (installs packages, builds, runs pytest, then `signoff run` on every configuration and prints the pending list):

    bash .ci/run

## Tools

The project needs the `signoff` command, which judges every figure against the locked limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. It also needs ngspice 45 with XSPICE and the Icarus shim for d_cosim, Icarus Verilog, KLayout with its Python module (the core's layout and its rule measurements), Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one block a file, with `generate.py` for the regular levels (row, array, core, macro) |
| layout/ | the core's KLayout script, its rule measurements and the script of `doc/layout.png` |
| benches/ | ngspice decks, one per bench of the sign-off configuration |
| rtl/, tb/ | the sequencer, and the host that the benches cosimulate with it |
| nelta/ | Python measurement code, tested in tests/ |
| signoff/ | the two configurations (macro and core), the copies of the locked limits, and the pending list |
| sweeps/ | corners beyond the specification's, for `make crossings` (outside CI) |
| tests/ | tests of the measurement and layout code, and the planted faults in tests/faults/ |
| doc/ | design review table and design notes |
