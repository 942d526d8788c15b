* bench drive: supplies, clock and reset, the cosimulated sequencer and host, and the macro
.include netlist/sram_digital_io.sp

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

* sequencer and host, from the image that the deck names as cosim_image
ACOSIM
+ [ seq_clk seq_rst_n host_dout15 host_dout14 host_dout13 host_dout12 host_dout11 host_dout10
+ host_dout9 host_dout8 host_dout7 host_dout6 host_dout5 host_dout4 host_dout3 host_dout2
+ host_dout1 host_dout0 ]
+ [ seq_a3 seq_a2 seq_a1 seq_a0 seq_din15 seq_din14 seq_din13 seq_din12 seq_din11 seq_din10
+ seq_din9 seq_din8 seq_din7 seq_din6 seq_din5 seq_din4 seq_din3 seq_din2 seq_din1 seq_din0
+ seq_pch_b seq_wle seq_rde seq_wre seq_sae seq_ready seq_done seq_errors7 seq_errors6 seq_errors5
+ seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0 ]
+ cosim_image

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

* status readout
.model status_dac dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ASTATUS [seq_done seq_errors7 seq_errors6 seq_errors5 seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0]
+ [done errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0] status_dac

