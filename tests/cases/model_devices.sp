* cell for the model's size parser
.subckt cell BL WL VDD VSS
* access
XMA BL WL ST VDD sg13_lv_pmos w=1.2u l=0.2u
XMD ST STB VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XMP STB ST VDD VDD sg13_lv_pmos l=0.25u w=0.8u
XMN STB ST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends cell
