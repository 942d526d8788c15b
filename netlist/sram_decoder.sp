* 4-to-16 row decoder

* Address bit buffer, true and complement lines
.subckt sram_decoder_abuf A AT AC VDD VSS
* input stage
XN1 N1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ small input load for the control path that drives A
XP1 N1 A VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ about 1.6x the NMOS for a centred trip point
XN2 N2 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ same as the input stage, it only feeds the complement driver
XP2 N2 N1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u    $ same ratio as the input stage

* line drivers
XN3 AT N1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u    $ drives 8 NAND4 inputs (about 11 fF) and 10 fF of wire at fan-out 6
XP3 AT N1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u    $ twice the NMOS for even edges on the same load
XN4 AC N2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u    $ same load as the true line
XP4 AC N2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u    $ same load as the true line
.ends sram_decoder_abuf

* Row gate, output low when all four inputs are high
.subckt sram_decoder_nand4 Y D C B A VDD VSS
XN1 Y D S1 VSS sg13_lv_nmos w=0.6u l=0.13u       $ four in series, 0.6 um keeps the stack near a 0.15 um inverter pull-down
XN2 S1 C S2 VSS sg13_lv_nmos w=0.6u l=0.13u      $ as above
XN3 S2 B S3 VSS sg13_lv_nmos w=0.6u l=0.13u      $ as above
XN4 S3 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u     $ as above
XP1 Y D VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ parallel pull-ups, small because the address settles a full period before the word-line enable
XP2 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ as above
XP3 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ as above
XP4 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ as above
.ends sram_decoder_nand4

* Decoder, both buses MSB first, ROW_B[i] low when A equals i
.subckt sram_decoder A3 A2 A1 A0 ROW_B15 ROW_B14 ROW_B13 ROW_B12 ROW_B11 ROW_B10
+ ROW_B9 ROW_B8 ROW_B7 ROW_B6 ROW_B5 ROW_B4 ROW_B3 ROW_B2 ROW_B1 ROW_B0 VDD VSS

* address buffers
XB3 A3 AT3 AC3 VDD VSS sram_decoder_abuf
XB2 A2 AT2 AC2 VDD VSS sram_decoder_abuf
XB1 A1 AT1 AC1 VDD VSS sram_decoder_abuf
XB0 A0 AT0 AC0 VDD VSS sram_decoder_abuf

* row gates
XR0 ROW_B0 AC3 AC2 AC1 AC0 VDD VSS sram_decoder_nand4
XR1 ROW_B1 AC3 AC2 AC1 AT0 VDD VSS sram_decoder_nand4
XR2 ROW_B2 AC3 AC2 AT1 AC0 VDD VSS sram_decoder_nand4
XR3 ROW_B3 AC3 AC2 AT1 AT0 VDD VSS sram_decoder_nand4
XR4 ROW_B4 AC3 AT2 AC1 AC0 VDD VSS sram_decoder_nand4
XR5 ROW_B5 AC3 AT2 AC1 AT0 VDD VSS sram_decoder_nand4
XR6 ROW_B6 AC3 AT2 AT1 AC0 VDD VSS sram_decoder_nand4
XR7 ROW_B7 AC3 AT2 AT1 AT0 VDD VSS sram_decoder_nand4
XR8 ROW_B8 AT3 AC2 AC1 AC0 VDD VSS sram_decoder_nand4
XR9 ROW_B9 AT3 AC2 AC1 AT0 VDD VSS sram_decoder_nand4
XR10 ROW_B10 AT3 AC2 AT1 AC0 VDD VSS sram_decoder_nand4
XR11 ROW_B11 AT3 AC2 AT1 AT0 VDD VSS sram_decoder_nand4
XR12 ROW_B12 AT3 AT2 AC1 AC0 VDD VSS sram_decoder_nand4
XR13 ROW_B13 AT3 AT2 AC1 AT0 VDD VSS sram_decoder_nand4
XR14 ROW_B14 AT3 AT2 AT1 AC0 VDD VSS sram_decoder_nand4
XR15 ROW_B15 AT3 AT2 AT1 AT0 VDD VSS sram_decoder_nand4

* address line wiring, about 40 um along the 16 rows
XCT3 AT3 VSS cparasitic c=10f
XCC3 AC3 VSS cparasitic c=10f
XCT2 AT2 VSS cparasitic c=10f
XCC2 AC2 VSS cparasitic c=10f
XCT1 AT1 VSS cparasitic c=10f
XCC1 AC1 VSS cparasitic c=10f
XCT0 AT0 VSS cparasitic c=10f
XCC0 AC0 VSS cparasitic c=10f
.ends sram_decoder
