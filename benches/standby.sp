* standby: idle and sleep current of the macro on a zero and a one background, each share apart
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/standby_start.sp
.option klu

.param background=0

* supplies: the macro's own, the lone core's, and the bench's for its drivers
VDDM vddm 0 {vdd}
VDDC vddc 0 {vdd}
VDD vdd 0 {vdd}
VSS vss 0 0

* read level and reference through their source impedance
VVRD vrd_source 0 {vrd}
RVRD vrd_source vrd 1.5k
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* idle inputs through kit buffers, as the sequencer leaves them
* Precharge is on, every enable is low, and the address and data are zero. The macro idles for
* 10 us and then sleeps, ISO rising an edge before SLP. The idle corners of the ISO source are
* there, as are the late corners of the SLP source, to put time points at the ends of the windows.
VLOW low_source 0 0
VISO iso_source 0 pwl(0 0 4u 0 5u 0 9u 0 10u 0 10.00005u {vdd})
VSLP slp_source 0 pwl(0 0 10.002u 0 10.00205u {vdd} 290u {vdd} 300u {vdd} 390u {vdd} 400u {vdd})
XBUF_PCH pch_b low_source vdd vss sg13g2_buf_2
XBUF_WLE wle low_source vdd vss sg13g2_buf_2
XBUF_RDE rde low_source vdd vss sg13g2_buf_2
XBUF_WRE wre low_source vdd vss sg13g2_buf_2
XBUF_SAE sae low_source vdd vss sg13g2_buf_2
XBUF_SLP slp slp_source vdd vss sg13g2_buf_2
XBUF_ISO iso iso_source vdd vss sg13g2_buf_2
XBUF_ADDRESS address low_source vdd vss sg13g2_buf_2
XBUF_DATA data low_source vdd vss sg13g2_buf_2

* macro
Xmacro address address address address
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

* lone core in the same state
* The macro has a single VDD pin, so the array's share of its current is taken from this copy on
* its own supply, and the periphery's share is the macro's total less the array's.
* Its word-lines are parked at VDD through about the on-resistance of the driver's pull-up, its
* precharge gate is held low, and its bit-lines see only its own precharge devices.
Xalone wlc15 wlc14 wlc13 wlc12 wlc11 wlc10 wlc9 wlc8 wlc7 wlc6 wlc5 wlc4 wlc3 wlc2 wlc1 wlc0
+ blc15 blc14 blc13 blc12 blc11 blc10 blc9 blc8 blc7 blc6 blc5 blc4 blc3 blc2 blc1 blc0
+ pchc vddc vss sram_core
RWLC15 vddc wlc15 2k
RWLC14 vddc wlc14 2k
RWLC13 vddc wlc13 2k
RWLC12 vddc wlc12 2k
RWLC11 vddc wlc11 2k
RWLC10 vddc wlc10 2k
RWLC9 vddc wlc9 2k
RWLC8 vddc wlc8 2k
RWLC7 vddc wlc7 2k
RWLC6 vddc wlc6 2k
RWLC5 vddc wlc5 2k
RWLC4 vddc wlc4 2k
RWLC3 vddc wlc3 2k
RWLC2 vddc wlc2 2k
RWLC1 vddc wlc1 2k
RWLC0 vddc wlc0 2k
RPCHC pchc vss 1k

.csparam supply={vdd}

.control
set figures_missing = 0
set alone_wrong = 0
set drift_worst = 0
set array_sum = 0
set periphery_share_worst = 0
set switch_share_worst = 0

* the devices whose currents are the shares, named once for the saves and the measures
set indices = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set switch_sections = ( switch )
set lv_stages = ( iso_int_p dummy_gate_p )
set hv_stages = ( iso_b_p slp_b_p gate_p )

* One run for each background. Each starts from an operating point of the idle macro, with the cells
* held by .ic, idles for 10 us and then sleeps to 400 us. An operating point of the sleeping macro
* is singular when cold, where VDDP's nodes are held by femtoamperes, and a cold rail takes far longer
* than the run to fall, so its figures are those of a rail still near VDD. Hot, VDDP is down within
* the first hundred microseconds.
foreach background 0 1
  alterparam background = $background
  reset

* A reset drops the saved list, so it is given again for each run. The share currents are each
* the current into the terminal named: the switch's drain current flows into VDDP, each stack's top
* drain current is what leaves WL or BL, and each buffer's PMOS source current is what its stage
* draws from VDD.
  save i(vddm) i(vddc) i(vvrd) i(vvref) v(xmacro.vddp) v(xmacro.vrd_int)
  foreach section $switch_sections
    save @n.xmacro.xsleep.x{$section}.nsg13_hv_pmos[ide]
  end
  foreach stage $lv_stages
    save @n.xmacro.xsleep.x{$stage}.nsg13_lv_pmos[ise]
  end
  foreach stage $hv_stages
    save @n.xmacro.xsleep.x{$stage}.nsg13_hv_pmos[ise]
  end
  foreach index $indices
    save @n.xmacro.xwldrv{$index}.xndn.nsg13_lv_nmos[ide] @n.xmacro.xwdrv{$index}.xgate_n.nsg13_lv_nmos[ide]
    foreach bit $indices
      save v(xalone.xarray_xrow{$index}_xcell{$bit}_st)
    end
  end
  tran 10n 400u 0 1u

  if $background = 0
    set state = zero
  else
    set state = one
  end

* The lone core must hold the macro's background, or the array's share is wrong.
  let wrong = 0
  foreach word $indices
    foreach bit $indices
      let level = v(xalone.xarray_xrow{$word}_xcell{$bit}_st)
      let final = level[length(level) - 1]
      if $background = 0
        if final > 0.1 * const.supply
          let wrong = wrong + 1
        end
      else
        if final < 0.5 * const.supply
          let wrong = wrong + 1
        end
      end
    end
  end
  echo "alone_wrong_{$state} = $&wrong"
  if wrong > 0
    set figures_missing = 1
    let alone_wrong = $alone_wrong + wrong
    set alone_wrong = "$&alone_wrong"
  end

* Each current is the mean over a window at the end of its phase; the window 100 us earlier in the
* sleep, and the one 5 us earlier when idle, show the drift. Pin currents are those drawn from the
* VRD and VREF sources: a pin that returns current to its source passes on current drawn from VDD,
* which the total already holds, so it counts as none. The sleep phase comes last, so its figures
* are the ones that the shares below use.
  foreach phase 0 1
    if $phase = 0
      set name = idle
      set late_from = 9u
      set late_to = 10u
      set early_from = 4u
      set early_to = 5u
    else
      set name = sleep
      set late_from = 390u
      set late_to = 400u
      set early_from = 290u
      set early_to = 300u
    end
    meas tran late avg i(vddm) from=$late_from to=$late_to
    meas tran early avg i(vddm) from=$early_from to=$early_to
    meas tran array avg i(vddc) from=$late_from to=$late_to
    meas tran vrd_pin avg i(vvrd) from=$late_from to=$late_to
    meas tran vref_pin avg i(vvref) from=$late_from to=$late_to
    let i_total_na = -1e9 * late
    let i_array_na = -1e9 * array
    let i_vrd_pin_na = -1e9 * vrd_pin
    let i_vref_pin_na = -1e9 * vref_pin
    let i_pins_na = (i_vrd_pin_na + abs(i_vrd_pin_na)) / 2 + (i_vref_pin_na + abs(i_vref_pin_na)) / 2
    let i_periphery_na = i_total_na - i_array_na + i_pins_na
    let periphery_pct = 100 * i_periphery_na / i_array_na
    let drift_pct = 100 * abs(late - early) / abs(late)
    echo "i_total_{$name}_{$state}_na = $&i_total_na"
    echo "i_array_{$name}_{$state}_na = $&i_array_na"
    echo "i_periphery_{$name}_{$state}_na = $&i_periphery_na"
    echo "i_vrd_pin_{$name}_{$state}_na = $&i_vrd_pin_na"
    echo "i_vref_pin_{$name}_{$state}_na = $&i_vref_pin_na"
    echo "periphery_{$name}_{$state}_pct = $&periphery_pct"
    echo "drift_{$name}_{$state}_pct = $&drift_pct"
    if drift_pct gt $drift_worst
      set drift_worst = "$&drift_pct"
    end
  end
  meas tran vddp_end find v(xmacro.vddp) at=400u
  meas tran vrd_internal_end find v(xmacro.vrd_int) at=400u
  let vddp_mv = 1e3 * vddp_end
  let vrd_internal_mv = 1e3 * vrd_internal_end
  echo "vddp_sleep_{$state}_mv = $&vddp_mv"
  echo "vrd_internal_sleep_{$state}_mv = $&vrd_internal_mv"

* shares of the periphery in sleep, each against the array
  let i_switch_na = 0
  foreach section $switch_sections
    meas tran section_current avg @n.xmacro.xsleep.x{$section}.nsg13_hv_pmos[ide] from=$late_from to=$late_to
    let i_switch_na = i_switch_na + 1e9 * abs(section_current)
  end
  let i_stacks_na = 0
  foreach index $indices
    meas tran wl_stack avg @n.xmacro.xwldrv{$index}.xndn.nsg13_lv_nmos[ide] from=$late_from to=$late_to
    meas tran bl_stack avg @n.xmacro.xwdrv{$index}.xgate_n.nsg13_lv_nmos[ide] from=$late_from to=$late_to
    let i_stacks_na = i_stacks_na + 1e9 * (abs(wl_stack) + abs(bl_stack))
  end
  let i_buffers_na = 0
  foreach stage $lv_stages
    meas tran stage_current avg @n.xmacro.xsleep.x{$stage}.nsg13_lv_pmos[ise] from=$late_from to=$late_to
    let i_buffers_na = i_buffers_na + 1e9 * abs(stage_current)
  end
  foreach stage $hv_stages
    meas tran stage_current avg @n.xmacro.xsleep.x{$stage}.nsg13_hv_pmos[ise] from=$late_from to=$late_to
    let i_buffers_na = i_buffers_na + 1e9 * abs(stage_current)
  end
  let i_rest_na = i_periphery_na - i_switch_na - i_stacks_na - i_buffers_na - i_pins_na
  let switch_pct = 100 * i_switch_na / i_array_na
  let stacks_pct = 100 * i_stacks_na / i_array_na
  let buffers_pct = 100 * i_buffers_na / i_array_na
  let pins_pct = 100 * i_pins_na / i_array_na
  let rest_pct = 100 * i_rest_na / i_array_na
  echo "switch_sleep_{$state}_pct = $&switch_pct"
  echo "stacks_sleep_{$state}_pct = $&stacks_pct"
  echo "buffers_sleep_{$state}_pct = $&buffers_pct"
  echo "pins_sleep_{$state}_pct = $&pins_pct"
  echo "rest_sleep_{$state}_pct = $&rest_pct"
  echo "i_switch_sleep_{$state}_na = $&i_switch_na"
  echo "i_stacks_sleep_{$state}_na = $&i_stacks_na"
  echo "i_buffers_sleep_{$state}_na = $&i_buffers_na"
  echo "i_pins_sleep_{$state}_na = $&i_pins_na"
  echo "i_rest_sleep_{$state}_na = $&i_rest_na"
  let array_sum = $array_sum + i_array_na
  set array_sum = "$&array_sum"
  if $background = 0 or periphery_pct gt $periphery_share_worst
    set periphery_share_worst = "$&periphery_pct"
  end
  if $background = 0 or switch_pct gt $switch_share_worst
    set switch_share_worst = "$&switch_pct"
  end
end

echo "alone_wrong_cells = $alone_wrong"

* The periphery's and the switch's sleep shares, each against the array's own current on the same
* background, from the worse background. A one background draws about half a zero background's array
* current while the periphery draws the same on both, so a mean of the two would understate it. Left
* unprinted when a lone core was off the macro's background.
if $figures_missing = 0
  let i_array_sleep_mean_na = $array_sum / 2
  echo "i_array_sleep_mean_na = $&i_array_sleep_mean_na"
  echo "sleep_periphery_pct = $periphery_share_worst"
  echo "sleep_switch_pct = $switch_share_worst"
  echo "drift_worst_pct = $drift_worst"
end
.endc
.end
