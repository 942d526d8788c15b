* func: checkerboard and its inverse written and read back, nearest and farthest words
.include netlist/sram_core.sp
.include netlist/sram_array.sp
.include netlist/sram_row.sp
.include netlist/sram_precharge.sp
.include netlist/sram_cell4t.sp
.include netlist/sram_macro.sp
.include benches/levels.sp
.include benches/macro_start.sp
.option klu

* sequencer and host image
* The path is relative to the project root, which the control section makes the working folder.
.model cosim_image d_cosim simulation="ivlng" sim_args=["build/cosim/func/cosim_top.vvp"] delay=100p
.include benches/drive.sp

* read level through its source impedance, at its law or at an edge of its window
VVRD vrd_source 0 {vrd + vrd_shift}
RVRD vrd_source vrd 1.5k

* sense reference through its source impedance, at its law or at an edge of its window
VVREF vref_source 0 {vref + vref_shift}
RVREF vref_source vref 2k

.save v(done) v(errors7) v(errors6) v(errors5) v(errors4) v(errors3) v(errors2) v(errors1) v(errors0)
.tran 100p 146n
* The error bits are read on DONE's edge, so every one of them fails if DONE never rises.
.meas tran done_level find v(done) at=145n
.meas tran done param='done_level > vdd/2'
.meas tran errors_bit0 find v(errors0) when v(done)='vdd/2' rise=1
.meas tran errors_bit1 find v(errors1) when v(done)='vdd/2' rise=1
.meas tran errors_bit2 find v(errors2) when v(done)='vdd/2' rise=1
.meas tran errors_bit3 find v(errors3) when v(done)='vdd/2' rise=1
.meas tran errors_bit4 find v(errors4) when v(done)='vdd/2' rise=1
.meas tran errors_bit5 find v(errors5) when v(done)='vdd/2' rise=1
.meas tran errors_bit6 find v(errors6) when v(done)='vdd/2' rise=1
.meas tran errors_bit7 find v(errors7) when v(done)='vdd/2' rise=1
.meas tran errors param='1*(errors_bit0 > vdd/2) + 2*(errors_bit1 > vdd/2) + 4*(errors_bit2 > vdd/2) + 8*(errors_bit3 > vdd/2) + 16*(errors_bit4 > vdd/2) + 32*(errors_bit5 > vdd/2) + 64*(errors_bit6 > vdd/2) + 128*(errors_bit7 > vdd/2)'

.control
* The bridges and the cosimulation would cut the time-step tolerance to a seventh; the default
* roughly halves the run time and moved no printed figure by more than 0.1 mV or 5 ps.
set xtrtol=7
setcs project = "$ROOT"
cd $project
.endc
.end
