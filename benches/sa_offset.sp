sram_sa offset: bisection over the input difference on a real column
.include netlist/sram_sa.sp
.include netlist/sram_precharge.sp
.include netlist/sram_wdrv.sp
.include benches/levels.sp
.option method=gear reltol=1e-4

.param difference=0

* supplies
Vsupply vdd 0 'vdd'

* controls through kit buffers with 100 ps edges
* One access cut short: precharge released at 0.2 ns, SAE high from 0.5 to 2.5 ns, DOUT read at 2.9 ns.
* The decision is the one that the output latch holds once SAE falls, as in a read.
Vpch pch_src 0 pwl(0 0 0.2n 0 0.3n 'vdd')
Vsae sae_src 0 pwl(0 0 0.5n 0 0.6n 'vdd' 2.5n 'vdd' 2.6n 0)
Xbuf_pch pch_b pch_src vdd 0 sg13g2_buf_2
Xbuf_sae sae sae_src vdd 0 sg13g2_buf_2

* inputs
* Bit-line and reference sit either side of VREF's law, the reference level of a read.
Vref vref_src 0 'vref - difference/2'
Rref vref_src vref 2k
Xwire_ref vref 0 cparasitic c=5f
Vlevel level_src 0 'vref + difference/2'
Rlevel level_src level 200
Xwire_level level 0 cparasitic c=20f

* column
* The cells' access devices with their storage nodes at VSS, as sixteen stored zeros with their word-lines at VDD.
* The rest of each cell sits behind an off access device and does not load BL, so it is left out to save CPU.
Xpre bl pch_b level sram_precharge
Xwdrv 0 0 bl vdd vdd vdd 0 sram_wdrv
* bit-line wire, as the column bench measures it on the extracted core
Xwire_bl bl 0 cparasitic c=12f
Xaccess0 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess1 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess2 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess3 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess4 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess5 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess6 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess7 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess8 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess9 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess10 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess11 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess12 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess13 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess14 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u
Xaccess15 bl vdd 0 vdd sg13_lv_pmos w=1.2u l=0.28u

* sense amplifier and its load
Xsa bl vref pch_b sae dout 0 0 vdd vdd vdd 0 sram_sa
Xnext dout_b dout vdd 0 sg13g2_inv_1
Xwire_out dout 0 cparasitic c=5f

.ic v(xsa.hold)=0 v(xsa.hold_b)='vdd'
* The floating dummy terminals and the tail otherwise send every operating point through gmin stepping.
.nodeset v(xsa.dummy_st)='vdd-0.1' v(xsa.dummy_pull_n)=0.25 v(xsa.tail)='vdd-0.3'
.tran 5p 2.9n 0 50p
.save v(bl) v(xsa.ref) v(sae) v(dout)

.csparam vsup='vdd'

.control
* Loop state is kept in the constant plot, and each simulation's plot is destroyed once read.
* A measure that fails leaves its preset in place, which reads as no decision.
let half = vsup/2
let low = -0.04
let high = 0.04
let low_tested = 0
let high_tested = 0
let low_dv = 0
let high_dv = 0
let failed = 0

* At most nine steps, seven halvings of the 80 mV window and then either end that the search ran into.
let step = 0
repeat 9
  if step lt 7
    let difference = (low + high)/2
  else
    if step eq 7
      if low_tested
        let step = step + 1
        continue
      end
      let difference = low
    else
      if high_tested
        let step = step + 1
        continue
      end
      let difference = high
    end
  end
  alterparam difference = $&difference
  reset
  run

  let t_sense = -1
  let bl_sense = -1
  let ref_sense = -1
  let dout_end = half
  meas tran t_sense when v(sae)=half rise=1
  meas tran bl_sense find v(bl) at=t_sense
  meas tran ref_sense find v(xsa.ref) at=t_sense
  meas tran dout_end find v(dout) at=2.9n
  let one = (dout_end gt 0.8*vsup) and (t_sense gt 0)
  let zero = (dout_end lt 0.2*vsup) and (t_sense gt 0)
  let dv = bl_sense - ref_sense
  let t_sense_ok = t_sense gt 0
  set sense_text = "$&t_sense_ok"
  set one_text = "$&one"
  set zero_text = "$&zero"
  set dv_text = "$&dv"
  destroy all

  let t_sense_ok = $sense_text
  let one = $one_text
  let zero = $zero_text
  let dv = $dv_text
  echo "step $&step: difference $&difference V, input $&dv V, one $&one, zero $&zero"
  * With the input within a millivolt of the offset the latch can stay balanced until SAE falls,
  * since a transient has no noise to tip it. Once the window is down to 10 mV, such an input is
  * the offset; earlier, or without a sense edge, the search has failed.
  if (one eq 0) and (zero eq 0)
    if (step lt 3) or (t_sense_ok eq 0)
      echo "offset search failed: no decision at step $&step"
      let failed = 1
      break
    end
    echo "balanced at step $&step: the offset is this input"
    let low_dv = dv - (high - low)/2
    let high_dv = dv + (high - low)/2
    break
  end
  if one
    if difference eq low
      echo "offset search failed: the low end of the window reads one"
      let failed = 1
      break
    end
    let high = difference
    let high_dv = dv
    let high_tested = 1
  else
    if difference eq high
      echo "offset search failed: the high end of the window reads zero"
      let failed = 1
      break
    end
    let low = difference
    let low_dv = dv
    let low_tested = 1
  end
  let step = step + 1
end

* offset at the bit-line, positive when BL must sit above REF to read a one
if failed
  quit 1
end
let offset_mv = 1000*(low_dv + high_dv)/2
let window_mv = 1000*(high_dv - low_dv)
print offset_mv window_mv
.endc
.end
