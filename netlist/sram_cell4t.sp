* sram_cell4t: loadless four-transistor cell, single bit-line

.subckt sram_cell4t BL WL VDD VSS
* access, and the leakage that holds a one
* L 0.2 um: halves the hot off-current at 1.32 V drain bias, while a written zero still gets below V_M cold
XMA BL WL ST VDD sg13_lv_pmos w=0.8u l=0.2u
* driver, thick oxide so its gate draws no current from STB
* W 0.6 um keeps ST of a read zero 350 mV under V_M at sf, 125 C, 1.08 V
XMD ST STB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* inverter pull-up: sets V_M above the written zero (fs, 1.08 V, -40 C)
* kept narrow, because its gate-drain overlap current pulls a cold one down
XMP STB ST VDD VDD sg13_lv_pmos w=0.5u l=0.3u
* minimum gate area: its gate current is the main load on a cold one
XMN STB ST VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sram_cell4t
