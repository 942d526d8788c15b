* sleep: a checkerboard held through a retention sleep and read back, with the rails seen at every VDDP level
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/sleep_start.sp
.option klu

* The clock stops for tsleep after the first edge that sees SLP high, and the host lowers SLEEP on
* the fourth such edge. 5 us takes VDDP below 0.1 V at ff, 1.32 V, 125 C.
.param tsleep=5u
.param one_start={0.48*vdd + 0.12}

.csparam supply={vdd}
.csparam read_level={vrd}
.csparam stop={tsleep + 112n}

* sequencer and host image
* The path is relative to the project root, which the control section makes the working folder.
.model cosim_image d_cosim simulation="ivlng" sim_args=["build/cosim/sleep/cosim_top.vvp"] delay=100p

* the macro's supply: the ideal source through 2 Ohm, with the chip's 10 pF of decoupling at the pin
VSUPPLY supply 0 {vdd}
RSUPPLY supply vddm 2
XDECAP vddm 0 cparasitic c=10p

* the bench's own supply for the clock, bridges and drivers
VDD vdd 0 {vdd}
VSS vss 0 0

* read level and reference through their source impedance
VVRD vrd_source 0 {vrd}
RVRD vrd_source vrd 1.5k
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* clock, 31 edges from 1 ns, then the rest from 63 ns plus the sleep
VCLK_LATE clk_source clk_early pulse(0 {vdd} {63n + tsleep} 50p 50p 950p 2n)
VCLK_EARLY clk_early 0 pulse(0 {vdd} 1n 50p 50p 950p 2n 31)
RCLK clk_source clk 1k
XCLK_LOAD clk 0 cparasitic c=5f
VRST rst_source 0 pwl(0 0 4n 0 4.05n {vdd})
RRST rst_source rst_n 1k
XRST_LOAD rst_n 0 cparasitic c=5f

.include benches/host.sp

.control
* The bridges and the cosimulation would cut the time-step tolerance to a seventh; the default
* roughly halves the run time. Nothing switches while the clock stands, so the step may grow to
* 10 ns there.
set xtrtol=7
setcs project = "$ROOT"
cd $project
save v(vddm) v(xmacro.vddp) v(xmacro.vrd_int) v(vrd) v(slp) v(iso) v(xmacro.pch_b_int) v(done) v(xmacro.sae_int)
save v(errors7) v(errors6) v(errors5) v(errors4) v(errors3) v(errors2) v(errors1) v(errors0)
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.wl$index) v(xmacro.bl$index) v(dout$index)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xmacro.xcore.xarray_xrow{$index}_xcell{$bit}_st) v(xmacro.xcore.xarray_xrow{$index}_xcell{$bit}_stb)
  end
end
tran 100p $&const.stop 0 10n

let half = const.supply / 2
let missing = 0

* errors counted by the host, read on DONE's edge
let t_done = -1
meas tran t_done WHEN v(done)=$&half RISE=1
if t_done lt 0
  let missing = missing + 1
  echo "sleep: DONE never rose"
  let t_done = const.stop - 1e-9
end
let errors = 0
let weight = 1
foreach index 0 1 2 3 4 5 6 7
  let level = -1
  meas tran level FIND v(errors$index) AT=$&t_done
  let errors = errors + weight * (level gt half)
  let weight = 2 * weight
end

* edges of the sleep: ISO rises for the entry and falls for the wake, its first fall being the
* release after reset
let t_iso_rise = -1
let t_slp_rise = -1
let t_slp_fall = -1
let t_iso_fall = -1
let t_iso_release = -1
meas tran t_iso_release WHEN v(iso)=$&half FALL=1
meas tran t_iso_rise WHEN v(iso)=$&half RISE=1 FROM=$&t_iso_release
meas tran t_slp_rise WHEN v(slp)=$&half RISE=1
meas tran t_slp_fall WHEN v(slp)=$&half FALL=1
meas tran t_iso_fall WHEN v(iso)=$&half FALL=2
if t_iso_release lt 0 or t_iso_rise lt 0 or t_slp_rise lt 0 or t_slp_fall lt 0 or t_iso_fall lt 0
  let missing = missing + 1
  echo "sleep: an edge of SLP or ISO is missing"
end
let t_release = -1
meas tran t_release WHEN v(xmacro.pch_b_int)=$&half RISE=1 FROM=$&t_iso_fall
if t_release lt 0
  let missing = missing + 1
  echo "sleep: precharge was never released after the wake"
end
let t_clock_stop = 62e-9
if t_slp_rise gt t_clock_stop
  let missing = missing + 1
  echo "sleep: SLP rose after the clock stopped"
end

* Every word-line and bit-line against the pin's own VDD, from ISO's rise to the first access
* after the wake, and DOUT from SLP's rise, once the clamp has had a period to act
let wl_drop = 0
let bl_drop = 0
let dout_high = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drop = v(vddm) - v(xmacro.wl$index)
  let peak = 10
  meas tran peak MAX drop FROM=$&t_iso_rise TO=$&t_release
  if peak gt wl_drop
    let wl_drop = peak
  end
  let drop = v(vddm) - v(xmacro.bl$index)
  let peak = 10
  meas tran peak MAX drop FROM=$&t_iso_rise TO=$&t_release
  if peak gt bl_drop
    let bl_drop = peak
  end
  let peak = 10
  meas tran peak MAX v(dout$index) FROM=$&t_slp_rise TO=$&t_iso_fall
  if peak gt dout_high
    let dout_high = peak
  end
end

* bit-line signal of the first read after the wake, word 15 (0xAAAA), at the rise of SAE
let t_sense = -1
meas tran t_sense WHEN v(xmacro.sae_int)=$&half RISE=1 FROM=$&t_iso_fall
if t_sense lt 0
  let missing = missing + 1
  echo "sleep: no sense enable after the wake"
end
let one_low = 10
let zero_high = -10
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level FIND v(xmacro.bl$bit) AT=$&t_sense
  if $bit - 2 * floor($bit / 2) eq 1
    if level lt one_low
      let one_low = level
    end
  else
    if level gt zero_high
      let zero_high = level
    end
  end
end

* the rails through the sleep and the wake
let vddp_asleep = -1
meas tran vddp_asleep FIND v(xmacro.vddp) AT=$&t_slp_fall
let pin_low = -1
meas tran pin_low MIN v(vddm) FROM=$&t_slp_fall TO=$&t_release
* VDDP's last entry into the band 30 mV under the pin before the first access, whose first edge comes
* a period before its precharge release; a rail that never left the band in a cold sleep has woken at
* SLP's fall. Up to the release itself, the access's own drop at ss took VDDP 30.04 mV under the pin.
let t_access = t_release - 2e-9
let gap = v(xmacro.vddp) - v(vddm) + 0.03
let t_awake = -1
meas tran t_awake WHEN gap=0 RISE=LAST FROM=$&t_slp_fall TO=$&t_access
if t_awake lt 0
  let gap_access = -1
  meas tran gap_access FIND gap AT=$&t_access
  if gap_access gt 0
    let t_awake = t_slp_fall
  else
    let missing = missing + 1
    echo "sleep: VDDP never came within 30 mV of VDD"
  end
end
let vrd_internal_asleep = -1
meas tran vrd_internal_asleep FIND v(xmacro.vrd_int) AT=$&t_slp_fall
let vrd_high = -1
meas tran vrd_high MAX v(vrd) FROM=$&t_iso_fall TO=$&t_done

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
  echo "sleep: $&missing crossings missing; no figures"
else
  let wl_drop_mv = 1e3 * wl_drop
  let bl_drop_mv = 1e3 * bl_drop
  let dout_high_mv = 1e3 * dout_high
  let vdd_dip_mv = 1e3 * (const.supply - pin_low)
  let vddp_asleep_mv = 1e3 * vddp_asleep
  let t_wake_ns = 1e9 * (t_awake - t_slp_fall)
  let vrd_internal_asleep_mv = 1e3 * vrd_internal_asleep
  let vrd_wake_step_mv = 1e3 * (vrd_high - const.read_level)
  echo "errors = $&errors"
  echo "cells_wrong = $&cells_wrong"
  echo "wl_drop_mv = $&wl_drop_mv"
  echo "bl_drop_mv = $&bl_drop_mv"
  echo "dout_high_mv = $&dout_high_mv"
  echo "vdd_dip_mv = $&vdd_dip_mv"
  echo "vddp_asleep_mv = $&vddp_asleep_mv"
  echo "t_wake_ns = $&t_wake_ns"
  echo "vrd_internal_asleep_mv = $&vrd_internal_asleep_mv"
  echo "vrd_wake_step_mv = $&vrd_wake_step_mv"
  let wake_signal_mv = 1e3 * (one_low - zero_high)
  echo "wake_signal_mv = $&wake_signal_mv"
end
.endc
.end
