* model_sa: sense amplifier offset against its devices' thresholds, and its delay against the input
.include @header@
.include @netlist@
.include @root@/netlist/sram_precharge.sp
.include @root@/benches/levels.sp

Vsupply vdd 0 {vdd}

* controls: precharge released at 0.2 ns, SAE high from 0.5 to 2.5 ns, DOUT read at 2.9 ns
Vpch pch_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vsae sae_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)
Xbuf_pch pch_b pch_source vdd 0 sg13g2_buf_2
Xbuf_sae sae sae_source vdd 0 sg13g2_buf_2

* inputs either side of the reference level, moved apart by the control section
Vref vref_source 0 {vref}
Rref vref_source vref 2k
Xwire_ref vref 0 cparasitic c=5f
Vlevel level_source 0 {vref}
Rlevel level_source level 200
Xwire_level level 0 cparasitic c=20f

* column: precharge, a disabled write driver, the bit-line wire and sixteen access devices of stored zeros
Xpre bl pch_b level sram_precharge
Xwdrv 0 0 bl vdd vdd vdd 0 sram_wdrv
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

.ic v(xsa.hold)=0 v(xsa.hold_b)={vdd}
* The floating dummy terminals and the tail otherwise send every operating point through gmin stepping.
.nodeset v(xsa.dummy_st)={vdd-0.1} v(xsa.dummy_pull_n)=0.25 v(xsa.tail)={vdd-0.3}

.csparam supply={vdd}
.csparam reference={vref}
.csparam shift_in=@shift_in@
.csparam shift_latch_n=@shift_latch_n@
.csparam shift_latch_p=@shift_latch_p@

.control
save v(bl) v(xsa.ref) v(sae) v(dout)
let half = const.supply / 2
let failed = 0

* Offset by bisection, first with nominal devices and then with one threshold moved on the BL side.
* Eleven halvings of an 80 mV window leave 0.04 mV, then either end that the search never tested is run.
* Loop state is kept in the constant plot, and each simulation's plot is destroyed once read.
let trial = 0
repeat 4
  if trial eq 1
    let shift = const.shift_in
    alter @n.xsa.xin_bl.nsg13_lv_nmos[delvto] = $&shift
  end
  if trial eq 2
    alter @n.xsa.xin_bl.nsg13_lv_nmos[delvto] = 0
    let shift = const.shift_latch_n
    alter @n.xsa.xlatch_n_bl.nsg13_lv_nmos[delvto] = $&shift
  end
  if trial eq 3
    alter @n.xsa.xlatch_n_bl.nsg13_lv_nmos[delvto] = 0
    let shift = const.shift_latch_p
    alter @n.xsa.xlatch_p_bl.nsg13_lv_pmos[delvto] = $&shift
  end

  let low = -0.04
  let high = 0.04
  let low_tested = 0
  let high_tested = 0
  let low_dv = 0
  let high_dv = 0
  let step = 0
  repeat 13
    let needed = 1
    if step lt 11
      let difference = (low + high) / 2
    else
      if step eq 11
        let needed = 1 - low_tested
        let difference = low
      else
        let needed = 1 - high_tested
        let difference = high
      end
    end
    if needed
      let ref_level = const.reference - difference / 2
      let bl_level = const.reference + difference / 2
      alter @vref[dc] = $&ref_level
      alter @vlevel[dc] = $&bl_level
      tran 5p 2.9n 0 50p

      let t_sense = -1
      let bl_sense = -1
      let ref_sense = -1
      let dout_end = half
      meas tran t_sense when v(sae)=half rise=1
      meas tran bl_sense find v(bl) at=t_sense
      meas tran ref_sense find v(xsa.ref) at=t_sense
      meas tran dout_end find v(dout) at=2.9n
      let sensed = t_sense gt 0
      let one = (dout_end gt 0.8*const.supply) and sensed
      let zero = (dout_end lt 0.2*const.supply) and sensed
      let dv = bl_sense - ref_sense
      set sensed_text = "$&sensed"
      set one_text = "$&one"
      set zero_text = "$&zero"
      set dv_text = "$&dv"
      destroy all

      let sensed = $sensed_text
      let one = $one_text
      let zero = $zero_text
      let dv = $dv_text
* With the input within a fraction of a millivolt of the offset the latch can stay balanced until
* SAE falls, since a transient has no noise to tip it. Once the window is down to 10 mV, such an
* input is the offset; earlier, or without a sense edge, the search has failed.
      if (one eq 0) and (zero eq 0)
        if (step lt 3) or (sensed eq 0)
          echo "offset search failed: no decision in trial $&trial at step $&step"
          let failed = 1
          break
        end
        echo "balanced in trial $&trial at step $&step: the offset is this input"
        let low_dv = dv - (high - low) / 2
        let high_dv = dv + (high - low) / 2
        let low = difference
        let high = difference
        break
      end
      if one
        if difference eq low
          echo "offset search failed: the low end of the window reads one in trial $&trial"
          let failed = 1
          break
        end
        let high = difference
        let high_dv = dv
        let high_tested = 1
      else
        if difference eq high
          echo "offset search failed: the high end of the window reads zero in trial $&trial"
          let failed = 1
          break
        end
        let low = difference
        let low_dv = dv
        let low_tested = 1
      end
    end
    let step = step + 1
  end
  if failed
    break
  end

* offset at the bit-line, positive when BL must sit above REF to read a one
  let offset = (low_dv + high_dv) / 2
  if trial eq 0
    echo "offset_nominal = $&offset"
    let difference_nominal = (low + high) / 2
  end
  if trial eq 1
    echo "offset_in = $&offset"
  end
  if trial eq 2
    echo "offset_latch_n = $&offset"
  end
  if trial eq 3
    echo "offset_latch_p = $&offset"
  end
  let trial = trial + 1
end
alter @n.xsa.xlatch_p_bl.nsg13_lv_pmos[delvto] = 0

* SAE to DOUT with the input a few mV past the nominal offset, reading a one
if failed eq 0
  foreach input @delay_inputs@
    let difference = difference_nominal + $input * 1e-3
    let ref_level = const.reference - difference / 2
    let bl_level = const.reference + difference / 2
    alter @vref[dc] = $&ref_level
    alter @vlevel[dc] = $&bl_level
    tran 5p 2.9n 0 50p
    let t_sense = -1
    let t_out = -1
    meas tran t_sense when v(sae)=half rise=1
    meas tran t_out when v(dout)=half rise=1
    let delay = t_out - t_sense
    if (t_sense lt 0) or (t_out lt t_sense)
      echo "sense delay failed: DOUT did not rise at $input mV"
      let failed = 1
    else
      echo "delay_{$input}mv = $&delay"
    end
    destroy all
  end
end

if failed
  quit 1
end
.endc
.end
