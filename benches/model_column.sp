* model_column: capacitance and leakage of column 15 of the extracted core, floating with every word-line at VDD
.include @header@
.include @netlist@
.include @root@/benches/levels.sp
.option klu

VCORE vdd_core 0 {vdd}
VBENCH vdd_bench 0 {vdd}
VWL vdd_wl 0 {vdd}

* word-lines held at VDD through 2 kOhm
RWL15 vdd_wl wl15 2k
RWL14 vdd_wl wl14 2k
RWL13 vdd_wl wl13 2k
RWL12 vdd_wl wl12 2k
RWL11 vdd_wl wl11 2k
RWL10 vdd_wl wl10 2k
RWL9 vdd_wl wl9 2k
RWL8 vdd_wl wl8 2k
RWL7 vdd_wl wl7 2k
RWL6 vdd_wl wl6 2k
RWL5 vdd_wl wl5 2k
RWL4 vdd_wl wl4 2k
RWL3 vdd_wl wl3 2k
RWL2 vdd_wl wl2 2k
RWL1 vdd_wl wl1 2k
RWL0 vdd_wl wl0 2k

* precharge released at 1 ns, sense amplifier reset and write driver off as before a read
VPCH pch_source 0 pwl(0 0 1n 0 1.1n {vdd})
XSPCH pch_in pch_source vdd_bench 0 sg13g2_buf_2
XBPCH pch_in pch_b vdd_core 0 sram_ctlbuf
XCPCH pch_b 0 cparasitic c=15f
XSAE sae vdd_bench 0 sg13g2_tielo
XWRE wre vdd_bench 0 sg13g2_tielo
XDIN din vdd_bench 0 sg13g2_tielo
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

Xcore wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 pch_b vdd_core 0 sram_core
Xsa bl15 vref pch_b sae dout 0 0 vdd_core vdd_core vdd_core 0 sram_sa
Xwdrv din wre bl15 vdd_core vdd_core vdd_core 0 sram_wdrv
Xnext dout_b dout vdd_bench 0 sg13g2_inv_1

* cells as before the read of a one from word 15: that one at its standby level, the rest of column 15 zeros
.param state=1
.param one_start=@one_start@
@cell_states@
.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}

* known charge into the floating bit-line, 4 fC from 4 ns to 6 ns
.param charge_current=2u
ICHARGE bl15 0 pulse(0 {charge_current} 4n 100p 100p 1.9n 1)

.csparam charge={charge_current*2n}

.control
save v(bl15)
tran 50p 6.5n
meas tran level_2 FIND v(bl15) AT=2n
meas tran level_4 FIND v(bl15) AT=4n
meas tran level_end FIND v(bl15) AT=6.2n
echo "level_2 = $&level_2"
echo "level_4 = $&level_4"
echo "level_end = $&level_end"
let charge = const.charge
echo "charge = $&charge"
.endc
.end
