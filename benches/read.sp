* read: word 15 written with ones and read, then with zeros and read, on a zero background
.include netlist/sram_digital_io.sp
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/macro_start.sp

.csparam supply={vdd}
.csparam read_level={vrd}

* supplies: the macro's own, and the bench's for the clock, bridges and drivers
VDDM vddm 0 {vdd}
VDD vdd 0 {vdd}
VSS vss 0 0

* read level and reference through their source impedance
VVRD vrd_source 0 {vrd}
RVRD vrd_source vrd 1.5k
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* clock and reset
VCLK clk_source 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
RCLK clk_source clk 1k
XCLK_LOAD clk 0 cparasitic c=5f
VRST rst_source 0 pwl(0 0 4n 0 4.05n {vdd})
RRST rst_source rst_n 1k
XRST_LOAD rst_n 0 cparasitic c=5f
* One threshold keeps unknown states off the clock, where they would count as extra edges.
.model bench_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ACLOCK [clk rst_n] [seq_clk seq_rst_n] bench_adc

* sequencer and host
* The image is named from the project root, which the control section makes the working folder.
.model cosim_read d_cosim simulation="ivlng" sim_args=["build/cosim/read/cosim_top.vvp"] delay=100p
ACOSIM
+ [ seq_clk seq_rst_n host_dout15 host_dout14 host_dout13 host_dout12 host_dout11 host_dout10
+ host_dout9 host_dout8 host_dout7 host_dout6 host_dout5 host_dout4 host_dout3 host_dout2
+ host_dout1 host_dout0 ]
+ [ seq_a3 seq_a2 seq_a1 seq_a0 seq_din15 seq_din14 seq_din13 seq_din12 seq_din11 seq_din10
+ seq_din9 seq_din8 seq_din7 seq_din6 seq_din5 seq_din4 seq_din3 seq_din2 seq_din1 seq_din0
+ seq_pch_b seq_wle seq_rde seq_wre seq_sae seq_ready seq_done seq_errors7 seq_errors6 seq_errors5
+ seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0 ]
+ cosim_read

* drive and sense
XIO
+ seq_a3 seq_a2 seq_a1 seq_a0 seq_din15 seq_din14 seq_din13 seq_din12 seq_din11 seq_din10 seq_din9
+ seq_din8 seq_din7 seq_din6 seq_din5 seq_din4 seq_din3 seq_din2 seq_din1 seq_din0 seq_pch_b
+ seq_wle seq_rde seq_wre seq_sae
+ a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pch_b wle rde wre sae
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ host_dout15 host_dout14 host_dout13 host_dout12 host_dout11 host_dout10 host_dout9 host_dout8
+ host_dout7 host_dout6 host_dout5 host_dout4 host_dout3 host_dout2 host_dout1 host_dout0
+ vdd vss sram_digital_io

* macro
Xmacro a3 a2 a1 a0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ pch_b wle rde wre sae vrd vref vddm vss sram_macro

.control
setcs project = "$ROOT"
cd $project
save v(xmacro.wl15) v(xmacro.sae_int) i(vddm)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.bl$bit) v(xmacro.xsa$bit.ref) v(dout$bit)
end
tran 10p 76n

* sense instants and word-line edges of the two reads
let level_sense = const.supply / 2
let level_wordline = (const.supply + const.read_level) / 2
meas tran t_sense_one WHEN v(xmacro.sae_int)=$&level_sense RISE=1
meas tran t_sense_zero WHEN v(xmacro.sae_int)=$&level_sense RISE=2
meas tran t_word_one WHEN v(xmacro.wl15)=$&level_wordline FALL=2
meas tran t_word_zero WHEN v(xmacro.wl15)=$&level_wordline FALL=4

* per column: bit-line signal, sense margins and access
let signal = 10
let margin_one = 10
let margin_zero = 10
let access = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  unlet bl_one bl_zero ref_one ref_zero dout_one dout_zero
  meas tran bl_one FIND v(xmacro.bl$bit) AT=$&t_sense_one
  meas tran bl_zero FIND v(xmacro.bl$bit) AT=$&t_sense_zero
  meas tran ref_one FIND v(xmacro.xsa$bit.ref) AT=$&t_sense_one
  meas tran ref_zero FIND v(xmacro.xsa$bit.ref) AT=$&t_sense_zero
  meas tran dout_one WHEN v(dout$bit)=$&level_sense RISE=1 FROM=$&t_word_one
  meas tran dout_zero WHEN v(dout$bit)=$&level_sense FALL=1 FROM=$&t_word_zero
  let value = bl_one - bl_zero
  if value < signal
    let signal = value
  end
  let value = bl_one - ref_one
  if value < margin_one
    let margin_one = value
  end
  let value = ref_zero - bl_zero
  if value < margin_zero
    let margin_zero = value
  end
  let value = dout_one - t_word_one
  if value > access
    let access = value
  end
  let value = dout_zero - t_word_zero
  if value > access
    let access = value
  end
end

* energy of the all-zero read, from the macro's own supply over its eight periods
let read_start = t_sense_zero - 8e-9
let read_end = t_sense_zero + 8e-9
meas tran charge_read INTEG i(vddm) FROM=$&read_start TO=$&read_end

let bl_signal_mv = 1e3 * signal
let margin_one_mv = 1e3 * margin_one
let margin_zero_mv = 1e3 * margin_zero
let t_access_ns = 1e9 * access
let energy_pj = -1e12 * const.supply * charge_read
echo "bl_signal_mv = $&bl_signal_mv"
echo "margin_one_mv = $&margin_one_mv"
echo "margin_zero_mv = $&margin_zero_mv"
echo "t_access_ns = $&t_access_ns"
echo "energy_pj = $&energy_pj"
.endc
.end
