* Precharge control buffer: its output is the precharge gate, an always-on node held low while ISO is high
.subckt sram_pchbuf IN OUT ISO ISO_B VDDP VSS

* input NAND with ISO_B, on the switched rail
* With ISO high, MID follows VDDP at any level of the rail, so the output PMOS stays off and never fights the clamp.
XN1 MID IN STACK VSS sg13_lv_nmos w=2.0u l=0.13u          $ pair as strong as the control buffer's 1 um input NMOS
XN1_ISO STACK ISO_B VSS VSS sg13_lv_nmos w=2.0u l=0.13u   $ as above
XP1 MID IN VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u          $ as the control buffer's input PMOS
XP1_ISO MID ISO_B VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u   $ static through an access

* output stage, as in the control buffer, for 32 um of precharge and reference-switch gate
XN2 OUT MID VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2
XP2 OUT MID VDDP VDDP sg13_lv_pmos w=10.0u l=0.13u ng=4

* clamp, always on
* It needs no supply, so the precharge stays on while VDDP is anywhere between VDD and ground.
XCLAMP OUT ISO VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends sram_pchbuf
