* Bit-line write driver, tristate while WRE is low

.subckt sram_wdrv DIN WRE BL VDD VSS

* data and enable inverters
* minimum devices, each drives only two gates of the output stage
Xdata_n DIN_B DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xdata_p DIN_B DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Xenable_n WRE_B WRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xenable_p WRE_B WRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* clocked output inverter
* The enable devices sit next to BL so that a change of DIN during a read moves only the inner nodes.
* 1.0 um pull-down pair takes 30 fF below 50 mV in well under 1 ns at ss, 1.08 V, -40 C, and its off device leaks about 7 nA at ff, 1.32 V, 125 C
Xpull_n PULL_N DIN_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
Xgate_n BL WRE PULL_N VSS sg13_lv_nmos w=1.0u l=0.13u
* 2.0 um pull-up pair holds BL near VDD while the access device lifts a cell storing zero
Xpull_p PULL_P DIN_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u
Xgate_p BL WRE_B PULL_P VDD sg13_lv_pmos w=2.0u l=0.13u
.ends sram_wdrv
