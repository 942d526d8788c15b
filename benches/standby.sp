* standby: the idle macro on a zero background, and a lone core beside it for the array's share
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/macro_start.sp
.option klu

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

* idle inputs through kit buffers, as the sequencer leaves them after reset
* Precharge is on, every enable is low, and the address and data are zero.
VLOW low_source 0 0
XBUF_PCH pch_b low_source vdd vss sg13g2_buf_2
XBUF_WLE wle low_source vdd vss sg13g2_buf_2
XBUF_RDE rde low_source vdd vss sg13g2_buf_2
XBUF_WRE wre low_source vdd vss sg13g2_buf_2
XBUF_SAE sae low_source vdd vss sg13g2_buf_2
XBUF_ADDRESS address low_source vdd vss sg13g2_buf_2
XBUF_DATA data low_source vdd vss sg13g2_buf_2

* macro
Xmacro address address address address
+ data data data data data data data data data data data data data data data data
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ pch_b wle rde wre sae vrd vref vddm vss sram_macro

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

* lone core in the same idle state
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
save i(vddm) i(vddc) i(vvrd) i(vvref)
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xalone.xarray_xrow{$word}_xcell{$bit}_st)
  end
end

* Leakage settles over microseconds on floating stack and tail nodes, so the current is
* averaged over the last microsecond of 10 us, and the microsecond before 5 us shows the drift.
tran 10n 10u 0 200n

* The lone core starts from the operating point, which has every cell at zero. A cell found
* anywhere else would change the array's share, so every storage node is counted.
let ones = 0
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = v(xalone.xarray_xrow{$word}_xcell{$bit}_st)
    if level[length(level) - 1] > 0.1 * const.supply
      let ones = ones + 1
    end
  end
end
echo "alone_not_zero = $&ones"

meas tran macro_late avg i(vddm) from=9u to=10u
meas tran macro_early avg i(vddm) from=4u to=5u
meas tran array_late avg i(vddc) from=9u to=10u
meas tran array_early avg i(vddc) from=4u to=5u
meas tran vrd_late avg i(vvrd) from=9u to=10u
meas tran vref_late avg i(vvref) from=9u to=10u

* current out of the macro's VRD and VREF pins, positive into the sources
let i_macro_na = -1e9 * macro_late
let i_vrd_na = 1e9 * vrd_late
let i_vref_na = 1e9 * vref_late
let p_macro_nw = i_macro_na * const.supply
let drift_macro_pct = 100 * (macro_late - macro_early) / macro_late
echo "i_macro_na = $&i_macro_na"
echo "i_vrd_na = $&i_vrd_na"
echo "i_vref_na = $&i_vref_na"
echo "p_macro_nw = $&p_macro_nw"
echo "drift_macro_pct = $&drift_macro_pct"

* The split is left unprinted when the lone core is not in the macro's state.
if ones = 0
  let i_array_na = -1e9 * array_late
  let i_periphery_na = i_macro_na - i_array_na
  let drift_array_pct = 100 * (array_late - array_early) / array_late
  echo "i_array_na = $&i_array_na"
  echo "i_periphery_na = $&i_periphery_na"
  echo "drift_array_pct = $&drift_array_pct"
end
.endc
.end
