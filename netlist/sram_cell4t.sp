* sram_cell4t: loadless four-transistor cell, single bit-line

.subckt sram_cell4t BL WL VDD VSS
* access, and the leakage that holds a one
* W 1.2 um: a written zero must cross V_M within the pulse at fs, 1.08 V, -40 C under mismatch
* L 0.28 um cuts the hot off-current, and takes more from the read current at the read level than
* from the write current with the word-line at VSS, which widens the room between read disturb and write
XMA BL WL ST VDD sg13_lv_pmos w=1.2u l=0.28u
* driver, thick oxide so its gate draws nothing from STB
* W 1.3 um keeps a zero being read from flipping at sf, 1.08 V, 125 C with the bit-line held at VDD and
* the word-line 0.73 V under VDD. Each 0.1 um more costs about 40 mV of a one's write room at fs, 1.32 V, -40 C.
XMD ST STB VSS VSS sg13_hv_nmos w=1.3u l=0.45u
* pull-up sets V_M 80 mV above the level MA leaves a written zero at fs, 1.08 V, -40 C
* Kept narrow because its gate-drain overlap current pulls a cold one down.
XMP STB ST VDD VDD sg13_lv_pmos w=0.8u l=0.25u
* minimum gate area, since its gate current loads a cold one
XMN STB ST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sram_cell4t
