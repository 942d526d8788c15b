* leak: standby current of the cell against the 6T reference, both states
.include netlist/sram_cell4t.sp
.include netlist/sram_cell6t.sp

* one supply per cell, carrying its VDD, its bit-lines and a word-line parked at VDD
VONE SONE 0 {vdd}
Xone SONE SONE SONE 0 sram_cell4t
VZERO SZERO 0 {vdd}
Xzero SZERO SZERO SZERO 0 sram_cell4t

* the 6T reference holds its word-line at VSS
VREFONE RONE 0 {vdd}
Xrefone RONE RONE 0 RONE 0 sram_cell6t
VREFZERO RZERO 0 {vdd}
Xrefzero RZERO RZERO 0 RZERO 0 sram_cell6t

.ic v(xone.st)={vdd} v(xone.stb)=0 v(xzero.st)=0 v(xzero.stb)={vdd}
.ic v(xrefone.q)={vdd} v(xrefone.qb)=0 v(xrefzero.q)=0 v(xrefzero.qb)={vdd}

.control
* The transient starts from an operating point with the written levels held, not from 'uic':
* under 'uic' the supply steps from 0 V in the first step and the latch may settle either way.
tran 1u 2m 0 20u
meas tran i_one AVG i(VONE) from=1.8m to=2m
meas tran i_zero AVG i(VZERO) from=1.8m to=2m
meas tran i_ref_one AVG i(VREFONE) from=1.8m to=2m
meas tran i_ref_zero AVG i(VREFZERO) from=1.8m to=2m
meas tran st_one FIND v(xone.st) AT=2m
meas tran q_ref_one FIND v(xrefone.q) AT=2m
let cell_pa = -1e12 * (i_one + i_zero) / 2
let reference_pa = -1e12 * (i_ref_one + i_ref_zero) / 2
let ratio = 100 * cell_pa / reference_pa
echo "cell_pa = $&cell_pa"
echo "reference_pa = $&reference_pa"
echo "ratio_pct = $&ratio"
.endc
.end
