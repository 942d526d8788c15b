* write: ones written into word 15 through the write drivers, and the peak of the written level
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/macro_start.sp
.option klu

* supplies: the macro's own, and the bench's for its drivers
VDDM vddm 0 {vdd}
VDD vdd 0 {vdd}
VSS vss 0 0

* read level and reference through their source impedance
VVRD vrd_source 0 {vrd}
RVRD vrd_source vrd 1.5k
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* one write access, edges 2 ns apart from edge 0 at 0 ns
VPCH pch_source 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)
VWRE wre_source 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
VWLE wle_source 0 pwl(0 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0)
VHIGH high_source 0 {vdd}
VLOW low_source 0 0
XBUF_PCH pch_b pch_source vdd vss sg13g2_buf_2
XBUF_WRE wre wre_source vdd vss sg13g2_buf_2
XBUF_WLE wle wle_source vdd vss sg13g2_buf_2
XBUF_RDE rde low_source vdd vss sg13g2_buf_2
XBUF_SAE sae low_source vdd vss sg13g2_buf_2
XBUF_SLP slp low_source vdd vss sg13g2_buf_2
XBUF_ISO iso low_source vdd vss sg13g2_buf_2
XBUF_HIGH high high_source vdd vss sg13g2_buf_2
XBUF_LOW low low_source vdd vss sg13g2_buf_2

* macro, address 15 and data all ones
Xmacro high high high high
+ high high high high high high high high high high high high high high high high
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ pch_b wle rde wre sae slp iso vrd vref vddm vss sram_macro

.csparam supply={vdd}

.control
save v(xmacro.wl15)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st)
end
tran 50p 20n

let half = const.supply / 2
let t_release = -1
meas tran t_release WHEN v(xmacro.wl15)=$&half RISE=1

* peak and end level of the written ones
let peak = 0
let end_low = 10
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level MAX v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st) FROM=4n TO=20n
  if level > peak
    let peak = level
  end
  let level = 10
  meas tran level FIND v(xmacro.xcore.xarray_xrow15_xcell{$bit}_st) AT=20n
  if level < end_low
    let end_low = level
  end
end

if t_release < 0 | peak <= 0 | end_low > 5
  echo "write: the word-line never returned or no written level was found; no figures"
else
  let st_peak_v = peak
  let st_end_low_v = end_low
  echo "st_peak_v = $&st_peak_v"
  echo "st_end_low_v = $&st_end_low_v"
end
.endc
.end
