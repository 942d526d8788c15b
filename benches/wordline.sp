Word-line path bench: decoder and 16 word-line drivers, write row 15 then read row 0
.include netlist/sram_ctlbuf.sp
.include netlist/sram_decoder.sp
.include netlist/sram_wldrv.sp
.include netlist/sram_sleep.sp
.option method=gear reltol=1e-4

* read level
.include benches/levels.sp

* word-line load: a row of real cells, bit-lines parked at VDD, its wire in two sections
.include netlist/sram_cell4t.sp
.include netlist/sram_row.sp
.subckt wl_load NEAR FAR BL VDD VSS
XCN NEAR VSS cparasitic c=3.25f
RW NEAR FAR 35   $ about 40 um of Metal1
XCF FAR VSS cparasitic c=3.25f
Xrow FAR BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL VDD VSS sram_row
.ends wl_load

* supplies
* The decoder, the drivers and the control buffers have their own sources so that their energy is read apart.
* The load rows' bit-lines have theirs too, which keeps the cells' read current out of the word-line energy.
Vdd vdd 0 {vdd}
Vbl vbl 0 {vdd}
Vdec vdec 0 {vdd}
Vctl vctl 0 {vdd}
Vstim vstim 0 {vdd}
Vrd vrd_src 0 {vrd + vrd_shift}
Rrd vrd_src vrd 1.5k
XCVRD vrd 0 cparasitic c=10f

* read level decoupling, as the macro holds it on the pin side of its VRD cut
* The MIM takes the selected word-line's charge, which the 1.5 kOhm source alone returns only
* over about 1 ns. About 8 pF keeps the step on VRD under 7 mV at ff.
XDVRD0 vrd 0 cap_cmim w=36u l=36u
XDVRD1 vrd 0 cap_cmim w=36u l=36u
XDVRD2 vrd 0 cap_cmim w=36u l=36u
XDVRD3 vrd 0 cap_cmim w=36u l=36u

* trip point probe, a lone cell whose ST is forced after the transient
* It hangs off 1e18 ohm during the transient, which leaks under 1e-18 A.
Xprobe vdd vdd vdd 0 sram_cell4t
Vforce force 0 0
Rforce force xprobe.st 1e18

* stimulus through kit buffers, edges 2 ns apart
Va3 a3_src 0 pwl(0 {vdd} 16n {vdd} 16.08n 0)
Va2 a2_src 0 pwl(0 {vdd} 16n {vdd} 16.08n 0)
Va1 a1_src 0 pwl(0 {vdd} 16n {vdd} 16.08n 0)
Va0 a0_src 0 pwl(0 {vdd} 16n {vdd} 16.08n 0)
Vwre wre_src 0 pwl(0 0 2n 0 2.08n {vdd} 12n {vdd} 12.08n 0)
Vwle wle_src 0 pwl(0 0 4n 0 4.08n {vdd} 10n {vdd} 10.08n 0 20n 0 20.08n {vdd} 24n {vdd} 24.08n 0)
Vrde rde_src 0 pwl(0 0 18n 0 18.08n {vdd} 26n {vdd} 26.08n 0)
XSA3 a3 a3_src vstim 0 sg13g2_buf_2
XSA2 a2 a2_src vstim 0 sg13g2_buf_2
XSA1 a1 a1_src vstim 0 sg13g2_buf_2
XSA0 a0 a0_src vstim 0 sg13g2_buf_2
XSWRE wre_in wre_src vstim 0 sg13g2_buf_2
XSWLE wle_in wle_src vstim 0 sg13g2_buf_2
XSRDE rde_in rde_src vstim 0 sg13g2_buf_2

* control buffers and their lines
XBWLE wle_in wle vctl 0 sram_ctlbuf
XBRDE rde_in rde vctl 0 sram_ctlbuf
XBWRE wre_in wre vctl 0 sram_ctlbuf
XCWLE wle 0 cparasitic c=50f
XCRDE rde 0 cparasitic c=50f
XCWRE wre 0 cparasitic c=80f

* decoder
XDEC a3 a2 a1 a0 rb15 rb14 rb13 rb12 rb11 rb10 rb9 rb8 rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0
+ vdec 0 sram_decoder

* the macro's sleep block, awake: the drivers' logic runs on VDDP through the switch, and their
* read gates reach VRD through the cut
XSLEEP 0 0 iso_int iso_b vrd vrd_int vddp vdd 0 sram_sleep

* word-line drivers and their loads
XD0 rb0 wle rde wre vrd_int wl0 0 iso_b vddp vdd 0 sram_wldrv
XD1 rb1 wle rde wre vrd_int wl1 0 iso_b vddp vdd 0 sram_wldrv
XD2 rb2 wle rde wre vrd_int wl2 0 iso_b vddp vdd 0 sram_wldrv
XD3 rb3 wle rde wre vrd_int wl3 0 iso_b vddp vdd 0 sram_wldrv
XD4 rb4 wle rde wre vrd_int wl4 0 iso_b vddp vdd 0 sram_wldrv
XD5 rb5 wle rde wre vrd_int wl5 0 iso_b vddp vdd 0 sram_wldrv
XD6 rb6 wle rde wre vrd_int wl6 0 iso_b vddp vdd 0 sram_wldrv
XD7 rb7 wle rde wre vrd_int wl7 0 iso_b vddp vdd 0 sram_wldrv
XD8 rb8 wle rde wre vrd_int wl8 0 iso_b vddp vdd 0 sram_wldrv
XD9 rb9 wle rde wre vrd_int wl9 0 iso_b vddp vdd 0 sram_wldrv
XD10 rb10 wle rde wre vrd_int wl10 0 iso_b vddp vdd 0 sram_wldrv
XD11 rb11 wle rde wre vrd_int wl11 0 iso_b vddp vdd 0 sram_wldrv
XD12 rb12 wle rde wre vrd_int wl12 0 iso_b vddp vdd 0 sram_wldrv
XD13 rb13 wle rde wre vrd_int wl13 0 iso_b vddp vdd 0 sram_wldrv
XD14 rb14 wle rde wre vrd_int wl14 0 iso_b vddp vdd 0 sram_wldrv
XD15 rb15 wle rde wre vrd_int wl15 0 iso_b vddp vdd 0 sram_wldrv
XL0 wl0 wl0f vbl vdd 0 wl_load
XL1 wl1 wl1f vbl vdd 0 wl_load
XL2 wl2 wl2f vbl vdd 0 wl_load
XL3 wl3 wl3f vbl vdd 0 wl_load
XL4 wl4 wl4f vbl vdd 0 wl_load
XL5 wl5 wl5f vbl vdd 0 wl_load
XL6 wl6 wl6f vbl vdd 0 wl_load
XL7 wl7 wl7f vbl vdd 0 wl_load
XL8 wl8 wl8f vbl vdd 0 wl_load
XL9 wl9 wl9f vbl vdd 0 wl_load
XL10 wl10 wl10f vbl vdd 0 wl_load
XL11 wl11 wl11f vbl vdd 0 wl_load
XL12 wl12 wl12f vbl vdd 0 wl_load
XL13 wl13 wl13f vbl vdd 0 wl_load
XL14 wl14 wl14f vbl vdd 0 wl_load
XL15 wl15 wl15f vbl vdd 0 wl_load

.control
save v(vdd) v(vrd_src) v(vrd) v(a0) v(rb0) v(wle_in) v(wle) v(wl0f) v(wl15f) i(vdd) i(vdec) i(vctl)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
save v(xprobe.st) v(xprobe.stb)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xl0.xrow.xcell{$bit}.st)
end
tran 10p 32n
let vd = v(vdd)[0]
let vr = v(vrd_src)[0]
let half = vd/2
let low = 0.1*vd
let vrd_near = vr + 0.01
let vdd_near = vd - 0.01

* Word-line times run from WLE at the driver inputs, so the control buffer is left out of them.
* write to row 15, far end
meas tran tw trig v(wle) val=$&half rise=1 targ v(wl15f) val=$&low fall=1
meas tran tow trig v(wle) val=$&half fall=1 targ v(wl15f) val=$&vdd_near rise=1

* read of row 0, far end
meas tran tr trig v(wle) val=$&half rise=2 targ v(wl0f) val=$&vrd_near fall=1
meas tran tor trig v(wle) val=$&half fall=2 targ v(wl0f) val=$&vdd_near rise=1
meas tran wlr find v(wl0f) at=23.9n

* read row below VRD, through the read and its release, at both ends
* An undershoot strengthens every access device of the row, which lifts a zero being read.
meas tran wl_low_near min v(wl0) from=20n to=26n
meas tran wl_low_far min v(wl0f) from=20n to=26n

* zeros of the read row, bit-lines held at VDD, from the read to the end, and the kick of the
* release on each, from its level as WLE falls at the bench's pins to its peak after
let zero_peak = 0
let kick = -1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  unlet st_peak
  meas tran st_peak max v(xl0.xrow.xcell{$bit}.st) from=20n to=32n
  if st_peak > zero_peak
    let zero_peak = st_peak
  end
  unlet st_read
  unlet st_after
  meas tran st_read find v(xl0.xrow.xcell{$bit}.st) at=24n
  meas tran st_after max v(xl0.xrow.xcell{$bit}.st) from=24n to=27n
  if st_after - st_read > kick
    let kick = st_after - st_read
  end
end

* address to row select
meas tran tdec trig v(a0) val=$&half fall=1 targ v(rb0) val=$&half fall=1

* line buffer delay and edge
meas tran tbuf trig v(wle_in) val=$&half rise=1 targ v(wle) val=$&half rise=1
let hi90 = 0.9*vd
meas tran twle_rise trig v(wle) val=$&low rise=1 targ v(wle) val=$&hi90 rise=1
meas tran twle_fall trig v(wle) val=$&hi90 fall=1 targ v(wle) val=$&low fall=1

* unselected rows, row 0 during the write and row 15 during the read
* The sum over every row makes a missing word-line fail the figure instead of leaving it out.
meas tran m0 min v(wl0) from=1n to=16n
meas tran m15 min v(wl15) from=16n to=32n
let dip = vd - (m0 + m15 - abs(m0 - m15))/2
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let mr = vecmin(v(wl$r))
  if (vd - mr) > dip
    let dip = vd - mr
  end
end
let rows = v(wl1)[0] + v(wl2)[0] + v(wl3)[0] + v(wl4)[0] + v(wl5)[0] + v(wl6)[0] + v(wl7)[0]
+ + v(wl8)[0] + v(wl9)[0] + v(wl10)[0] + v(wl11)[0] + v(wl12)[0] + v(wl13)[0] + v(wl14)[0]

* read access energy, edge 0 to the next edge 0
meas tran qr integ i(vdd) from=16n to=32n
meas tran qd integ i(vdec) from=16n to=32n
meas tran qc integ i(vctl) from=16n to=32n

let t_wl_write_ns = tw*1e9
let t_wl_read_ns = tr*1e9
let t_wl_off_write_ns = tow*1e9
let t_wl_off_read_ns = tor*1e9
let t_wl_off_ns = (tow + tor + abs(tow - tor))/2*1e9
let read_level_error_mv = (wlr - vr)*1e3
let unselected_dip_mv = dip*1e3 + 0*rows
let e_decoder_read_pj = -qd*vd*1e12
let e_wl_read_pj = -(qr+qd)*vd*1e12
let e_ctl_read_pj = -qc*vd*1e12
let t_decode_ns = tdec*1e9
let t_ctlbuf_ns = tbuf*1e9
let t_wle_rise_ps = twle_rise*1e12
let t_wle_fall_ps = twle_fall*1e12
echo "t_wl_write_ns = $&t_wl_write_ns"
echo "t_wl_read_ns = $&t_wl_read_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_wl_off_write_ns = $&t_wl_off_write_ns"
echo "t_wl_off_read_ns = $&t_wl_off_read_ns"
echo "read_level_error_mv = $&read_level_error_mv"
echo "unselected_dip_mv = $&unselected_dip_mv"
echo "e_wl_read_pj = $&e_wl_read_pj"
echo "e_decoder_read_pj = $&e_decoder_read_pj"
echo "e_ctl_read_pj = $&e_ctl_read_pj"
echo "t_decode_ns = $&t_decode_ns"
echo "t_ctlbuf_ns = $&t_ctlbuf_ns"
echo "t_wle_rise_ps = $&t_wle_rise_ps"
echo "t_wle_fall_ps = $&t_wle_fall_ps"

let read_undershoot_mv = (vr - (wl_low_near + wl_low_far - abs(wl_low_near - wl_low_far))/2)*1e3
let zero_peak_mv = zero_peak*1e3
let release_kick_mv = kick*1e3
echo "read_undershoot_mv = $&read_undershoot_mv"
echo "zero_peak_mv = $&zero_peak_mv"
echo "release_kick_mv = $&release_kick_mv"
set zero_peak_level = "$&zero_peak"

* read disturb margin against the cell's own trip point
alter Rforce resistance=1
dc Vforce 0 $&vd 2m
meas dc vm when v(xprobe.stb)=v(xprobe.st) cross=1
let vm_mv = vm*1e3
let disturb_margin_mv = (vm - $zero_peak_level)*1e3
echo "vm_mv = $&vm_mv"
echo "disturb_margin_mv = $&disturb_margin_mv"
.endc
.end
