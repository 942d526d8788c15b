* write_one: room for a one written through the write driver, as the highest word-line low level that still writes it
.include netlist/sram_cell4t.sp
.include netlist/sram_wdrv.sp
.include netlist/sram_precharge.sp

VDD vdd 0 {vdd}
.csparam supply={vdd}
.param write_low=0

* one write access, edges 2 ns apart: WRE from edge 1 to 6, the word-line at write_low from edge 2 to 5
VWRE wre_source 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
RWRE wre_source wre 1k
VWL wl_source 0 pwl(0 {vdd} 4n {vdd} 4.1n {write_low} 10n {write_low} 10.1n {vdd})
RWL wl_source wl 1k

* column: the written cell storing zero, fifteen zeros parked, precharge off, and the bit-line wire
* The sense amplifier's input is left out, which leaves the bit-line lighter and the write harder.
Xcell bl wl vdd 0 sram_cell4t
Xparked1 bl vdd vdd 0 sram_cell4t
Xparked2 bl vdd vdd 0 sram_cell4t
Xparked3 bl vdd vdd 0 sram_cell4t
Xparked4 bl vdd vdd 0 sram_cell4t
Xparked5 bl vdd vdd 0 sram_cell4t
Xparked6 bl vdd vdd 0 sram_cell4t
Xparked7 bl vdd vdd 0 sram_cell4t
Xparked8 bl vdd vdd 0 sram_cell4t
Xparked9 bl vdd vdd 0 sram_cell4t
Xparked10 bl vdd vdd 0 sram_cell4t
Xparked11 bl vdd vdd 0 sram_cell4t
Xparked12 bl vdd vdd 0 sram_cell4t
Xparked13 bl vdd vdd 0 sram_cell4t
Xparked14 bl vdd vdd 0 sram_cell4t
Xparked15 bl vdd vdd 0 sram_cell4t
Xprecharge bl vdd vdd sram_precharge
Xwire bl 0 cparasitic c=13.7f

* write driver with DIN high, awake
Xdriver vdd wre bl vdd vdd vdd 0 sram_wdrv

.ic v(xcell.st)=0 v(xcell.stb)={vdd} v(bl)={vdd}
.tran 10p 14n 0 20p
.save v(xcell.st) v(xcell.stb)

.control
* Loop state is kept in the constant plot, and each simulation's plot is destroyed once read.
* The window runs from 0.2 V under VSS, where the write is expected to succeed, to 0.6 V over it.
let low = -0.2
let high = 0.6
repeat 8
  let level = (low + high)/2
  alterparam write_low = $&level
  reset
  run
  let state = v(xcell.st) - v(xcell.stb)
  let held = -10
  meas tran held find state at=14n
  set held_text = "$&held"
  destroy all

  let held = $held_text
  if held gt 0
    let low = level
  else
    let high = level
  end
end
let write_one_margin_mv = 1000*(low + high)/2
echo "write_one_margin_mv = $&write_one_margin_mv"
.endc
.end
