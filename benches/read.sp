* read: standby and written checkerboards from the far words, a repeated read and the all-zero word
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/read_start.sp
.option klu

* stored ones before the first reads
* Words 14 and 15 start with their ones at 0.48 VDD + 120 mV, under V_M + 120 mV at every corner
* (V_M is 0.487 VDD at fs and more elsewhere), as ones that have sagged as far as the hold row allows.
.param one_start={0.48*vdd + 0.12}

.csparam supply={vdd}
.csparam read_level={vrd + vrd_shift}
.csparam start_level={one_start}
.csparam reference={vref + vref_shift}

* sequencer and host image
* The path is relative to the project root, which the control section makes the working folder.
.model cosim_image d_cosim simulation="ivlng" sim_args=["build/cosim/read/cosim_top.vvp"] delay=100p
.include benches/drive.sp

* read level through its source impedance, at its law or at an edge of its window
VVRD vrd_source 0 {vrd + vrd_shift}
RVRD vrd_source vrd 1.5k

* sense reference through its source impedance, at its law or at an edge of its window
VVREF vref_source 0 {vref + vref_shift}
RVREF vref_source vref 2k

* trip point of a lone cell, its ST ramped slowly through the run
VTRIP trip_ramp 0 pwl(0 0 148n {vdd})
RTRIP trip_ramp xtrip.st 1
Xtrip vddm vddm vddm vss sram_cell4t

.control
* The bridges and the cosimulation would cut the time-step tolerance to a seventh; the default
* roughly halves the run time and moved no printed figure by more than 0.1 mV or 5 ps.
set xtrtol=7
setcs project = "$ROOT"
cd $project
save v(xmacro.wl0) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.sae_int) i(vddm) v(done) v(xtrip.st) v(xtrip.stb)
save v(vddm) v(xmacro.vddp) v(xmacro.wre_int) i(vvrd) i(vvref) v(vref) v(xmacro.pch_b_int)
save v(errors7) v(errors6) v(errors5) v(errors4) v(errors3) v(errors2) v(errors1) v(errors0)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.bl$bit) v(xmacro.xsa{$bit}.ref) v(dout$bit)
  save v(xmacro.xsa{$bit}.lat_bl) v(xmacro.xsa{$bit}.lat_ref)
  save v(xmacro.xcore.xarray_xrow14_xcell{$bit}_st) v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st)
end
tran 100p 148n

let half = const.supply / 2
let level_wordline = (const.supply + const.read_level) / 2
let missing = 0

* errors counted by the host, read on DONE's edge
let t_done = -1
meas tran t_done WHEN v(done)=$&half RISE=1
if t_done lt 0
  let missing = missing + 1
  echo "read: DONE never rose"
  let t_done = 147e-9
end
let errors = 0
let weight = 1
foreach index 0 1 2 3 4 5 6 7
  let level = -1
  meas tran level FIND v(errors$index) AT=$&t_done
  let errors = errors + weight * (level gt half)
  let weight = 2 * weight
end

* trip point of the cell
let vm = -1
meas tran vm FIND v(xtrip.st) WHEN v(xtrip.stb)=v(xtrip.st) CROSS=1

* reads: 1 word 14 standby AAAA, 2 word 15 standby 5555, 3 word 15 written AAAA, 4 the same again,
* 5 word 15 written 5555, 6 word 0 all zeros
foreach read 1 2 3 4 5 6
  let ts$read = -1
  meas tran ts$read WHEN v(xmacro.sae_int)=$&half RISE=$read
  let tw$read = -1
end

* word-line edges: word 15 falls 2 and 5 are writes
meas tran tw1 WHEN v(xmacro.wl14)=$&level_wordline FALL=1
meas tran tw2 WHEN v(xmacro.wl15)=$&level_wordline FALL=1
meas tran tw3 WHEN v(xmacro.wl15)=$&level_wordline FALL=3
meas tran tw4 WHEN v(xmacro.wl15)=$&level_wordline FALL=4
meas tran tw5 WHEN v(xmacro.wl15)=$&level_wordline FALL=6
meas tran tw6 WHEN v(xmacro.wl0)=$&level_wordline FALL=1
foreach read 1 2 3 4 5 6
  if ts$read lt 0 or tw$read lt 0
    let missing = missing + 1
    echo "read: an edge of read $read is missing"
  end
end
let tn1 = ts1 + 8e-9
let tn2 = ts2 + 8e-9
let tn4 = ts4 + 8e-9
let tn5 = ts5 + 8e-9

* precharge release of each read, 6 ns before SAE, and the kick that the reference switches give
* the VREF line there
let vref_kick = -10
foreach read 1 2 3 4 5 6
  let tr$read = -1
  let search_from = ts$read - 7e-9
  meas tran tr$read WHEN v(xmacro.pch_b_int)=$&half RISE=1 FROM=$&search_from
  if tr$read lt 0
    let missing = missing + 1
    echo "read: no precharge release before read $read"
  else
    let kick_from = tr$read
    let kick_to = tr$read + 1.5e-9
    let kick = -10
    meas tran kick MAX v(vref) FROM=$&kick_from TO=$&kick_to
    if kick - const.reference gt vref_kick
      let vref_kick = kick - const.reference
    end
  end
end

* per column: bit-line signal, margins at the latch decision, access time, lowest stored one
let signal = 10
let margin_one = 10
let margin_zero = 10
let access = 0
let st_low = 10
let ref_step = -10
let bl_step = -10
let ref_sampled = -10
let bl_released = -10
let one_fall = -10
let margin_one_before = 10
let margin_zero_before = 10
foreach read 1 2 3 4 5
  let one_at_sae$read = 10
  let zero_at_sae$read = -10
  let ref_at_sae$read = 0
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

* the bit read in each access, and the one before it on DOUT
  let odd = $bit - 2 * floor($bit / 2)
  let value1 = odd
  let value2 = 1 - odd
  let value3 = odd
  let value4 = odd
  let value5 = 1 - odd
  let value6 = 0
  let before1 = 0
  let before2 = value1
  let before3 = value2
  let before4 = value3
  let before5 = value4
  let before6 = value5

  let one_low = 10
  let zero_high = -10
  foreach read 1 2 3 4 5 6
    let instant = ts$read
    let level = -1
    meas tran level FIND v(xmacro.bl$bit) AT=$&instant
    if level lt 0
      let missing = missing + 1
      echo "read: no level of bit $bit at read $read"
    end
    if value$read eq 1
      if level lt one_low
        let one_low = level
      end
    else
      if level gt zero_high
        let zero_high = level
      end
    end

* steps of REF and BL over the precharge release, from just before it to 1.5 ns after, when the
* switches are off and the word-line has not yet moved
    let before = tr$read - 0.1e-9
    let after = tr$read + 1.5e-9
    let ref_before = -1
    let ref_after = -1
    let bl_before = -1
    let bl_after = -1
    meas tran ref_before FIND v(xmacro.xsa{$bit}.ref) AT=$&before
    meas tran ref_after FIND v(xmacro.xsa{$bit}.ref) AT=$&after
    meas tran bl_before FIND v(xmacro.bl$bit) AT=$&before
    meas tran bl_after FIND v(xmacro.bl$bit) AT=$&after
    if ref_after - ref_before gt ref_step
      let ref_step = ref_after - ref_before
    end
    if bl_after - bl_before gt bl_step
      let bl_step = bl_after - bl_before
    end
    if ref_after - const.reference gt ref_sampled
      let ref_sampled = ref_after - const.reference
    end
    if bl_after - const.supply gt bl_released
      let bl_released = bl_after - const.supply
    end

* both inputs just before SAE rises, and the one's fall from the word-line's edge to SAE
    let before_sae = ts$read - 0.1e-9
    let bl_sae = -1
    let ref_sae = -1
    meas tran bl_sae FIND v(xmacro.bl$bit) AT=$&before_sae
    meas tran ref_sae FIND v(xmacro.xsa{$bit}.ref) AT=$&before_sae
    if value$read eq 1
      if bl_sae - ref_sae lt margin_one_before
        let margin_one_before = bl_sae - ref_sae
      end
      let wordline_edge = tw$read
      let bl_edge = -1
      meas tran bl_edge FIND v(xmacro.bl$bit) AT=$&wordline_edge
      if bl_edge - level gt one_fall
        let one_fall = bl_edge - level
      end
    else
      if ref_sae - bl_sae lt margin_zero_before
        let margin_zero_before = ref_sae - bl_sae
      end
    end

* levels of each checkerboard read for REF's place between them
    if $read lt 6
      if value$read eq 1
        if level lt one_at_sae$read
          let one_at_sae$read = level
        end
      else
        if level gt zero_at_sae$read
          let zero_at_sae$read = level
        end
      end
      let ref_level_sae = -1
      meas tran ref_level_sae FIND v(xmacro.xsa{$bit}.ref) AT=$&instant
      let ref_at_sae$read = ref_at_sae$read + ref_level_sae / 16
    end

* margin where the latch node of the winning side falls through VDD/2
    let decision = -1
    if value$read eq 1
      meas tran decision WHEN v(xmacro.xsa{$bit}.lat_bl)=$&half FALL=1 FROM=$&instant
    else
      meas tran decision WHEN v(xmacro.xsa{$bit}.lat_ref)=$&half FALL=1 FROM=$&instant
    end
    if decision lt 0
      let missing = missing + 1
      echo "read: bit $bit took no decision in read $read"
    else
      let bl_level = -1
      let ref_level = -1
      meas tran bl_level FIND v(xmacro.bl$bit) AT=$&decision
      meas tran ref_level FIND v(xmacro.xsa{$bit}.ref) AT=$&decision
      if value$read eq 1
        if bl_level - ref_level lt margin_one
          let margin_one = bl_level - ref_level
        end
      else
        if ref_level - bl_level lt margin_zero
          let margin_zero = ref_level - bl_level
        end
      end
    end

* access, where DOUT toggles
    if value$read ne before$read
      let instant = tw$read
      let edge = -1
      if value$read eq 1
        meas tran edge WHEN v(dout$bit)=$&half RISE=1 FROM=$&instant
      else
        meas tran edge WHEN v(dout$bit)=$&half FALL=1 FROM=$&instant
      end
      if edge lt 0
        let missing = missing + 1
        echo "read: DOUT $bit did not toggle in read $read"
      else
        if edge - instant gt access
          let access = edge - instant
        end
      end
    end
  end
  if one_low - zero_high lt signal
    let signal = one_low - zero_high
  end

* lowest ST of each stored one after its read, until the next access
  let lowest = 10
  if odd eq 1
    meas tran lowest MIN v(xmacro.xcore.xarray_xrow14_xcell{$bit}_st) FROM=$&ts1 TO=$&tn1
    let low_written = 10
    meas tran low_written MIN v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st) FROM=$&ts3 TO=$&tn4
  else
    meas tran lowest MIN v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st) FROM=$&ts2 TO=$&tn2
    let low_written = 10
    meas tran low_written MIN v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st) FROM=$&ts5 TO=$&tn5
  end
  if low_written lt lowest
    let lowest = low_written
  end
  if lowest gt 5
    let missing = missing + 1
    echo "read: no level of the stored ones of bit $bit"
  end
  if lowest lt st_low
    let st_low = lowest
  end
end

* REF's distance from the midpoint of the lowest one and the highest zero of each checkerboard read,
* the largest either way
let ref_distance = 0
foreach read 1 2 3 4 5
  let distance = ref_at_sae$read - (one_at_sae$read + zero_at_sae$read) / 2
  if abs(distance) gt abs(ref_distance)
    let ref_distance = distance
  end
end

* energy of the all-zero read, from the macro's own supply over its eight periods
let read_start = ts6 - 8e-9
let read_end = ts6 + 8e-9
let charge_read = 1
meas tran charge_read INTEG i(vddm) FROM=$&read_start TO=$&read_end

* current that the VRD and VREF sources deliver, averaged over the same read; negative where VRD
* sinks the word-line's charge
let vrd_read = 1
meas tran vrd_read AVG i(vvrd) FROM=$&read_start TO=$&read_end
let vref_read = 1
meas tran vref_read AVG i(vvref) FROM=$&read_start TO=$&read_end

* drop across the supply switch, averaged over the all-zero read and over the first write, each
* from its edge 0 to the next, and its peak over every access
let drop = v(vddm) - v(xmacro.vddp)
let drop_read = -1
meas tran drop_read AVG drop FROM=$&read_start TO=$&read_end
let t_write = -1
meas tran t_write WHEN v(xmacro.wre_int)=$&half RISE=1
if t_write lt 0
  let missing = missing + 1
  echo "read: WRE never rose"
end
let write_start = t_write - 2e-9
let write_end = t_write + 14e-9
let drop_write = -1
meas tran drop_write AVG drop FROM=$&write_start TO=$&write_end
let drop_peak = -1
meas tran drop_peak MAX drop FROM=$&ts1 TO=$&read_end

* A missing crossing leaves the figures unprinted, so the rows that use them fail.
if missing gt 0 or vm lt 0 or charge_read gt 0
  echo "read: $&missing crossings missing; no figures"
else
  let bl_signal_mv = 1e3 * signal
  let margin_one_mv = 1e3 * margin_one
  let margin_zero_mv = 1e3 * margin_zero
  let t_access_ns = 1e9 * access
  let energy_pj = -1e12 * const.supply * charge_read
  let one_start_gap_mv = 1e3 * (vm + 0.12 - const.start_level)
  let st_one_low_mv = 1e3 * (st_low - vm)
  echo "errors = $&errors"
  echo "bl_signal_mv = $&bl_signal_mv"
  echo "margin_one_mv = $&margin_one_mv"
  echo "margin_zero_mv = $&margin_zero_mv"
  echo "t_access_ns = $&t_access_ns"
  echo "energy_pj = $&energy_pj"
  echo "one_start_gap_mv = $&one_start_gap_mv"
  echo "st_one_low_mv = $&st_one_low_mv"
  let vref_kick_mv = 1e3 * vref_kick
  let ref_step_mv = 1e3 * ref_step
  let bl_step_mv = 1e3 * bl_step
  let ref_sampled_mv = 1e3 * ref_sampled
  let bl_released_mv = 1e3 * bl_released
  let one_fall_mv = 1e3 * one_fall
  let ref_distance_mv = 1e3 * ref_distance
  let margin_one_before_mv = 1e3 * margin_one_before
  let margin_zero_before_mv = 1e3 * margin_zero_before
  echo "vref_kick_mv = $&vref_kick_mv"
  echo "ref_step_mv = $&ref_step_mv"
  echo "bl_step_mv = $&bl_step_mv"
  echo "ref_sampled_mv = $&ref_sampled_mv"
  echo "bl_released_mv = $&bl_released_mv"
  echo "one_fall_mv = $&one_fall_mv"
  echo "ref_distance_mv = $&ref_distance_mv"
  echo "margin_one_before_mv = $&margin_one_before_mv"
  echo "margin_zero_before_mv = $&margin_zero_before_mv"
  let i_vrd_read_ua = -1e6 * vrd_read
  echo "i_vrd_read_ua = $&i_vrd_read_ua"
  let i_vref_read_na = -1e9 * vref_read
  echo "i_vref_read_na = $&i_vref_read_na"
  let drop_read_mv = 1e3 * drop_read
  let drop_write_mv = 1e3 * drop_write
  let drop_mean_mv = 1e3 * max(drop_read, drop_write)
  let drop_peak_mv = 1e3 * drop_peak
  echo "drop_read_mv = $&drop_read_mv"
  echo "drop_write_mv = $&drop_write_mv"
  echo "drop_mean_mv = $&drop_mean_mv"
  echo "drop_peak_mv = $&drop_peak_mv"
end
.endc
.end
