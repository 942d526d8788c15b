* wake: the macro woken from a sleep with VDDP at ground and at two intermediate levels, then read
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/wake_start.sp
.option klu

* With VDDP at ground and cold, the nodes of the switched logic are held by nothing but femtoampere
* leakage, and the operating point is singular. 1 TOhm from every node to ground mends it and moves
* no node by more than a microvolt over the 14 ns of the run.
.option rshunt=1e12

* VDDP starts where a sleep may leave it, and the drivers' side of the VRD cut at ground. The cut's
* gate charge drops that line to about 80 mV as ISO rises, and in sleep it wanders between 75 and
* 400 mV in the sleep and standby benches, always below the read level, so ground is the start that
* dumps the most charge on the VRD pin at the wake. The cells hold the checkerboard with its ones at
* the level that the hold row allows.
.param vddp_start=0
.param one_start={0.48*vdd + 0.12}
.ic v(xmacro.vddp)={vddp_start*vdd} v(xmacro.vrd_int)=0

.csparam supply={vdd}
.csparam read_level={vrd + vrd_shift}
.csparam reference={vref}

* the macro's supply: the ideal source through 2 Ohm, with the chip's 10 pF of decoupling at the pin
VSUPPLY supply 0 {vdd}
RSUPPLY supply vddm 2
XDECAP vddm 0 cparasitic c=10p

* the bench's own supply for its drivers
VDD vdd 0 {vdd}
VSS vss 0 0

* read level and reference through their source impedance
VVRD vrd_source 0 {vrd + vrd_shift}
RVRD vrd_source vrd 1.5k
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* wake as the sequencer gives it: SLP falls at an edge and ISO two edges later, and the first access,
* a read of word 14, starts at the next edge (edge 0 at 7 ns, edges 2 ns apart)
VSLP slp_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
VISO iso_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
VADDRESS address_source 0 pwl(0 0 7n 0 7.05n {vdd})
VPCH pch_source 0 pwl(0 0 9n 0 9.05n {vdd} 19n {vdd} 19.05n 0)
VRDE rde_source 0 pwl(0 0 9n 0 9.05n {vdd} 17n {vdd} 17.05n 0)
VWLE wle_source 0 pwl(0 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0)
VSAE sae_source 0 pwl(0 0 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0)
VLOW low_source 0 0
XBUF_SLP slp slp_source vdd vss sg13g2_buf_2
XBUF_ISO iso iso_source vdd vss sg13g2_buf_2
XBUF_PCH pch_b pch_source vdd vss sg13g2_buf_2
XBUF_WLE wle wle_source vdd vss sg13g2_buf_2
XBUF_RDE rde rde_source vdd vss sg13g2_buf_2
XBUF_WRE wre low_source vdd vss sg13g2_buf_2
XBUF_SAE sae sae_source vdd vss sg13g2_buf_2
XBUF_ADDRESS address address_source vdd vss sg13g2_buf_2
XBUF_LOW low low_source vdd vss sg13g2_buf_2
XBUF_DATA data low_source vdd vss sg13g2_buf_2

* macro
Xmacro address address address low
+ data data data data data data data data data data data data data data data data
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ pch_b wle rde wre sae slp iso vrd vref vddm vss sram_macro

* outputs, each into a kit buffer as the host's input
XLOAD15 load15 dout15 vdd vss sg13g2_buf_2
XLOAD14 load14 dout14 vdd vss sg13g2_buf_2
XLOAD13 load13 dout13 vdd vss sg13g2_buf_2
XLOAD12 load12 dout12 vdd vss sg13g2_buf_2
XLOAD11 load11 dout11 vdd vss sg13g2_buf_2
XLOAD10 load10 dout10 vdd vss sg13g2_buf_2
XLOAD9 load9 dout9 vdd vss sg13g2_buf_2
XLOAD8 load8 dout8 vdd vss sg13g2_buf_2
XLOAD7 load7 dout7 vdd vss sg13g2_buf_2
XLOAD6 load6 dout6 vdd vss sg13g2_buf_2
XLOAD5 load5 dout5 vdd vss sg13g2_buf_2
XLOAD4 load4 dout4 vdd vss sg13g2_buf_2
XLOAD3 load3 dout3 vdd vss sg13g2_buf_2
XLOAD2 load2 dout2 vdd vss sg13g2_buf_2
XLOAD1 load1 dout1 vdd vss sg13g2_buf_2
XLOAD0 load0 dout0 vdd vss sg13g2_buf_2

.control
save v(vddm) v(xmacro.vddp) v(xmacro.vrd_int) v(vrd) v(slp) v(iso) v(xmacro.pch_b_int) v(xmacro.sae_int)
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.wl$index) v(xmacro.bl$index) v(dout$index) v(xmacro.xsa{$index}.ref)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xmacro.xcore.xarray_xrow{$index}_xcell{$bit}_st) v(xmacro.xcore.xarray_xrow{$index}_xcell{$bit}_stb)
  end
end
tran 50p 22n

let half = const.supply / 2
let missing = 0
let t_slp_fall = -1
let t_iso_fall = -1
let t_release = -1
let t_sense = -1
meas tran t_slp_fall WHEN v(slp)=$&half FALL=1
meas tran t_iso_fall WHEN v(iso)=$&half FALL=1
meas tran t_release WHEN v(xmacro.pch_b_int)=$&half RISE=1
meas tran t_sense WHEN v(xmacro.sae_int)=$&half RISE=1
if t_slp_fall lt 0 or t_iso_fall lt 0 or t_release lt 0 or t_sense lt 0
  let missing = missing + 1
  echo "wake: an edge of SLP, ISO, the precharge or SAE is missing"
end

* every word-line and bit-line against the pin's own VDD until the first access, and DOUT while
* ISO is high
let wl_drop = 0
let bl_drop = 0
let dout_high = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drop = v(vddm) - v(xmacro.wl$index)
  let peak = 10
  meas tran peak MAX drop TO=$&t_release
  if peak gt wl_drop
    let wl_drop = peak
  end
  let drop = v(vddm) - v(xmacro.bl$index)
  let peak = 10
  meas tran peak MAX drop TO=$&t_release
  if peak gt bl_drop
    let bl_drop = peak
  end
  let peak = 10
  meas tran peak MAX v(dout$index) TO=$&t_iso_fall
  if peak gt dout_high
    let dout_high = peak
  end
end

* the rails through the wake: VDDP's last entry into the band 30 mV under the pin before the first
* access, whose first edge comes a period before its precharge release
let pin_low = -1
meas tran pin_low MIN v(vddm) TO=$&t_release
let t_access = t_release - 2e-9
let gap = v(xmacro.vddp) - v(vddm) + 0.03
let t_awake = -1
meas tran t_awake WHEN gap=0 RISE=LAST TO=$&t_access
if t_awake lt 0
  let missing = missing + 1
  echo "wake: VDDP never came within 30 mV of VDD"
end
* VDDP's sag below the pin once ISO releases the clamps and the switched logic starts to draw
let sag = v(vddm) - v(xmacro.vddp)
let iso_sag = -1
meas tran iso_sag MAX sag FROM=$&t_iso_fall TO=$&t_release
let vrd_high = -1
meas tran vrd_high MAX v(vrd) FROM=$&t_iso_fall
let vrd_sense = -1
meas tran vrd_sense FIND v(vrd) AT=$&t_sense

* REF just before the first read's precharge release, the farthest from VREF's law, after starting
* at VDD
let ref_wake = 0
let before = t_release - 0.1e-9
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level FIND v(xmacro.xsa{$bit}.ref) AT=$&before
  if abs(level - const.reference) gt abs(ref_wake)
    let ref_wake = level - const.reference
  end
end

* the first read, word 14 (0x5555), its ones starting at their standby level: bit-line signal at
* the rise of SAE, and DOUT a period after SAE falls
let one_low = 10
let zero_high = -10
let errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level FIND v(xmacro.bl$bit) AT=$&t_sense
  let out = -1
  meas tran out FIND v(dout$bit) AT=21n
  let one = 1 - ($bit - 2 * floor($bit / 2))
  if one eq 1
    if level lt one_low
      let one_low = level
    end
    if out lt 0.7 * const.supply
      let errors = errors + 1
    end
  else
    if level gt zero_high
      let zero_high = level
    end
    if out gt 0.3 * const.supply
      let errors = errors + 1
    end
  end
end

* every cell of the checkerboard at the end, a one where its ST stands above its STB
let cells_wrong = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let state = v(xmacro.xcore.xarray_xrow{$word}_xcell{$bit}_st) - v(xmacro.xcore.xarray_xrow{$word}_xcell{$bit}_stb)
    let held = state[length(state) - 1]
    let one = 1 - (($word + $bit) - 2 * floor(($word + $bit) / 2))
    if (one eq 1 and held lt 0) or (one eq 0 and held gt 0)
      let cells_wrong = cells_wrong + 1
    end
  end
end

* A missing crossing leaves the figures unprinted, so the rows that use them fail.
if missing gt 0
  echo "wake: $&missing crossings missing; no figures"
else
  let wl_drop_mv = 1e3 * wl_drop
  let bl_drop_mv = 1e3 * bl_drop
  let dout_high_mv = 1e3 * dout_high
  let vdd_dip_mv = 1e3 * (const.supply - pin_low)
  let t_wake_ns = 1e9 * (t_awake - t_slp_fall)
  let vrd_wake_step_mv = 1e3 * (vrd_high - const.read_level)
  let vrd_sense_mv = 1e3 * (vrd_sense - const.read_level)
  let signal_mv = 1e3 * (one_low - zero_high)
  echo "errors = $&errors"
  echo "cells_wrong = $&cells_wrong"
  echo "wl_drop_mv = $&wl_drop_mv"
  echo "bl_drop_mv = $&bl_drop_mv"
  echo "dout_high_mv = $&dout_high_mv"
  echo "vdd_dip_mv = $&vdd_dip_mv"
  echo "t_wake_ns = $&t_wake_ns"
  echo "vrd_wake_step_mv = $&vrd_wake_step_mv"
  echo "vrd_sense_mv = $&vrd_sense_mv"
  echo "signal_mv = $&signal_mv"
  let vddp_iso_sag_mv = 1e3 * iso_sag
  echo "vddp_iso_sag_mv = $&vddp_iso_sag_mv"
  let ref_wake_mv = 1e3 * ref_wake
  echo "ref_wake_mv = $&ref_wake_mv"
end
.endc
.end
