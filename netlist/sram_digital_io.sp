* Bench drive and sense between the cosimulated sequencer and the macro
.subckt sram_digital_io
+ SEQ_A3 SEQ_A2 SEQ_A1 SEQ_A0 SEQ_DIN15 SEQ_DIN14 SEQ_DIN13 SEQ_DIN12 SEQ_DIN11 SEQ_DIN10 SEQ_DIN9
+ SEQ_DIN8 SEQ_DIN7 SEQ_DIN6 SEQ_DIN5 SEQ_DIN4 SEQ_DIN3 SEQ_DIN2 SEQ_DIN1 SEQ_DIN0 SEQ_PCH_B
+ SEQ_WLE SEQ_RDE SEQ_WRE SEQ_SAE SEQ_SLP SEQ_ISO
+ A3 A2 A1 A0 DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ PCH_B WLE RDE WRE SAE SLP ISO
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1
+ DOUT0
+ HOST_DOUT15 HOST_DOUT14 HOST_DOUT13 HOST_DOUT12 HOST_DOUT11 HOST_DOUT10 HOST_DOUT9 HOST_DOUT8
+ HOST_DOUT7 HOST_DOUT6 HOST_DOUT5 HOST_DOUT4 HOST_DOUT3 HOST_DOUT2 HOST_DOUT1 HOST_DOUT0
+ VDD VSS

* bridges
* The bridges follow vdd, which must match the supply on VDD. The DOUT bridge
* reads a level between 30 % and 70 % of vdd as unknown, so the host counts it as an error.
.model sram_io_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model sram_io_adc adc_bridge (in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
ADRIVE
+ [ SEQ_A3 SEQ_A2 SEQ_A1 SEQ_A0 SEQ_DIN15 SEQ_DIN14 SEQ_DIN13 SEQ_DIN12 SEQ_DIN11 SEQ_DIN10
+ SEQ_DIN9 SEQ_DIN8 SEQ_DIN7 SEQ_DIN6 SEQ_DIN5 SEQ_DIN4 SEQ_DIN3 SEQ_DIN2 SEQ_DIN1 SEQ_DIN0
+ SEQ_PCH_B SEQ_WLE SEQ_RDE SEQ_WRE SEQ_SAE SEQ_SLP SEQ_ISO ]
+ [ A3_BRIDGE A2_BRIDGE A1_BRIDGE A0_BRIDGE DIN15_BRIDGE DIN14_BRIDGE DIN13_BRIDGE DIN12_BRIDGE
+ DIN11_BRIDGE DIN10_BRIDGE DIN9_BRIDGE DIN8_BRIDGE DIN7_BRIDGE DIN6_BRIDGE DIN5_BRIDGE DIN4_BRIDGE
+ DIN3_BRIDGE DIN2_BRIDGE DIN1_BRIDGE DIN0_BRIDGE PCH_B_BRIDGE WLE_BRIDGE RDE_BRIDGE WRE_BRIDGE
+ SAE_BRIDGE SLP_BRIDGE ISO_BRIDGE ]
+ sram_io_dac
ASENSE
+ [ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1
+ DOUT0 ]
+ [ HOST_DOUT15 HOST_DOUT14 HOST_DOUT13 HOST_DOUT12 HOST_DOUT11 HOST_DOUT10 HOST_DOUT9 HOST_DOUT8
+ HOST_DOUT7 HOST_DOUT6 HOST_DOUT5 HOST_DOUT4 HOST_DOUT3 HOST_DOUT2 HOST_DOUT1 HOST_DOUT0 ]
+ sram_io_adc

* control buffers
XBUF_A3 A3 A3_BRIDGE VDD VSS sg13g2_buf_2
XBUF_A2 A2 A2_BRIDGE VDD VSS sg13g2_buf_2
XBUF_A1 A1 A1_BRIDGE VDD VSS sg13g2_buf_2
XBUF_A0 A0 A0_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN15 DIN15 DIN15_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN14 DIN14 DIN14_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN13 DIN13 DIN13_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN12 DIN12 DIN12_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN11 DIN11 DIN11_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN10 DIN10 DIN10_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN9 DIN9 DIN9_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN8 DIN8 DIN8_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN7 DIN7 DIN7_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN6 DIN6 DIN6_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN5 DIN5 DIN5_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN4 DIN4 DIN4_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN3 DIN3 DIN3_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN2 DIN2 DIN2_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN1 DIN1 DIN1_BRIDGE VDD VSS sg13g2_buf_2
XBUF_DIN0 DIN0 DIN0_BRIDGE VDD VSS sg13g2_buf_2
XBUF_PCH_B PCH_B PCH_B_BRIDGE VDD VSS sg13g2_buf_2
XBUF_WLE WLE WLE_BRIDGE VDD VSS sg13g2_buf_2
XBUF_RDE RDE RDE_BRIDGE VDD VSS sg13g2_buf_2
XBUF_WRE WRE WRE_BRIDGE VDD VSS sg13g2_buf_2
XBUF_SAE SAE SAE_BRIDGE VDD VSS sg13g2_buf_2
XBUF_SLP SLP SLP_BRIDGE VDD VSS sg13g2_buf_2
XBUF_ISO ISO ISO_BRIDGE VDD VSS sg13g2_buf_2
.ends sram_digital_io
