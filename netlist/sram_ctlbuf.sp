* Control input buffer, sized for 150 fF (16 sense amplifier SAE inputs and 50 fF of wire)
.subckt sram_ctlbuf IN OUT VDD VSS
XN1 MID IN VSS VSS sg13_lv_nmos w=1.0u l=0.13u           $ 3 um of input gate for the sequencer's output cell, fan-out 5 into the output stage
XP1 MID IN VDD VDD sg13_lv_pmos w=2.0u l=0.13u           $ twice the NMOS for even edges
XN2 OUT MID VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2     $ fall edge under 150 ps into 150 fF at tt
XP2 OUT MID VDD VDD sg13_lv_pmos w=10.0u l=0.13u ng=4    $ twice the NMOS for the same rise edge
.ends sram_ctlbuf
