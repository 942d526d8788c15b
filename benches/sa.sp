sram_sa bench: decisions, kickback, delay and energy
.include netlist/sram_sa.sp
.include netlist/sram_precharge.sp
.option method=gear reltol=1e-4

* supplies
Vsupply vdd 0 'vdd'
Vsupply_sa vdd_sa 0 'vdd'

* controls through kit buffers with 100 ps edges
* Six accesses of 16 ns, edges as in the access sequence: PCH_B high 2 to 12 ns, SAE high 8 to 10 ns.
Vpch pch_src 0 pulse(0 'vdd' 2n 100p 100p 9.9n 16n)
Vsae sae_src 0 pulse(0 'vdd' 8n 100p 100p 1.9n 16n)
Xbuf_pch pch_b pch_src vdd 0 sg13g2_buf_2
Xbuf_sae sae sae_src vdd 0 sg13g2_buf_2

* reference
* Each pair of accesses reads a one and a zero at one reference level, moved during precharge.
Vref vref_src 0 pwl(0 'vdd-0.1' 29n 'vdd-0.1' 29.1n 'vdd-0.2' 61n 'vdd-0.2' 61.1n 'vdd-0.04')
Rref vref_src vref 2k
Xwire_ref vref 0 cparasitic c=5f

* bit-line
* The cell current flows 4 to 7.9 ns and sets the bit-line about 50, 150, 160, 240, 0 and 80 mV below VDD.
* The amplifier's input adds about 10 fF to the line, which the currents allow for.
Xpre bl pch_b vdd sram_precharge
Xwire_bl bl 0 cparasitic c=25f
Icell bl 0 pwl(0 0 4n 0 4.1n 0.50u 7.8n 0.50u 7.9n 0
+ 20n 0 20.1n 1.50u 23.8n 1.50u 23.9n 0
+ 36n 0 36.1n 1.60u 39.8n 1.60u 39.9n 0
+ 52n 0 52.1n 2.40u 55.8n 2.40u 55.9n 0
+ 84n 0 84.1n 0.80u 87.8n 0.80u 87.9n 0)

* sense amplifier and its load
Xsa bl vref pch_b sae dout vdd_sa 0 sram_sa
Xnext dout_b dout vdd 0 sg13g2_inv_1
Xwire_out dout 0 cparasitic c=5f

.ic v(xsa.hold)=0 v(xsa.hold_b)='vdd'
.tran 5p 96n
.save v(bl) v(vref_src) v(xsa.ref) v(sae) v(pch_b) v(dout) v(xsa.lat_bl) v(xsa.lat_ref) i(vsupply_sa)

.csparam vsup='vdd'

.control
run
let half = vsup/2

* differential at SAE
meas tran bl0 find v(bl) at=7.95n
meas tran ref0 find v(xsa.ref) at=7.95n
let dv_hi_mv = 1000*(bl0 - ref0)
meas tran bl1 find v(bl) at=23.95n
meas tran ref1 find v(xsa.ref) at=23.95n
let dv_lo_mv = 1000*(bl1 - ref1)
meas tran bl2 find v(bl) at=39.95n
meas tran ref2 find v(xsa.ref) at=39.95n
let dv_hi_lowref_mv = 1000*(bl2 - ref2)
meas tran bl3 find v(bl) at=55.95n
meas tran ref3 find v(xsa.ref) at=55.95n
let dv_lo_lowref_mv = 1000*(bl3 - ref3)
meas tran bl4 find v(bl) at=71.95n
meas tran ref4 find v(xsa.ref) at=71.95n
let dv_hi_highref_mv = 1000*(bl4 - ref4)
meas tran bl5 find v(bl) at=87.95n
meas tran ref5 find v(xsa.ref) at=87.95n
let dv_lo_highref_mv = 1000*(bl5 - ref5)

* decisions, sampled 1 ns after SAE falls
meas tran dout0 find v(dout) at=11n
meas tran dout1 find v(dout) at=27n
meas tran dout2 find v(dout) at=43n
meas tran dout3 find v(dout) at=59n
meas tran dout4 find v(dout) at=75n
meas tran dout5 find v(dout) at=91n
let dout_hi = dout0 gt half
let dout_lo = dout1 gt half
let dout_hi_lowref = dout2 gt half
let dout_lo_lowref = dout3 gt half
let dout_hi_highref = dout4 gt half
let dout_lo_highref = dout5 gt half

* kickback at the decision
* Taken where the falling latch node crosses VDD/2, since later kicks no longer affect this decision.
meas tran t_sae0 when v(sae)=half rise=1
meas tran t_dec0 when v(xsa.lat_bl)=half fall=1 td=8n
meas tran bl_before0 find v(bl) at=t_sae0
meas tran bl_dec0 find v(bl) at=t_dec0
meas tran ref_before0 find v(xsa.ref) at=t_sae0
meas tran ref_dec0 find v(xsa.ref) at=t_dec0
meas tran t_sae1 when v(sae)=half rise=1 td=24n
meas tran t_dec1 when v(xsa.lat_ref)=half fall=1 td=24n
meas tran bl_before1 find v(bl) at=t_sae1
meas tran bl_dec1 find v(bl) at=t_dec1
meas tran ref_before1 find v(xsa.ref) at=t_sae1
meas tran ref_dec1 find v(xsa.ref) at=t_dec1
let kick_bl0 = 1000*(bl_before0 - bl_dec0)
let kick_ref0 = 1000*(ref_before0 - ref_dec0)
let kick_bl1 = 1000*(bl_before1 - bl_dec1)
let kick_ref1 = 1000*(ref_before1 - ref_dec1)
let kick_bl_mv = max(kick_bl0, kick_bl1)
let kick_ref_mv = max(kick_ref0, kick_ref1)
* The kick difference has a part that follows the signal and a residue that acts as an offset.
* The residue is the mean over a one and a zero, the worst single difference is printed beside it.
let kick_diff_mv = ((kick_bl0 - kick_ref0) + (kick_bl1 - kick_ref1))/2
let kick_diff_max_mv = max(abs(kick_bl0 - kick_ref0), abs(kick_bl1 - kick_ref1))

* precharge release on both inputs
meas tran bl_released find v(bl) at=3.9n
meas tran ref_released find v(xsa.ref) at=3.9n
meas tran vref_released find v(vref_src) at=3.9n
let inject_bl_mv = 1000*(bl_released - vsup)
let inject_ref_mv = 1000*(ref_released - vref_released)
let inject_diff_mv = inject_bl_mv - inject_ref_mv
meas tran bl_released2 find v(bl) at=35.9n
meas tran ref_released2 find v(xsa.ref) at=35.9n
meas tran vref_released2 find v(vref_src) at=35.9n
let inject_diff_lowref_mv = 1000*((bl_released2 - vsup) - (ref_released2 - vref_released2))
meas tran bl_released4 find v(bl) at=67.9n
meas tran ref_released4 find v(xsa.ref) at=67.9n
meas tran vref_released4 find v(vref_src) at=67.9n
let inject_diff_highref_mv = 1000*((bl_released4 - vsup) - (ref_released4 - vref_released4))

* largest kick while SAE is high
meas tran bl_min0 min v(bl) from=t_sae0 to=10n
meas tran ref_min0 min v(xsa.ref) from=t_sae0 to=10n
let kick_bl_peak_mv = 1000*(bl_before0 - bl_min0)
let kick_ref_peak_mv = 1000*(ref_before0 - ref_min0)

* delay from SAE to DOUT
meas tran t_out0 when v(dout)=half rise=1
meas tran t_out1 when v(dout)=half fall=1
let t_sa_ns = 1e9*max(t_out0 - t_sae0, t_out1 - t_sae1)

* supply energy of one access reading a zero
meas tran q_sa integ i(vsupply_sa) from=16n to=32n
let e_sa_fj = -1e15*q_sa*vsup

print dout_hi dout_lo dout_hi_lowref dout_lo_lowref dout_hi_highref dout_lo_highref
print dv_hi_mv dv_lo_mv dv_hi_lowref_mv dv_lo_lowref_mv dv_hi_highref_mv dv_lo_highref_mv
print kick_bl_mv kick_ref_mv kick_diff_mv kick_diff_max_mv kick_bl_peak_mv kick_ref_peak_mv
print inject_bl_mv inject_ref_mv inject_diff_mv inject_diff_lowref_mv inject_diff_highref_mv t_sa_ns e_sa_fj
.endc
.end
