* bench host: the cosimulated sequencer and host, their bridges and drivers, and the macro
.include netlist/sram_digital_io.sp

* clock and reset into the cosimulation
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
+ seq_pch_b seq_wle seq_rde seq_wre seq_sae seq_slp seq_iso seq_ready seq_done seq_errors7 seq_errors6 seq_errors5
+ seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0 ]
+ cosim_image

* drive and sense
XIO
+ seq_a3 seq_a2 seq_a1 seq_a0 seq_din15 seq_din14 seq_din13 seq_din12 seq_din11 seq_din10 seq_din9
+ seq_din8 seq_din7 seq_din6 seq_din5 seq_din4 seq_din3 seq_din2 seq_din1 seq_din0 seq_pch_b
+ seq_wle seq_rde seq_wre seq_sae seq_slp seq_iso
+ a3 a2 a1 a0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pch_b wle rde wre sae slp iso
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ host_dout15 host_dout14 host_dout13 host_dout12 host_dout11 host_dout10 host_dout9 host_dout8
+ host_dout7 host_dout6 host_dout5 host_dout4 host_dout3 host_dout2 host_dout1 host_dout0
+ vdd vss sram_digital_io

* macro
Xmacro a3 a2 a1 a0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ pch_b wle rde wre sae slp iso vrd vref vddm vss sram_macro

* status readout
.model status_dac dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
ASTATUS [seq_done seq_errors7 seq_errors6 seq_errors5 seq_errors4 seq_errors3 seq_errors2 seq_errors1 seq_errors0]
+ [done errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0] status_dac

