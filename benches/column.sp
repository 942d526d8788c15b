* column: bit-line signal of the farthest cell through the core, and the column's capacitance
.include netlist/sram_sa.sp
.include netlist/sram_wdrv.sp
.include benches/levels.sp

* supplies: the core, sense amplifier and write driver share VDD, the bench's drivers have their own
VCORE vdd_core 0 {vdd}
VBENCH vdd_bench 0 {vdd}
VWL vdd_wl 0 {vdd}

* word-lines through 2 kOhm of source resistance
* Word 15 falls to the read level at edge 2 (6 ns) and returns at edge 4, the others stay at VDD.
VWL15 wl15_source 0 pwl(0 {vdd} 6n {vdd} 6.1n {vrd} 10n {vrd} 10.1n {vdd})
RWL15 wl15_source wl15 2k
RWL14 vdd_wl wl14 2k
RWL13 vdd_wl wl13 2k
RWL12 vdd_wl wl12 2k
RWL11 vdd_wl wl11 2k
RWL10 vdd_wl wl10 2k
RWL9 vdd_wl wl9 2k
RWL8 vdd_wl wl8 2k
RWL7 vdd_wl wl7 2k
RWL6 vdd_wl wl6 2k
RWL5 vdd_wl wl5 2k
RWL4 vdd_wl wl4 2k
RWL3 vdd_wl wl3 2k
RWL2 vdd_wl wl2 2k
RWL1 vdd_wl wl1 2k
RWL0 vdd_wl wl0 2k

* precharge off at edge 1 and on at edge 6, then off again from 16 ns for the capacitance
VPCH pch_source 0 pwl(0 0 4n 0 4.1n {vdd} 14n {vdd} 14.1n 0 16n 0 16.1n {vdd})
XPCH pch_b pch_source vdd_bench 0 sg13g2_buf_4

* sense enable at edge 4, write driver held off, reference through its source impedance
VSAE sae_source 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
XSAE sae sae_source vdd_bench 0 sg13g2_buf_2
XWRE wre vdd_bench 0 sg13g2_tielo
XDIN din vdd_bench 0 sg13g2_tielo
VVREF vref_source 0 {vref}
RVREF vref_source vref 2k

* core, with the sense amplifier and write driver on column 15
Xcore wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 pch_b vdd_core 0 sram_core
Xsa bl15 vref pch_b sae dout 0 0 vdd_core vdd_core vdd_core 0 sram_sa
Xwdrv din wre bl15 vdd_core vdd_core vdd_core 0 sram_wdrv
Xnext dout_b dout vdd_bench 0 sg13g2_inv_1

* known charge into the floating bit-lines 15 and 0 and the reference node of column 15, with precharge off
* and every word-line at VDD
.param icap=2u
ICAP15 bl15 0 pulse(0 {icap} 17n 100p 100p 2n 1)
ICAP0 bl0 0 pulse(0 {icap} 17n 100p 100p 2n 1)
ICAPREF xsa.ref 0 pulse(0 {icap} 17n 100p 100p 2n 1)

* cell states: word 15 of column 15 holds state, the rest of its column the other value, all else zero
* A one starts at 0.48 VDD + 120 mV, under V_M + 120 mV at every corner, as a one that has sagged in
* standby as far as the hold row allows. The sense latch starts on the value opposite to the one read.
.param state=1
.param one_start={0.48*vdd + 0.12}
.ic v(xcore.xarray.xrow0.xcell0.st)=0 v(xcore.xarray.xrow0.xcell0.stb)={vdd} v(xcore.xarray.xrow0.xcell1.st)=0 v(xcore.xarray.xrow0.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell2.st)=0 v(xcore.xarray.xrow0.xcell2.stb)={vdd} v(xcore.xarray.xrow0.xcell3.st)=0 v(xcore.xarray.xrow0.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell4.st)=0 v(xcore.xarray.xrow0.xcell4.stb)={vdd} v(xcore.xarray.xrow0.xcell5.st)=0 v(xcore.xarray.xrow0.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell6.st)=0 v(xcore.xarray.xrow0.xcell6.stb)={vdd} v(xcore.xarray.xrow0.xcell7.st)=0 v(xcore.xarray.xrow0.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell8.st)=0 v(xcore.xarray.xrow0.xcell8.stb)={vdd} v(xcore.xarray.xrow0.xcell9.st)=0 v(xcore.xarray.xrow0.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell10.st)=0 v(xcore.xarray.xrow0.xcell10.stb)={vdd} v(xcore.xarray.xrow0.xcell11.st)=0 v(xcore.xarray.xrow0.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell12.st)=0 v(xcore.xarray.xrow0.xcell12.stb)={vdd} v(xcore.xarray.xrow0.xcell13.st)=0 v(xcore.xarray.xrow0.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow0.xcell14.st)=0 v(xcore.xarray.xrow0.xcell14.stb)={vdd} v(xcore.xarray.xrow0.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow0.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow1.xcell0.st)=0 v(xcore.xarray.xrow1.xcell0.stb)={vdd} v(xcore.xarray.xrow1.xcell1.st)=0 v(xcore.xarray.xrow1.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell2.st)=0 v(xcore.xarray.xrow1.xcell2.stb)={vdd} v(xcore.xarray.xrow1.xcell3.st)=0 v(xcore.xarray.xrow1.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell4.st)=0 v(xcore.xarray.xrow1.xcell4.stb)={vdd} v(xcore.xarray.xrow1.xcell5.st)=0 v(xcore.xarray.xrow1.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell6.st)=0 v(xcore.xarray.xrow1.xcell6.stb)={vdd} v(xcore.xarray.xrow1.xcell7.st)=0 v(xcore.xarray.xrow1.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell8.st)=0 v(xcore.xarray.xrow1.xcell8.stb)={vdd} v(xcore.xarray.xrow1.xcell9.st)=0 v(xcore.xarray.xrow1.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell10.st)=0 v(xcore.xarray.xrow1.xcell10.stb)={vdd} v(xcore.xarray.xrow1.xcell11.st)=0 v(xcore.xarray.xrow1.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell12.st)=0 v(xcore.xarray.xrow1.xcell12.stb)={vdd} v(xcore.xarray.xrow1.xcell13.st)=0 v(xcore.xarray.xrow1.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow1.xcell14.st)=0 v(xcore.xarray.xrow1.xcell14.stb)={vdd} v(xcore.xarray.xrow1.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow1.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow2.xcell0.st)=0 v(xcore.xarray.xrow2.xcell0.stb)={vdd} v(xcore.xarray.xrow2.xcell1.st)=0 v(xcore.xarray.xrow2.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell2.st)=0 v(xcore.xarray.xrow2.xcell2.stb)={vdd} v(xcore.xarray.xrow2.xcell3.st)=0 v(xcore.xarray.xrow2.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell4.st)=0 v(xcore.xarray.xrow2.xcell4.stb)={vdd} v(xcore.xarray.xrow2.xcell5.st)=0 v(xcore.xarray.xrow2.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell6.st)=0 v(xcore.xarray.xrow2.xcell6.stb)={vdd} v(xcore.xarray.xrow2.xcell7.st)=0 v(xcore.xarray.xrow2.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell8.st)=0 v(xcore.xarray.xrow2.xcell8.stb)={vdd} v(xcore.xarray.xrow2.xcell9.st)=0 v(xcore.xarray.xrow2.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell10.st)=0 v(xcore.xarray.xrow2.xcell10.stb)={vdd} v(xcore.xarray.xrow2.xcell11.st)=0 v(xcore.xarray.xrow2.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell12.st)=0 v(xcore.xarray.xrow2.xcell12.stb)={vdd} v(xcore.xarray.xrow2.xcell13.st)=0 v(xcore.xarray.xrow2.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow2.xcell14.st)=0 v(xcore.xarray.xrow2.xcell14.stb)={vdd} v(xcore.xarray.xrow2.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow2.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow3.xcell0.st)=0 v(xcore.xarray.xrow3.xcell0.stb)={vdd} v(xcore.xarray.xrow3.xcell1.st)=0 v(xcore.xarray.xrow3.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell2.st)=0 v(xcore.xarray.xrow3.xcell2.stb)={vdd} v(xcore.xarray.xrow3.xcell3.st)=0 v(xcore.xarray.xrow3.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell4.st)=0 v(xcore.xarray.xrow3.xcell4.stb)={vdd} v(xcore.xarray.xrow3.xcell5.st)=0 v(xcore.xarray.xrow3.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell6.st)=0 v(xcore.xarray.xrow3.xcell6.stb)={vdd} v(xcore.xarray.xrow3.xcell7.st)=0 v(xcore.xarray.xrow3.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell8.st)=0 v(xcore.xarray.xrow3.xcell8.stb)={vdd} v(xcore.xarray.xrow3.xcell9.st)=0 v(xcore.xarray.xrow3.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell10.st)=0 v(xcore.xarray.xrow3.xcell10.stb)={vdd} v(xcore.xarray.xrow3.xcell11.st)=0 v(xcore.xarray.xrow3.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell12.st)=0 v(xcore.xarray.xrow3.xcell12.stb)={vdd} v(xcore.xarray.xrow3.xcell13.st)=0 v(xcore.xarray.xrow3.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow3.xcell14.st)=0 v(xcore.xarray.xrow3.xcell14.stb)={vdd} v(xcore.xarray.xrow3.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow3.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow4.xcell0.st)=0 v(xcore.xarray.xrow4.xcell0.stb)={vdd} v(xcore.xarray.xrow4.xcell1.st)=0 v(xcore.xarray.xrow4.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell2.st)=0 v(xcore.xarray.xrow4.xcell2.stb)={vdd} v(xcore.xarray.xrow4.xcell3.st)=0 v(xcore.xarray.xrow4.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell4.st)=0 v(xcore.xarray.xrow4.xcell4.stb)={vdd} v(xcore.xarray.xrow4.xcell5.st)=0 v(xcore.xarray.xrow4.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell6.st)=0 v(xcore.xarray.xrow4.xcell6.stb)={vdd} v(xcore.xarray.xrow4.xcell7.st)=0 v(xcore.xarray.xrow4.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell8.st)=0 v(xcore.xarray.xrow4.xcell8.stb)={vdd} v(xcore.xarray.xrow4.xcell9.st)=0 v(xcore.xarray.xrow4.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell10.st)=0 v(xcore.xarray.xrow4.xcell10.stb)={vdd} v(xcore.xarray.xrow4.xcell11.st)=0 v(xcore.xarray.xrow4.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell12.st)=0 v(xcore.xarray.xrow4.xcell12.stb)={vdd} v(xcore.xarray.xrow4.xcell13.st)=0 v(xcore.xarray.xrow4.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow4.xcell14.st)=0 v(xcore.xarray.xrow4.xcell14.stb)={vdd} v(xcore.xarray.xrow4.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow4.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow5.xcell0.st)=0 v(xcore.xarray.xrow5.xcell0.stb)={vdd} v(xcore.xarray.xrow5.xcell1.st)=0 v(xcore.xarray.xrow5.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell2.st)=0 v(xcore.xarray.xrow5.xcell2.stb)={vdd} v(xcore.xarray.xrow5.xcell3.st)=0 v(xcore.xarray.xrow5.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell4.st)=0 v(xcore.xarray.xrow5.xcell4.stb)={vdd} v(xcore.xarray.xrow5.xcell5.st)=0 v(xcore.xarray.xrow5.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell6.st)=0 v(xcore.xarray.xrow5.xcell6.stb)={vdd} v(xcore.xarray.xrow5.xcell7.st)=0 v(xcore.xarray.xrow5.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell8.st)=0 v(xcore.xarray.xrow5.xcell8.stb)={vdd} v(xcore.xarray.xrow5.xcell9.st)=0 v(xcore.xarray.xrow5.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell10.st)=0 v(xcore.xarray.xrow5.xcell10.stb)={vdd} v(xcore.xarray.xrow5.xcell11.st)=0 v(xcore.xarray.xrow5.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell12.st)=0 v(xcore.xarray.xrow5.xcell12.stb)={vdd} v(xcore.xarray.xrow5.xcell13.st)=0 v(xcore.xarray.xrow5.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow5.xcell14.st)=0 v(xcore.xarray.xrow5.xcell14.stb)={vdd} v(xcore.xarray.xrow5.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow5.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow6.xcell0.st)=0 v(xcore.xarray.xrow6.xcell0.stb)={vdd} v(xcore.xarray.xrow6.xcell1.st)=0 v(xcore.xarray.xrow6.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell2.st)=0 v(xcore.xarray.xrow6.xcell2.stb)={vdd} v(xcore.xarray.xrow6.xcell3.st)=0 v(xcore.xarray.xrow6.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell4.st)=0 v(xcore.xarray.xrow6.xcell4.stb)={vdd} v(xcore.xarray.xrow6.xcell5.st)=0 v(xcore.xarray.xrow6.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell6.st)=0 v(xcore.xarray.xrow6.xcell6.stb)={vdd} v(xcore.xarray.xrow6.xcell7.st)=0 v(xcore.xarray.xrow6.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell8.st)=0 v(xcore.xarray.xrow6.xcell8.stb)={vdd} v(xcore.xarray.xrow6.xcell9.st)=0 v(xcore.xarray.xrow6.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell10.st)=0 v(xcore.xarray.xrow6.xcell10.stb)={vdd} v(xcore.xarray.xrow6.xcell11.st)=0 v(xcore.xarray.xrow6.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell12.st)=0 v(xcore.xarray.xrow6.xcell12.stb)={vdd} v(xcore.xarray.xrow6.xcell13.st)=0 v(xcore.xarray.xrow6.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow6.xcell14.st)=0 v(xcore.xarray.xrow6.xcell14.stb)={vdd} v(xcore.xarray.xrow6.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow6.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow7.xcell0.st)=0 v(xcore.xarray.xrow7.xcell0.stb)={vdd} v(xcore.xarray.xrow7.xcell1.st)=0 v(xcore.xarray.xrow7.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell2.st)=0 v(xcore.xarray.xrow7.xcell2.stb)={vdd} v(xcore.xarray.xrow7.xcell3.st)=0 v(xcore.xarray.xrow7.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell4.st)=0 v(xcore.xarray.xrow7.xcell4.stb)={vdd} v(xcore.xarray.xrow7.xcell5.st)=0 v(xcore.xarray.xrow7.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell6.st)=0 v(xcore.xarray.xrow7.xcell6.stb)={vdd} v(xcore.xarray.xrow7.xcell7.st)=0 v(xcore.xarray.xrow7.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell8.st)=0 v(xcore.xarray.xrow7.xcell8.stb)={vdd} v(xcore.xarray.xrow7.xcell9.st)=0 v(xcore.xarray.xrow7.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell10.st)=0 v(xcore.xarray.xrow7.xcell10.stb)={vdd} v(xcore.xarray.xrow7.xcell11.st)=0 v(xcore.xarray.xrow7.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell12.st)=0 v(xcore.xarray.xrow7.xcell12.stb)={vdd} v(xcore.xarray.xrow7.xcell13.st)=0 v(xcore.xarray.xrow7.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow7.xcell14.st)=0 v(xcore.xarray.xrow7.xcell14.stb)={vdd} v(xcore.xarray.xrow7.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow7.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow8.xcell0.st)=0 v(xcore.xarray.xrow8.xcell0.stb)={vdd} v(xcore.xarray.xrow8.xcell1.st)=0 v(xcore.xarray.xrow8.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell2.st)=0 v(xcore.xarray.xrow8.xcell2.stb)={vdd} v(xcore.xarray.xrow8.xcell3.st)=0 v(xcore.xarray.xrow8.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell4.st)=0 v(xcore.xarray.xrow8.xcell4.stb)={vdd} v(xcore.xarray.xrow8.xcell5.st)=0 v(xcore.xarray.xrow8.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell6.st)=0 v(xcore.xarray.xrow8.xcell6.stb)={vdd} v(xcore.xarray.xrow8.xcell7.st)=0 v(xcore.xarray.xrow8.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell8.st)=0 v(xcore.xarray.xrow8.xcell8.stb)={vdd} v(xcore.xarray.xrow8.xcell9.st)=0 v(xcore.xarray.xrow8.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell10.st)=0 v(xcore.xarray.xrow8.xcell10.stb)={vdd} v(xcore.xarray.xrow8.xcell11.st)=0 v(xcore.xarray.xrow8.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell12.st)=0 v(xcore.xarray.xrow8.xcell12.stb)={vdd} v(xcore.xarray.xrow8.xcell13.st)=0 v(xcore.xarray.xrow8.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow8.xcell14.st)=0 v(xcore.xarray.xrow8.xcell14.stb)={vdd} v(xcore.xarray.xrow8.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow8.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow9.xcell0.st)=0 v(xcore.xarray.xrow9.xcell0.stb)={vdd} v(xcore.xarray.xrow9.xcell1.st)=0 v(xcore.xarray.xrow9.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell2.st)=0 v(xcore.xarray.xrow9.xcell2.stb)={vdd} v(xcore.xarray.xrow9.xcell3.st)=0 v(xcore.xarray.xrow9.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell4.st)=0 v(xcore.xarray.xrow9.xcell4.stb)={vdd} v(xcore.xarray.xrow9.xcell5.st)=0 v(xcore.xarray.xrow9.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell6.st)=0 v(xcore.xarray.xrow9.xcell6.stb)={vdd} v(xcore.xarray.xrow9.xcell7.st)=0 v(xcore.xarray.xrow9.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell8.st)=0 v(xcore.xarray.xrow9.xcell8.stb)={vdd} v(xcore.xarray.xrow9.xcell9.st)=0 v(xcore.xarray.xrow9.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell10.st)=0 v(xcore.xarray.xrow9.xcell10.stb)={vdd} v(xcore.xarray.xrow9.xcell11.st)=0 v(xcore.xarray.xrow9.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell12.st)=0 v(xcore.xarray.xrow9.xcell12.stb)={vdd} v(xcore.xarray.xrow9.xcell13.st)=0 v(xcore.xarray.xrow9.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow9.xcell14.st)=0 v(xcore.xarray.xrow9.xcell14.stb)={vdd} v(xcore.xarray.xrow9.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow9.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow10.xcell0.st)=0 v(xcore.xarray.xrow10.xcell0.stb)={vdd} v(xcore.xarray.xrow10.xcell1.st)=0 v(xcore.xarray.xrow10.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell2.st)=0 v(xcore.xarray.xrow10.xcell2.stb)={vdd} v(xcore.xarray.xrow10.xcell3.st)=0 v(xcore.xarray.xrow10.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell4.st)=0 v(xcore.xarray.xrow10.xcell4.stb)={vdd} v(xcore.xarray.xrow10.xcell5.st)=0 v(xcore.xarray.xrow10.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell6.st)=0 v(xcore.xarray.xrow10.xcell6.stb)={vdd} v(xcore.xarray.xrow10.xcell7.st)=0 v(xcore.xarray.xrow10.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell8.st)=0 v(xcore.xarray.xrow10.xcell8.stb)={vdd} v(xcore.xarray.xrow10.xcell9.st)=0 v(xcore.xarray.xrow10.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell10.st)=0 v(xcore.xarray.xrow10.xcell10.stb)={vdd} v(xcore.xarray.xrow10.xcell11.st)=0 v(xcore.xarray.xrow10.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell12.st)=0 v(xcore.xarray.xrow10.xcell12.stb)={vdd} v(xcore.xarray.xrow10.xcell13.st)=0 v(xcore.xarray.xrow10.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow10.xcell14.st)=0 v(xcore.xarray.xrow10.xcell14.stb)={vdd} v(xcore.xarray.xrow10.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow10.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow11.xcell0.st)=0 v(xcore.xarray.xrow11.xcell0.stb)={vdd} v(xcore.xarray.xrow11.xcell1.st)=0 v(xcore.xarray.xrow11.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell2.st)=0 v(xcore.xarray.xrow11.xcell2.stb)={vdd} v(xcore.xarray.xrow11.xcell3.st)=0 v(xcore.xarray.xrow11.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell4.st)=0 v(xcore.xarray.xrow11.xcell4.stb)={vdd} v(xcore.xarray.xrow11.xcell5.st)=0 v(xcore.xarray.xrow11.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell6.st)=0 v(xcore.xarray.xrow11.xcell6.stb)={vdd} v(xcore.xarray.xrow11.xcell7.st)=0 v(xcore.xarray.xrow11.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell8.st)=0 v(xcore.xarray.xrow11.xcell8.stb)={vdd} v(xcore.xarray.xrow11.xcell9.st)=0 v(xcore.xarray.xrow11.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell10.st)=0 v(xcore.xarray.xrow11.xcell10.stb)={vdd} v(xcore.xarray.xrow11.xcell11.st)=0 v(xcore.xarray.xrow11.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell12.st)=0 v(xcore.xarray.xrow11.xcell12.stb)={vdd} v(xcore.xarray.xrow11.xcell13.st)=0 v(xcore.xarray.xrow11.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow11.xcell14.st)=0 v(xcore.xarray.xrow11.xcell14.stb)={vdd} v(xcore.xarray.xrow11.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow11.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow12.xcell0.st)=0 v(xcore.xarray.xrow12.xcell0.stb)={vdd} v(xcore.xarray.xrow12.xcell1.st)=0 v(xcore.xarray.xrow12.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell2.st)=0 v(xcore.xarray.xrow12.xcell2.stb)={vdd} v(xcore.xarray.xrow12.xcell3.st)=0 v(xcore.xarray.xrow12.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell4.st)=0 v(xcore.xarray.xrow12.xcell4.stb)={vdd} v(xcore.xarray.xrow12.xcell5.st)=0 v(xcore.xarray.xrow12.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell6.st)=0 v(xcore.xarray.xrow12.xcell6.stb)={vdd} v(xcore.xarray.xrow12.xcell7.st)=0 v(xcore.xarray.xrow12.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell8.st)=0 v(xcore.xarray.xrow12.xcell8.stb)={vdd} v(xcore.xarray.xrow12.xcell9.st)=0 v(xcore.xarray.xrow12.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell10.st)=0 v(xcore.xarray.xrow12.xcell10.stb)={vdd} v(xcore.xarray.xrow12.xcell11.st)=0 v(xcore.xarray.xrow12.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell12.st)=0 v(xcore.xarray.xrow12.xcell12.stb)={vdd} v(xcore.xarray.xrow12.xcell13.st)=0 v(xcore.xarray.xrow12.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow12.xcell14.st)=0 v(xcore.xarray.xrow12.xcell14.stb)={vdd} v(xcore.xarray.xrow12.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow12.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow13.xcell0.st)=0 v(xcore.xarray.xrow13.xcell0.stb)={vdd} v(xcore.xarray.xrow13.xcell1.st)=0 v(xcore.xarray.xrow13.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell2.st)=0 v(xcore.xarray.xrow13.xcell2.stb)={vdd} v(xcore.xarray.xrow13.xcell3.st)=0 v(xcore.xarray.xrow13.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell4.st)=0 v(xcore.xarray.xrow13.xcell4.stb)={vdd} v(xcore.xarray.xrow13.xcell5.st)=0 v(xcore.xarray.xrow13.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell6.st)=0 v(xcore.xarray.xrow13.xcell6.stb)={vdd} v(xcore.xarray.xrow13.xcell7.st)=0 v(xcore.xarray.xrow13.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell8.st)=0 v(xcore.xarray.xrow13.xcell8.stb)={vdd} v(xcore.xarray.xrow13.xcell9.st)=0 v(xcore.xarray.xrow13.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell10.st)=0 v(xcore.xarray.xrow13.xcell10.stb)={vdd} v(xcore.xarray.xrow13.xcell11.st)=0 v(xcore.xarray.xrow13.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell12.st)=0 v(xcore.xarray.xrow13.xcell12.stb)={vdd} v(xcore.xarray.xrow13.xcell13.st)=0 v(xcore.xarray.xrow13.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow13.xcell14.st)=0 v(xcore.xarray.xrow13.xcell14.stb)={vdd} v(xcore.xarray.xrow13.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow13.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow14.xcell0.st)=0 v(xcore.xarray.xrow14.xcell0.stb)={vdd} v(xcore.xarray.xrow14.xcell1.st)=0 v(xcore.xarray.xrow14.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell2.st)=0 v(xcore.xarray.xrow14.xcell2.stb)={vdd} v(xcore.xarray.xrow14.xcell3.st)=0 v(xcore.xarray.xrow14.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell4.st)=0 v(xcore.xarray.xrow14.xcell4.stb)={vdd} v(xcore.xarray.xrow14.xcell5.st)=0 v(xcore.xarray.xrow14.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell6.st)=0 v(xcore.xarray.xrow14.xcell6.stb)={vdd} v(xcore.xarray.xrow14.xcell7.st)=0 v(xcore.xarray.xrow14.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell8.st)=0 v(xcore.xarray.xrow14.xcell8.stb)={vdd} v(xcore.xarray.xrow14.xcell9.st)=0 v(xcore.xarray.xrow14.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell10.st)=0 v(xcore.xarray.xrow14.xcell10.stb)={vdd} v(xcore.xarray.xrow14.xcell11.st)=0 v(xcore.xarray.xrow14.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell12.st)=0 v(xcore.xarray.xrow14.xcell12.stb)={vdd} v(xcore.xarray.xrow14.xcell13.st)=0 v(xcore.xarray.xrow14.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow14.xcell14.st)=0 v(xcore.xarray.xrow14.xcell14.stb)={vdd} v(xcore.xarray.xrow14.xcell15.st)={(1-state)*vdd} v(xcore.xarray.xrow14.xcell15.stb)={(state)*vdd}
.ic v(xcore.xarray.xrow15.xcell0.st)=0 v(xcore.xarray.xrow15.xcell0.stb)={vdd} v(xcore.xarray.xrow15.xcell1.st)=0 v(xcore.xarray.xrow15.xcell1.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell2.st)=0 v(xcore.xarray.xrow15.xcell2.stb)={vdd} v(xcore.xarray.xrow15.xcell3.st)=0 v(xcore.xarray.xrow15.xcell3.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell4.st)=0 v(xcore.xarray.xrow15.xcell4.stb)={vdd} v(xcore.xarray.xrow15.xcell5.st)=0 v(xcore.xarray.xrow15.xcell5.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell6.st)=0 v(xcore.xarray.xrow15.xcell6.stb)={vdd} v(xcore.xarray.xrow15.xcell7.st)=0 v(xcore.xarray.xrow15.xcell7.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell8.st)=0 v(xcore.xarray.xrow15.xcell8.stb)={vdd} v(xcore.xarray.xrow15.xcell9.st)=0 v(xcore.xarray.xrow15.xcell9.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell10.st)=0 v(xcore.xarray.xrow15.xcell10.stb)={vdd} v(xcore.xarray.xrow15.xcell11.st)=0 v(xcore.xarray.xrow15.xcell11.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell12.st)=0 v(xcore.xarray.xrow15.xcell12.stb)={vdd} v(xcore.xarray.xrow15.xcell13.st)=0 v(xcore.xarray.xrow15.xcell13.stb)={vdd}
+ v(xcore.xarray.xrow15.xcell14.st)=0 v(xcore.xarray.xrow15.xcell14.stb)={vdd} v(xcore.xarray.xrow15.xcell15.st)={state*one_start} v(xcore.xarray.xrow15.xcell15.stb)={(1-state)*vdd}
.ic v(xsa.hold)={(1-state)*vdd} v(xsa.hold_b)={state*vdd}

.csparam supply={vdd}
.csparam charge={icap*2.1n}

.control
save v(bl15) v(bl0) v(xsa.ref) v(sae) v(dout)
let half = const.supply / 2

* one, with the capacitance after the access
* the waveforms are written for the datasheet's plot
tran 50p 20n
meas tran t_sense_one WHEN v(sae)=$&half RISE=1
meas tran bl_one FIND v(bl15) AT=$&t_sense_one
meas tran dout_one FIND v(dout) AT=13n
meas tran column_before FIND v(bl15) AT=16.95n
meas tran column_after FIND v(bl15) AT=19.5n
meas tran bitline_before FIND v(bl0) AT=16.95n
meas tran bitline_after FIND v(bl0) AT=19.5n
meas tran reference_before FIND v(xsa.ref) AT=16.95n
meas tran reference_after FIND v(xsa.ref) AT=19.5n
wrdata column_one.txt v(bl15) v(xsa.ref) v(sae)

* zero
alterparam state=0
reset
tran 50p 14.5n
meas tran t_sense_zero WHEN v(sae)=$&half RISE=1
meas tran bl_zero FIND v(bl15) AT=$&t_sense_zero
meas tran dout_zero FIND v(dout) AT=13n
wrdata column_zero.txt v(bl15) v(xsa.ref) v(sae)

let signal_mv = 1e3 * (tran1.bl_one - bl_zero)
let one_from_vdd_mv = 1e3 * (tran1.bl_one - const.supply)
let zero_from_vdd_mv = 1e3 * (bl_zero - const.supply)
let read_errors = (tran1.dout_one lt half) + (dout_zero gt half)
let column_cap_ff = 1e15 * const.charge / (tran1.column_before - tran1.column_after)
let bitline_cap_ff = 1e15 * const.charge / (tran1.bitline_before - tran1.bitline_after)
let reference_cap_ff = 1e15 * const.charge / (tran1.reference_before - tran1.reference_after)
echo "signal_mv = $&signal_mv"
echo "one_from_vdd_mv = $&one_from_vdd_mv"
echo "zero_from_vdd_mv = $&zero_from_vdd_mv"
echo "read_errors = $&read_errors"
echo "column_cap_ff = $&column_cap_ff"
echo "bitline_cap_ff = $&bitline_cap_ff"
echo "reference_cap_ff = $&reference_cap_ff"
.endc
.end
