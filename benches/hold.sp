* hold: one cell in standby, both states, and the write-traffic balance of a stored one
.include netlist/sram_cell4t.sp

VDD VDD 0 {vdd}

* standby: bit-line and word-line parked at VDD through the precharge and word-line pull-up resistance
VBLONE BLSONE 0 {vdd}
RBLONE BLSONE BLONE 2k
RWLONE VDD WLONE 2k
Xone BLONE WLONE VDD 0 sram_cell4t
RBLZERO VDD BLZERO 2k
RWLZERO VDD WLZERO 2k
Xzero BLZERO WLZERO VDD 0 sram_cell4t

* probes that force ST for V_M and the traffic balance
* They hang off 1e18 ohm while the cell holds, which leaks under 1e-18 A.
VFONE FONE 0 0
RFONE FONE xone.st 1e18
VFZERO FZERO 0 0
RFZERO FZERO xzero.st 1e18

.csparam supply={vdd}

.ic v(xone.st)={vdd} v(xone.stb)=0 v(xzero.st)=0 v(xzero.stb)={vdd}

.control
echo "supply = $&supply"

* settled transient from the written levels
* The transient starts from an operating point with the written levels held, not from 'uic':
* under 'uic' the supply steps from 0 V in the first step and the latch may settle either way.
tran 10u 50m 0 1m
meas tran st_one_tran FIND v(xone.st) AT=50m
meas tran stb_one_tran FIND v(xone.stb) AT=50m
meas tran st_zero_tran FIND v(xzero.st) AT=50m
meas tran stb_zero_tran FIND v(xzero.stb) AT=50m

* DC balance of each storage node, forced through its probe
* An operating point under .nodeset found the flipped state of a healthy one at tt, 1.32 V, -40 C,
* so the DC levels come from the net current into ST instead.
alter RFONE resistance=1
alter RFZERO resistance=1
dc VFONE 0 $&supply 2m
meas dc vm_one WHEN v(xone.stb)=v(xone.st) CROSS=1
wrdata one_standby i(VFONE) v(xone.stb)
dc VFZERO 0 $&supply 2m
meas dc vm_zero WHEN v(xzero.stb)=v(xzero.st) CROSS=1
wrdata zero_standby i(VFZERO) v(xzero.stb)

* write traffic: the one with its bit-line low
alter VBLONE dc=0
dc VFONE 0 $&supply 2m
wrdata one_bitline_low i(VFONE) v(xone.stb)
.endc
.end
