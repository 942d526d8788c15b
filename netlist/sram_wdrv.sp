* Bit-line write driver, tristate while WRE is low

.subckt sram_wdrv DIN WRE BL ISO_B VDDP VDD VSS

* data inverter and pull-up gate, on the switched rail
Xdata_n DIN_B DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ minimum, drives only the pull-down's gate
Xdata_p DIN_B DIN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
* PULL_G = not (DIN and WRE) falls on WRE's rise into 6 um of gate
Xnand_n1 PULL_G WRE NAND_S VSS sg13_lv_nmos w=1.0u l=0.13u
Xnand_n2 NAND_S DIN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
Xnand_p1 PULL_G WRE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
Xnand_p2 PULL_G DIN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u

* output stage, always on
* The pull-down stack has its enable device next to BL, so that a change of DIN during a read moves
* only the inner node. It is cut by ISO_B.
* 1.0 um pull-down pair takes 30 fF below 50 mV in well under 1 ns at ss, 1.08 V, -40 C, and its off device leaks about 7 nA at ff, 1.32 V, 125 C
Xpull_n PULL_N DIN_B PULL_CUT VSS sg13_lv_nmos w=1.0u l=0.13u
Xgate_n BL WRE PULL_N VSS sg13_lv_nmos w=1.0u l=0.13u
Xcut_n PULL_CUT ISO_B VSS VSS sg13_hv_nmos w=6.0u l=0.45u    $ thick, so that the stack leaks under a nanoampere in sleep
* The pull-up holds BL near VDD while the access device lifts a cell storing zero. A one is hardest to
* write on fast NMOS and slow PMOS at 1.32 V, -40 C, where the first driver's pair of 2 um devices in
* series let BL sag 130 mV and the write failed. One device gated by the NAND gives the same
* resistance as a pair of about twice its width, with half the overlap on BL, and two fingers share
* its drain. Its source and well sit on VDD, so a collapsing VDDP turns it on and it holds BL at VDD
* beside the precharge.
Xpull_p BL PULL_G VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=2
.ends sram_wdrv
