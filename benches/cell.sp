* cell: trip point, written levels, read current and read disturb of one cell
.include netlist/sram_cell4t.sp
.include benches/levels.sp

VDD VDD 0 {vdd}
.csparam supply={vdd}

* write pulses: bit-line low from 0.5 ns, word-line at VSS from 1 ns to 7 ns, 100 ps edges
VWL WLS 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 7n 0 7.1n {vdd})
VBLW BLSW 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 8n 0 8.1n {vdd})
RWLW WLS WLW 1k
RBLW BLSW BLW 300

* write zero into a one, normal cell
Xwzero BLW WLW VDD 0 sram_cell4t
* write one into a zero
RBLH VDD BLH 300
Xwone BLH WLW VDD 0 sram_cell4t
* written zero with STB held at VSS, so MD stays off and ST shows what MA alone reaches
Xbare BLW WLW VDD 0 sram_cell4t
RCLAMP xbare.stb 0 1

* read of a zero: word-line at VRD for 4 ns, bit-line fed from VDD through 2 kOhm
VRDS RDS 0 PWL(0 {vdd} 1n {vdd} 1.1n {vrd + vrd_shift} 5n {vrd + vrd_shift} 5.1n {vdd})
RWLR RDS WLR 1.5k
RBLR VDD BLR 2k
Xread BLR WLR VDD 0 sram_cell4t

* trip-point probe on the bare cell
VFORCE FORCE 0 0
RFORCE FORCE xbare.st 1e18

.ic v(xwzero.st)={vdd} v(xwzero.stb)=0 v(xwone.st)=0 v(xwone.stb)={vdd} v(xbare.st)={vdd} v(xread.st)=0 v(xread.stb)={vdd}

.control
* The transient starts from an operating point with the written levels held, not from 'uic':
* under 'uic' the supply steps from 0 V in the first step and the latch may settle either way.
tran 5p 20n 0 20p
meas tran zero_level FIND v(xbare.st) AT=7n
meas tran written_zero FIND v(xwzero.st) AT=20n
meas tran written_one FIND v(xwone.st) AT=20n
meas tran disturb_peak MAX v(xread.st) from=1n to=6n
meas tran read_level AVG v(blr) from=4n to=5n
let read_ua = (supply - read_level) / 2e3 * 1e6
echo "read_ua = $&read_ua"
let written_zero_mv = 1e3 * written_zero
echo "written_zero_mv = $&written_zero_mv"
set zero_level = $&zero_level
set disturb_peak = $&disturb_peak

alter RFORCE resistance=1
alter RCLAMP resistance=1e18
dc VFORCE 0 $&supply 1m
meas dc vm WHEN v(xbare.stb)=v(xbare.st) CROSS=1

let write_zero_margin_mv = 1e3 * (vm - $zero_level)
let disturb_margin_mv = 1e3 * (vm - $disturb_peak)
echo "write_zero_margin_mv = $&write_zero_margin_mv"
echo "disturb_margin_mv = $&disturb_margin_mv"
.endc
.end
