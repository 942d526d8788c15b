* model_cell: read current of a stored zero against its bit-line level, and the charge that a read draws
.include @header@
.include @netlist@
.include @root@/netlist/sram_cell4t.sp
.include @root@/benches/levels.sp

VDD vdd 0 {vdd}

* read of a zero, word-line at VRD through 1.5 kOhm, bit-line forced for the sweep
VWLR wlr_source 0 {vrd}
RWLR wlr_source wlr 1.5k
VBLR blr 0 {vdd}
Xread blr wlr vdd 0 sram_cell4t
* STB is held at VDD through 1 Ohm, where a zero keeps it during a read. Held still, a read zero flips
* at sf, 125 C, while the 4 ns of a real read leave it 373 mV under the trip point.
VSTB stb_hold 0 {vdd}
RSTB stb_hold xread.stb 1
.nodeset v(xread.st)=0

* charge drawn from a bit-line held at VDD when the word-line falls to VRD at 1 ns
* One cell holds a one at the read bench's standby start, one a one at VDD, one a zero.
VWLS wls_source 0 pwl(0 {vdd} 1n {vdd} 1.1n {vrd})
RWLSTART wls_source wlstart 1.5k
RWLFULL wls_source wlfull 1.5k
RWLZERO wls_source wlzero 1.5k
VBLSTART blstart 0 {vdd}
VBLFULL blfull 0 {vdd}
VBLZERO blzero 0 {vdd}
Xstart blstart wlstart vdd 0 sram_cell4t
Xfull blfull wlfull vdd 0 sram_cell4t
Xzero blzero wlzero vdd 0 sram_cell4t
.ic v(xstart.st)={@one_start@} v(xstart.stb)=0 v(xfull.st)={vdd} v(xfull.stb)=0 v(xzero.st)=0 v(xzero.stb)={vdd}

.csparam supply={vdd}
.csparam reference={vref}
.csparam shift_ma=@shift_ma@
.csparam shift_md=@shift_md@
.csparam shift_mp=@shift_mp@
.csparam shift_mn=@shift_mn@

.control
echo "supply = $&supply"
echo "reference = $&reference"

* read current against the bit-line's drop, from 50 mV over VDD to 600 mV under it
let top = const.supply + 0.05
let bottom = const.supply - 0.6
dc VBLR $&top $&bottom -5m
wrdata read_sweep i(VBLR) v(xread.st)
destroy all

* read current at VDD with each threshold moved by plus and minus one sigma
op
let read_a = -i(VBLR)
let st = v(xread.st)
echo "read_nominal = $&read_a"
echo "read_st = $&st"
destroy all
let shift = const.shift_ma
alter @n.xread.xma.nsg13_lv_pmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_ma_plus = $&read_a"
destroy all
let shift = -const.shift_ma
alter @n.xread.xma.nsg13_lv_pmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_ma_minus = $&read_a"
destroy all
alter @n.xread.xma.nsg13_lv_pmos[delvto] = 0
let shift = const.shift_md
alter @n.xread.xmd.nsg13_hv_nmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_md_plus = $&read_a"
destroy all
let shift = -const.shift_md
alter @n.xread.xmd.nsg13_hv_nmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_md_minus = $&read_a"
destroy all
alter @n.xread.xmd.nsg13_hv_nmos[delvto] = 0
let shift = const.shift_mp
alter @n.xread.xmp.nsg13_lv_pmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_mp_plus = $&read_a"
destroy all
let shift = -const.shift_mp
alter @n.xread.xmp.nsg13_lv_pmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_mp_minus = $&read_a"
destroy all
alter @n.xread.xmp.nsg13_lv_pmos[delvto] = 0
let shift = const.shift_mn
alter @n.xread.xmn.nsg13_lv_nmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_mn_plus = $&read_a"
destroy all
let shift = -const.shift_mn
alter @n.xread.xmn.nsg13_lv_nmos[delvto] = $&shift
op
let read_a = -i(VBLR)
echo "read_mn_minus = $&read_a"
destroy all
alter @n.xread.xmn.nsg13_lv_nmos[delvto] = 0

* charge drawn in the 4 ns from the word-line's fall, and the steady current at its end
tran 5p 5n
meas tran charge_start INTEG i(VBLSTART) FROM=0 TO=5n
meas tran charge_full INTEG i(VBLFULL) FROM=0 TO=5n
meas tran charge_zero INTEG i(VBLZERO) FROM=0 TO=5n
meas tran current_zero_end FIND i(VBLZERO) AT=5n
meas tran st_start_end FIND v(xstart.st) AT=5n
echo "charge_start = $&charge_start"
echo "charge_full = $&charge_full"
echo "charge_zero = $&charge_zero"
echo "current_zero_end = $&current_zero_end"
echo "st_start_end = $&st_start_end"
.endc
.end
