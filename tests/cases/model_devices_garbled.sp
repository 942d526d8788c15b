* cell whose driver has lost its length
.subckt cell BL WL VDD VSS
XMA BL WL ST VDD sg13_lv_pmos w=1.2u l=0.2u
XMD ST STB VSS VSS sg13_hv_nmos w=1.2u
.ends cell
