sram_sa bench: decisions, kickback, delay, energy and the input capacitances
.include netlist/sram_sa.sp
.include netlist/sram_precharge.sp
.include netlist/sram_wdrv.sp
.include netlist/sram_cell4t.sp
.option method=gear reltol=1e-4

* supplies
Vsupply vdd 0 'vdd'
Vsupply_sa vdd_sa 0 'vdd'

* controls through kit buffers with 100 ps edges
* Six accesses of 16 ns, edges as in the access sequence: PCH_B high 2 to 12 ns, SAE high 8 to 10 ns.
* A seventh slot releases precharge without SAE and charges both inputs.
Vpch pch_src 0 pulse(0 'vdd' 2n 100p 100p 9.9n 16n)
Vsae sae_src 0 pwl(0 0 8n 0 8.1n 'vdd' 9.9n 'vdd' 10n 0
+ 24n 0 24.1n 'vdd' 25.9n 'vdd' 26n 0
+ 40n 0 40.1n 'vdd' 41.9n 'vdd' 42n 0
+ 56n 0 56.1n 'vdd' 57.9n 'vdd' 58n 0
+ 72n 0 72.1n 'vdd' 73.9n 'vdd' 74n 0
+ 88n 0 88.1n 'vdd' 89.9n 'vdd' 90n 0)
Xbuf_pch pch_b pch_src vdd 0 sg13g2_buf_2
Xbuf_sae sae sae_src vdd 0 sg13g2_buf_2

* reference
* Each pair of accesses reads a one and a zero at one reference level, moved during precharge.
Vref vref_src 0 pwl(0 'vdd-0.1' 29n 'vdd-0.1' 29.1n 'vdd-0.2' 61n 'vdd-0.2' 61.1n 'vdd-0.04'
+ 93n 'vdd-0.04' 93.1n 'vdd-0.1')
Rref vref_src vref 2k
Xwire_ref vref 0 cparasitic c=5f

* bit-line level
* The precharge device is fed from its own source, whose level sets each access's bit-line in place of a cell current.
* Levels are 50, 150, 160, 240, 0 and 80 mV below VDD, each 40 or 50 mV from the reference of its access.
Vlevel level_src 0 pwl(0 'vdd-0.05' 13n 'vdd-0.05' 13.1n 'vdd-0.15' 29n 'vdd-0.15' 29.1n 'vdd-0.16'
+ 45n 'vdd-0.16' 45.1n 'vdd-0.24' 61n 'vdd-0.24' 61.1n 'vdd' 77n 'vdd' 77.1n 'vdd-0.08'
+ 93n 'vdd-0.08' 93.1n 'vdd-0.1')
Rlevel level_src level 200
Xwire_level level 0 cparasitic c=20f

* column
* Sixteen cells store zeros with their word-lines at VDD, the write driver is disabled.
Xpre bl pch_b level sram_precharge
Xwdrv 0 0 bl vdd vdd vdd 0 sram_wdrv
* bit-line wire, as the column bench measures it on the extracted core
Xwire_bl bl 0 cparasitic c=12f
Xcell0 bl vdd vdd 0 sram_cell4t
Xcell1 bl vdd vdd 0 sram_cell4t
Xcell2 bl vdd vdd 0 sram_cell4t
Xcell3 bl vdd vdd 0 sram_cell4t
Xcell4 bl vdd vdd 0 sram_cell4t
Xcell5 bl vdd vdd 0 sram_cell4t
Xcell6 bl vdd vdd 0 sram_cell4t
Xcell7 bl vdd vdd 0 sram_cell4t
Xcell8 bl vdd vdd 0 sram_cell4t
Xcell9 bl vdd vdd 0 sram_cell4t
Xcell10 bl vdd vdd 0 sram_cell4t
Xcell11 bl vdd vdd 0 sram_cell4t
Xcell12 bl vdd vdd 0 sram_cell4t
Xcell13 bl vdd vdd 0 sram_cell4t
Xcell14 bl vdd vdd 0 sram_cell4t
Xcell15 bl vdd vdd 0 sram_cell4t
.ic v(xcell0.st)=0 v(xcell1.st)=0 v(xcell2.st)=0 v(xcell3.st)=0 v(xcell4.st)=0 v(xcell5.st)=0
+ v(xcell6.st)=0 v(xcell7.st)=0 v(xcell8.st)=0 v(xcell9.st)=0 v(xcell10.st)=0 v(xcell11.st)=0
+ v(xcell12.st)=0 v(xcell13.st)=0 v(xcell14.st)=0 v(xcell15.st)=0

* charge probes
* 24 uA for 0.5 ns takes 12 fC, about the charge of the kick, out of both floating inputs at once in the seventh slot.
* Both fall together as in the kick, so the coupling through the shared tail is counted as it is there.
* Each figure includes the amplifier's own input.
Iprobe_bl bl 0 pulse(0 24u 99.69n 20p 20p 480p 1)
Iprobe_ref xsa.ref 0 pulse(0 24u 99.69n 20p 20p 480p 1)

* sense amplifier and its load
Xsa bl vref pch_b sae dout 0 0 vdd_sa vdd_sa vdd_sa 0 sram_sa
Xnext dout_b dout vdd 0 sg13g2_inv_1
Xwire_out dout 0 cparasitic c=5f

.ic v(xsa.hold)=0 v(xsa.hold_b)='vdd'
.tran 5p 101n 0 20p
.save v(bl) v(level) v(vref_src) v(xsa.ref) v(sae) v(pch_b) v(dout) v(xsa.lat_bl) v(xsa.lat_ref) i(vsupply_sa)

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
* A level between 20 % and 80 % of VDD counts as a wrong decision.
let expected = 0*vector(6)
let expected[0] = 1
let expected[2] = 1
let expected[4] = 1
let decided = 0*vector(6)
let errors = 0
foreach index 0 1 2 3 4 5
  let t_sample = 11e-9 + 16e-9*$index
  meas tran dout_sample find v(dout) at=$&t_sample
  if dout_sample gt 0.8*vsup
    let decided[$index] = 1
  else
    let decided[$index] = 0
    if dout_sample gt 0.2*vsup
      let errors = errors + 1
      echo "read $index undecided"
      continue
    end
  end
  if decided[$index] ne expected[$index]
    let errors = errors + 1
    echo "read $index wrong"
  end
end

* kickback at the decision
* Taken where the falling latch node crosses VDD/2, since later kicks no longer affect this decision.
* Each time is preset to -1, so that a missing crossing is seen rather than an old value kept.
let t_dec0 = -1
let t_dec1 = -1
meas tran t_sae0 when v(sae)=half rise=1
meas tran t_dec0 when v(xsa.lat_bl)=half fall=1 td=8n
meas tran t_sae1 when v(sae)=half rise=1 td=24n
meas tran t_dec1 when v(xsa.lat_ref)=half fall=1 td=24n
let decision_found = (t_dec0 gt t_sae0) and (t_dec1 gt t_sae1)
if decision_found
  meas tran bl_before0 find v(bl) at=t_sae0
  meas tran bl_dec0 find v(bl) at=t_dec0
  meas tran ref_before0 find v(xsa.ref) at=t_sae0
  meas tran ref_dec0 find v(xsa.ref) at=t_dec0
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
  print kick_bl_mv kick_ref_mv kick_diff_mv kick_diff_max_mv
else
  echo "no latch decision in the first two reads"
  let errors = errors + 1
end

* precharge release on both inputs
meas tran bl_released find v(bl) at=3.9n
meas tran ref_released find v(xsa.ref) at=3.9n
meas tran vref_released find v(vref_src) at=3.9n
meas tran level_released find v(level) at=3.9n
let inject_bl_mv = 1000*(bl_released - level_released)
let inject_ref_mv = 1000*(ref_released - vref_released)
let inject_diff_mv = inject_bl_mv - inject_ref_mv

* input capacitances from a known charge
* The drift of the window before the charge is taken off, since the column leaks at ff.
meas tran bl_c0 find v(bl) at=98.6n
meas tran bl_c1 find v(bl) at=99.6n
meas tran bl_c2 find v(bl) at=100.6n
meas tran ref_c0 find v(xsa.ref) at=98.6n
meas tran ref_c1 find v(xsa.ref) at=99.6n
meas tran ref_c2 find v(xsa.ref) at=100.6n
let charge = 24e-6*0.5e-9
let c_bl_ff = 1e15*charge/((bl_c1 - bl_c2) - (bl_c0 - bl_c1))
let c_ref_ff = 1e15*charge/((ref_c1 - ref_c2) - (ref_c0 - ref_c1))
let c_mismatch_pct = 100*(c_ref_ff - c_bl_ff)/c_bl_ff

* delay from SAE to DOUT
let t_out0 = -1
let t_out1 = -1
meas tran t_out0 when v(dout)=half rise=1
meas tran t_out1 when v(dout)=half fall=1
if (t_out0 gt t_sae0) and (t_out1 gt t_sae1)
  let t_sa_ns = 1e9*max(t_out0 - t_sae0, t_out1 - t_sae1)
  print t_sa_ns
else
  echo "DOUT did not toggle in the first two reads"
end

* supply energy of one access reading a zero
meas tran q_sa integ i(vsupply_sa) from=16n to=32n
let e_sa_fj = -1e15*q_sa*vsup

print errors
print dv_hi_mv dv_lo_mv dv_hi_lowref_mv dv_lo_lowref_mv dv_hi_highref_mv dv_lo_highref_mv
print inject_bl_mv inject_ref_mv inject_diff_mv e_sa_fj
print c_bl_ff c_ref_ff c_mismatch_pct
.endc
.end
