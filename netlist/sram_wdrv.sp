* Bit-line write driver, tristate while WRE is low

.subckt sram_wdrv DIN WRE BL ISO_B VDDP VDD VSS

* data and enable inverters, on the switched rail
* minimum devices, each drives only two gates of the output stage
Xdata_n DIN_B DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xdata_p DIN_B DIN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
Xenable_n WRE_B WRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xenable_p WRE_B WRE VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u

* clocked output inverter, always on
* The enable devices sit next to BL so that a change of DIN during a read moves only the inner nodes.
* The pull-up pair has its source and well on VDD, so a collapsing VDDP turns it on and it holds
* BL at VDD beside the precharge. The pull-down stack is cut by ISO_B.
* 1.0 um pull-down pair takes 30 fF below 50 mV in well under 1 ns at ss, 1.08 V, -40 C, and its off device leaks about 7 nA at ff, 1.32 V, 125 C
Xpull_n PULL_N DIN_B PULL_CUT VSS sg13_lv_nmos w=1.0u l=0.13u
Xgate_n BL WRE PULL_N VSS sg13_lv_nmos w=1.0u l=0.13u
Xcut_n PULL_CUT ISO_B VSS VSS sg13_hv_nmos w=6.0u l=0.45u    $ thick, so that the stack leaks under a nanoampere in sleep
* 2.0 um pull-up pair holds BL near VDD while the access device lifts a cell storing zero
Xpull_p PULL_P DIN_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
Xgate_p BL WRE_B PULL_P VDD sg13_lv_pmos w=2.0u l=0.13u
.ends sram_wdrv
