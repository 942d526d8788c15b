* switch_devices: per-um figures of the candidate switch and buffer devices at the corner in hand
* Each device is 10 um wide, so that its edges weigh as little as in the wide switch. The figures are
* the saturation current with the full supply on gate and drain, the resistance at 50 mV of drain, the
* off-current with the full supply across it, and the gate capacitance when on.

Vsupply vdd 0 {vdd}
Vlow low 0 0
Vnear near 0 {vdd - 0.05}
Vfar far 0 0.05

* thick PMOS, minimum length, and thin PMOS at three lengths: on, linear and off
Xhv_sat low low vdd vdd sg13_hv_pmos w=10u l=0.45u
Xhv_lin near low vdd vdd sg13_hv_pmos w=10u l=0.45u
Xhv_off low vdd vdd vdd sg13_hv_pmos w=10u l=0.45u
Xlv13_sat low low vdd vdd sg13_lv_pmos w=10u l=0.13u
Xlv13_lin near low vdd vdd sg13_lv_pmos w=10u l=0.13u
Xlv13_off low vdd vdd vdd sg13_lv_pmos w=10u l=0.13u
Xlv50_sat low low vdd vdd sg13_lv_pmos w=10u l=0.5u
Xlv50_lin near low vdd vdd sg13_lv_pmos w=10u l=0.5u
Xlv50_off low vdd vdd vdd sg13_lv_pmos w=10u l=0.5u
Xlv100_sat low low vdd vdd sg13_lv_pmos w=10u l=1.0u
Xlv100_lin near low vdd vdd sg13_lv_pmos w=10u l=1.0u
Xlv100_off low vdd vdd vdd sg13_lv_pmos w=10u l=1.0u

* thick NMOS, the footer that mirrors the rules
Xhvn_sat vdd vdd low low sg13_hv_nmos w=10u l=0.45u
Xhvn_lin far vdd low low sg13_hv_nmos w=10u l=0.45u
Xhvn_off vdd low low low sg13_hv_nmos w=10u l=0.45u

.control
op
* thick PMOS
let sat_ua = 1e5 * abs(@n.xhv_sat.nsg13_hv_pmos[ids])
let lin_kohm = 1e-2 * 0.05 / abs(@n.xhv_lin.nsg13_hv_pmos[ids])
let off_pa = 1e11 * abs(@n.xhv_off.nsg13_hv_pmos[ids])
let gate_ff = 1e14 * @n.xhv_sat.nsg13_hv_pmos[cgg]
echo "hv_sat_ua_per_um = $&sat_ua"
echo "hv_lin_kohm_um = $&lin_kohm"
echo "hv_off_pa_per_um = $&off_pa"
echo "hv_gate_ff_per_um = $&gate_ff"

* thin PMOS at three lengths
foreach device lv13 lv50 lv100
  let sat_ua = 1e5 * abs(@n.x{$device}_sat.nsg13_lv_pmos[ids])
  let lin_kohm = 1e-2 * 0.05 / abs(@n.x{$device}_lin.nsg13_lv_pmos[ids])
  let off_pa = 1e11 * abs(@n.x{$device}_off.nsg13_lv_pmos[ids])
  let gate_ff = 1e14 * @n.x{$device}_sat.nsg13_lv_pmos[cgg]
  echo "{$device}_sat_ua_per_um = $&sat_ua"
  echo "{$device}_lin_kohm_um = $&lin_kohm"
  echo "{$device}_off_pa_per_um = $&off_pa"
  echo "{$device}_gate_ff_per_um = $&gate_ff"
end

* thick NMOS
let sat_ua = 1e5 * abs(@n.xhvn_sat.nsg13_hv_nmos[ids])
let lin_kohm = 1e-2 * 0.05 / abs(@n.xhvn_lin.nsg13_hv_nmos[ids])
let off_pa = 1e11 * abs(@n.xhvn_off.nsg13_hv_nmos[ids])
echo "hvn_sat_ua_per_um = $&sat_ua"
echo "hvn_lin_kohm_um = $&lin_kohm"
echo "hvn_off_pa_per_um = $&off_pa"
.endc
.end
