* sram_cell6t: conventional 6T cell of the same lv devices, the leakage reference
* Cell ratio 2 and pull-up ratio 1 at the kit's minimum length (SRAM Cells for Embedded Systems, section 3.2).

.subckt sram_cell6t BL BLB WL VDD VSS
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends sram_cell6t
