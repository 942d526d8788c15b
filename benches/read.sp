* read: word 15 written with ones and read, then with zeros and read, on a zero background
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/macro_start.sp

.csparam supply={vdd}
.csparam read_level={vrd}

* sequencer and host image
* The path is relative to the project root, which the control section makes the working folder.
.model cosim_image d_cosim simulation="ivlng" sim_args=["build/cosim/read/cosim_top.vvp"] delay=100p
.include benches/drive.sp

.control
setcs project = "$ROOT"
cd $project
save v(xmacro.wl15) v(xmacro.sae_int) i(vddm)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xmacro.bl$bit) v(xmacro.xsa{$bit}.ref) v(dout$bit)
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
  meas tran ref_one FIND v(xmacro.xsa{$bit}.ref) AT=$&t_sense_one
  meas tran ref_zero FIND v(xmacro.xsa{$bit}.ref) AT=$&t_sense_zero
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
