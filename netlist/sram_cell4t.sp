* sram_cell4t: loadless four-transistor cell, single bit-line

.subckt sram_cell4t BL WL VDD VSS
* access, and the leakage that holds a one
* L 0.2 um halves the hot off-current at full drain bias but barely slows the end of a zero write
* W 1.2 um: a written zero must cross V_M within the pulse at fs, 1.08 V, -40 C under mismatch
XMA BL WL ST VDD sg13_lv_pmos w=1.2u l=0.2u
* driver, thick oxide so its gate draws nothing from STB
* W 1.2 um keeps a read zero 370 mV under V_M at sf, 1.08 V, 125 C, with the word-line 0.65 V under VDD
XMD ST STB VSS VSS sg13_hv_nmos w=1.2u l=0.45u
* pull-up sets V_M 70 mV above the level MA leaves a written zero at fs, 1.08 V, -40 C
* Kept narrow because its gate-drain overlap current pulls a cold one down.
XMP STB ST VDD VDD sg13_lv_pmos w=0.8u l=0.25u
* minimum gate area, since its gate current loads a cold one
XMN STB ST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sram_cell4t
