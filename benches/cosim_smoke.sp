Cosimulated sequencer driving the macro's control inputs through the bench interface
.include netlist/sram_digital_io.sp

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and reset
VCLK clk_source 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
RCLK clk_source clk 1k
XCLK_LOAD clk 0 cparasitic c=5f
VRST rst_source 0 pwl(0 0 4n 0 4.05n {vdd})
RRST rst_source rst_n 1k
XRST_LOAD rst_n 0 cparasitic c=5f
* A single threshold keeps unknown states off the clock, where they would count as extra edges.
.model bench_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ACLOCK [clk rst_n] [seq_clk seq_rst_n] bench_adc

* sequencer and host
* The image is named from the project root. The control section makes that the working folder
* before the run, from ROOT in the environment or as written into the deck at sign-off.
.model cosim_func d_cosim simulation="ivlng" sim_args=["build/cosim/func/cosim_top.vvp"] delay=100p
ACOSIM
+ [ seq_clk seq_rst_n host_dout15 host_dout14 host_dout13 host_dout12 host_dout11 host_dout10
+ host_dout9 host_dout8 host_dout7 host_dout6 host_dout5 host_dout4 host_dout3 host_dout2
+ host_dout1 host_dout0 ]
+ [ seq_a3 seq_a2 seq_a1 seq_a0 seq_din15 seq_din14 seq_din13 seq_din12 seq_din11 seq_din10
+ seq_din9 seq_din8 seq_din7 seq_din6 seq_din5 seq_din4 seq_din3 seq_din2 seq_din1 seq_din0
+ seq_pch_b seq_wle seq_rde seq_wre seq_sae seq_ready seq_done seq_errors7 seq_errors6 seq_errors5
+ seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0 ]
+ cosim_func

* drive and sense
* DOUT reads the buffered DIN lines back. The host then finds 32 wrong bits, from the two
* reads that follow a write of the other pattern to the other word.
XIO
+ seq_a3 seq_a2 seq_a1 seq_a0 seq_din15 seq_din14 seq_din13 seq_din12 seq_din11 seq_din10 seq_din9
+ seq_din8 seq_din7 seq_din6 seq_din5 seq_din4 seq_din3 seq_din2 seq_din1 seq_din0 seq_pch_b
+ seq_wle seq_rde seq_wre seq_sae
+ a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pch_b wle rde wre sae
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ host_dout15 host_dout14 host_dout13 host_dout12 host_dout11 host_dout10 host_dout9 host_dout8
+ host_dout7 host_dout6 host_dout5 host_dout4 host_dout3 host_dout2 host_dout1 host_dout0
+ vdd vss sram_digital_io

* macro input loads
XLOAD_A3 a3 0 cparasitic c=20f
XLOAD_A2 a2 0 cparasitic c=20f
XLOAD_A1 a1 0 cparasitic c=20f
XLOAD_A0 a0 0 cparasitic c=20f
XLOAD_DIN15 din15 0 cparasitic c=20f
XLOAD_DIN14 din14 0 cparasitic c=20f
XLOAD_DIN13 din13 0 cparasitic c=20f
XLOAD_DIN12 din12 0 cparasitic c=20f
XLOAD_DIN11 din11 0 cparasitic c=20f
XLOAD_DIN10 din10 0 cparasitic c=20f
XLOAD_DIN9 din9 0 cparasitic c=20f
XLOAD_DIN8 din8 0 cparasitic c=20f
XLOAD_DIN7 din7 0 cparasitic c=20f
XLOAD_DIN6 din6 0 cparasitic c=20f
XLOAD_DIN5 din5 0 cparasitic c=20f
XLOAD_DIN4 din4 0 cparasitic c=20f
XLOAD_DIN3 din3 0 cparasitic c=20f
XLOAD_DIN2 din2 0 cparasitic c=20f
XLOAD_DIN1 din1 0 cparasitic c=20f
XLOAD_DIN0 din0 0 cparasitic c=20f
XLOAD_PCH_B pch_b 0 cparasitic c=20f
XLOAD_WLE wle 0 cparasitic c=20f
XLOAD_RDE rde 0 cparasitic c=20f
XLOAD_WRE wre 0 cparasitic c=20f
XLOAD_SAE sae 0 cparasitic c=20f

* status readout
.model status_dac dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ASTATUS [seq_done seq_errors7 seq_errors6 seq_errors5 seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0]
+ [done errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0] status_dac

* timing on the buffered controls
.meas tran wle_to_sae trig v(wle) val='vdd/2' rise=2 targ v(sae) val='vdd/2' rise=1
.meas tran pch_b_to_wle trig v(pch_b) val='vdd/2' rise=2 targ v(wle) val='vdd/2' rise=2
.meas tran wle_to_wre_fall trig v(wle) val='vdd/2' fall=1 targ v(wre) val='vdd/2' fall=1

* result
.save v(wle) v(sae) v(pch_b) v(wre) v(done) v(errors7) v(errors6) v(errors5) v(errors4)
+ v(errors3) v(errors2) v(errors1) v(errors0)
.tran 10p 206n
* The error bits are read on DONE's edge, so every one of them fails if DONE never rises.
.meas tran done_level find v(done) at=205n
.meas tran done param='done_level > vdd/2'
.meas tran errors_bit0 find v(errors0) when v(done)='vdd/2' rise=1
.meas tran errors_bit1 find v(errors1) when v(done)='vdd/2' rise=1
.meas tran errors_bit2 find v(errors2) when v(done)='vdd/2' rise=1
.meas tran errors_bit3 find v(errors3) when v(done)='vdd/2' rise=1
.meas tran errors_bit4 find v(errors4) when v(done)='vdd/2' rise=1
.meas tran errors_bit5 find v(errors5) when v(done)='vdd/2' rise=1
.meas tran errors_bit6 find v(errors6) when v(done)='vdd/2' rise=1
.meas tran errors_bit7 find v(errors7) when v(done)='vdd/2' rise=1
.meas tran errors param='1*(errors_bit0 > vdd/2) + 2*(errors_bit1 > vdd/2) + 4*(errors_bit2 > vdd/2) + 8*(errors_bit3 > vdd/2) + 16*(errors_bit4 > vdd/2) + 32*(errors_bit5 > vdd/2) + 64*(errors_bit6 > vdd/2) + 128*(errors_bit7 > vdd/2)'

.control
setcs project = "$ROOT"
cd $project
.endc
.end
