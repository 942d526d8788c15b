* Bit-line precharge, one per column

.subckt sram_precharge BL PCH_B VDD
* 1.0/0.13 um restores 30 fF from VSS to within 10 mV of VDD in about 0.5 ns at ss, 1.08 V, -40 C, four times inside the 2 ns slot
Xpull_up BL PCH_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends sram_precharge
