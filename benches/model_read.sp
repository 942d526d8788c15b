* model_read: word 15 of column 15 read through the extracted core, a standby one and then a zero
.include @header@
.include @netlist@
.include @root@/benches/levels.sp
.option klu

* supplies: the core, its periphery and the word-line driver share VDD, the bench's drivers have their own
VCORE vdd_core 0 {vdd}
VBENCH vdd_bench 0 {vdd}
VWL vdd_wl 0 {vdd}

* read level through its source impedance, with the macro's decoupling on the pin side of its cut
VVRD vrd_source 0 {vrd}
RVRD vrd_source vrd 1.5k
XCVRD vrd 0 cparasitic c=10f
XDVRD0 vrd 0 cap_cmim w=36u l=36u
XDVRD1 vrd 0 cap_cmim w=36u l=36u
XDVRD2 vrd 0 cap_cmim w=36u l=36u
XDVRD3 vrd 0 cap_cmim w=36u l=36u

* controls at the access sequence's edges, 2 ns apart from edge 0 at 2 ns
* Row 15 is selected at edge 0, precharge released and RDE raised at edge 1, WLE raised at edge 2,
* SAE raised and WLE lowered at edge 4. Each control line has the macro's buffer and wire.
VROW row_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VPCH pch_source 0 pwl(0 0 4n 0 4.1n {vdd})
VRDE rde_source 0 pwl(0 0 4n 0 4.1n {vdd})
VWLE wle_source 0 pwl(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0)
VSAE sae_source 0 pwl(0 0 10n 0 10.1n {vdd})
XROW row_b row_source vdd_bench 0 sg13g2_buf_2
XSPCH pch_in pch_source vdd_bench 0 sg13g2_buf_2
XSRDE rde_in rde_source vdd_bench 0 sg13g2_buf_2
XSWLE wle_in wle_source vdd_bench 0 sg13g2_buf_2
XSSAE sae_in sae_source vdd_bench 0 sg13g2_buf_2
XBPCH pch_in pch_b vdd_core 0 sram_ctlbuf
XBRDE rde_in rde vddp_wl 0 sram_ctlbuf
XBWLE wle_in wle vddp_wl 0 sram_ctlbuf
XBSAE sae_in sae vdd_core 0 sram_ctlbuf
XCPCH pch_b 0 cparasitic c=15f
XCRDE rde 0 cparasitic c=15f
XCWLE wle 0 cparasitic c=15f
XCSAE sae 0 cparasitic c=15f
XWRE wre vdd_bench 0 sg13g2_tielo
XDIN din vdd_bench 0 sg13g2_tielo

* the macro's sleep block, awake, for the driver's switched rail and the cut on VRD
XSLEEP 0 0 iso_int iso_b vrd vrd_int vddp_wl vdd_wl 0 sram_sleep

* word-line 15 from its driver, the other word-lines held at VDD through 2 kOhm
XDRV row_b wle rde wre vrd_int wl15 0 iso_b vddp_wl vdd_wl 0 sram_wldrv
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

* reference through its source impedance
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* core, with the sense amplifier and write driver on column 15
Xcore wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 pch_b vdd_core 0 sram_core
Xsa bl15 vref pch_b sae dout 0 0 vdd_core vdd_core vdd_core 0 sram_sa
Xwdrv din wre bl15 vdd_core vdd_core vdd_core 0 sram_wdrv
Xnext dout_b dout vdd_bench 0 sg13g2_inv_1

* cell states: word 15 of column 15 holds state, the rest of its column the other value, all else zero
* A one read from word 15 starts at its standby level. The sense latch starts on the value opposite to the one read.
.param state=1
.param one_start=@one_start@
@cell_states@
.ic v(xsa.hold)={(1-state)*vdd} v(xsa.hold_b)={state*vdd}

.csparam supply={vdd}
.csparam read_level={vrd}

.control
save v(bl15) v(wl15) v(sae) v(dout)
let half = const.supply / 2
let edge = (const.supply + const.read_level) / 2

* one
tran 50p 12n
meas tran t_sense_one WHEN v(sae)=$&half RISE=1
meas tran bl_one FIND v(bl15) AT=$&t_sense_one
meas tran t_wl_one WHEN v(wl15)=$&edge FALL=1
meas tran t_dout_one WHEN v(dout)=$&half RISE=1
meas tran dout_one FIND v(dout) AT=12n

* zero
alterparam state=0
reset
tran 50p 12n
meas tran t_sense_zero WHEN v(sae)=$&half RISE=1
meas tran bl_zero FIND v(bl15) AT=$&t_sense_zero
meas tran t_wl_zero WHEN v(wl15)=$&edge FALL=1
meas tran t_dout_zero WHEN v(dout)=$&half FALL=1
meas tran dout_zero FIND v(dout) AT=12n

let bl_one_mv = 1e3 * (tran1.bl_one - const.supply)
let bl_zero_mv = 1e3 * (bl_zero - const.supply)
let signal_mv = 1e3 * (tran1.bl_one - bl_zero)
let read_errors = (tran1.dout_one lt half) + (dout_zero gt half)
let t_access_one_ns = 1e9 * (tran1.t_dout_one - tran1.t_wl_one)
let t_access_zero_ns = 1e9 * (t_dout_zero - t_wl_zero)
echo "bl_one_mv = $&bl_one_mv"
echo "bl_zero_mv = $&bl_zero_mv"
echo "signal_mv = $&signal_mv"
echo "read_errors = $&read_errors"
echo "t_access_one_ns = $&t_access_one_ns"
echo "t_access_zero_ns = $&t_access_zero_ns"
.endc
.end
