* model_wordline: one word-line driver falling to the read level on a row of cells
.include @header@
.include @netlist@
.include @root@/netlist/sram_cell4t.sp
.include @root@/netlist/sram_row.sp
.include @root@/benches/levels.sp

VDD vdd 0 {vdd}
VBENCH vdd_bench 0 {vdd}

* read level through its source impedance, with the macro's decoupling on the pin side of its cut
VVRD vrd_source 0 {vrd}
RVRD vrd_source vrd 1.5k
XCVRD vrd 0 cparasitic c=10f
XDVRD0 vrd 0 cap_cmim w=36u l=36u
XDVRD1 vrd 0 cap_cmim w=36u l=36u
XDVRD2 vrd 0 cap_cmim w=36u l=36u
XDVRD3 vrd 0 cap_cmim w=36u l=36u

* controls at the access sequence's edges: row selected at edge 0, RDE at edge 1, WLE at edge 2
* Each control line has the macro's buffer and wire. Only one driver hangs on it here.
VROW row_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
VRDE rde_source 0 pwl(0 0 4n 0 4.1n {vdd})
VWLE wle_source 0 pwl(0 0 6n 0 6.1n {vdd})
XROW row_b row_source vdd_bench 0 sg13g2_buf_2
XSRDE rde_in rde_source vdd_bench 0 sg13g2_buf_2
XSWLE wle_in wle_source vdd_bench 0 sg13g2_buf_2
XBRDE rde_in rde vddp 0 sram_ctlbuf
XBWLE wle_in wle vddp 0 sram_ctlbuf
XCRDE rde 0 cparasitic c=15f
XCWLE wle 0 cparasitic c=15f
XWRE wre vdd_bench 0 sg13g2_tielo

* the macro's sleep block, awake, for the driver's switched rail and the cut on VRD, then the
* driver and its row: the wire in two sections, the cells' bit-lines held at VDD
XSLEEP 0 0 iso_int iso_b vrd vrd_int vddp vdd 0 sram_sleep
XDRV row_b wle rde wre vrd_int wl 0 iso_b vddp vdd 0 sram_wldrv
XCNEAR wl 0 cparasitic c=3.25f
RWIRE wl wl_far 35
XCFAR wl_far 0 cparasitic c=3.25f
VBL bl 0 {vdd}
Xrow wl_far bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl vdd 0 sram_row

.csparam supply={vdd}
.csparam read_level={vrd}

.control
save v(wle) v(wl) v(wl_far)
tran 10p 20n
let half = const.supply / 2
let edge = (const.supply + const.read_level) / 2
let settled = const.read_level + 0.01
meas tran t_wle WHEN v(wle)=$&half RISE=1
meas tran t_edge WHEN v(wl)=$&edge FALL=1
meas tran t_settle WHEN v(wl_far)=$&settled FALL=1
meas tran wl_end FIND v(wl_far) AT=20n
let wl_edge_ns = 1e9 * (t_edge - t_wle)
let wl_settle_ns = 1e9 * (t_settle - t_wle)
let wl_end_mv = 1e3 * (wl_end - const.read_level)
echo "wl_edge_ns = $&wl_edge_ns"
echo "wl_settle_ns = $&wl_settle_ns"
echo "wl_end_mv = $&wl_end_mv"
.endc
.end
