* Retention sleep: isolation and sleep buffers, the periphery's supply switch, and the cut on VRD

.subckt sram_sleep SLP ISO ISO_INT ISO_B VRD VRD_INT VDDP VDD VSS

* These buffers sit on VDD and leak at full bias in sleep. The device that is off in sleep is thick
* oxide, or a long thin PMOS where it must be fast at ss, -40 C: there the thick PMOS gives about
* 5 uA/um, the 0.5 um thin one 38 uA/um for 1.1 nA/um of leakage at ff, 125 C.

* isolation buffers
XISO_B_N ISO_B ISO VSS VSS sg13_lv_nmos w=2.0u l=0.13u       $ drops the off devices well inside the edge before SLP, leaks only awake
XISO_B_P ISO_B ISO VDD VDD sg13_lv_pmos w=6.0u l=1.0u        $ about 0.3 pF of cut and off-device gates back on within two periods at ss
XISO_INT_N ISO_INT ISO_B VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ releases the clamps and the VRD dummy in step with ISO_B
XISO_INT_P ISO_INT ISO_B VDD VDD sg13_lv_pmos w=6.0u l=0.13u $ clamps on before SLP rises, leaks only awake

* sleep buffer
XSLP_B_N SLP_B SLP VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XSLP_B_P SLP_B SLP VDD VDD sg13_lv_pmos w=4.0u l=0.5u        $ starts the wake, into about 0.1 pF of gate

* gate drive, first section
* The first section alone charges VDDP from ground, so its width sets the rush current.
XGATE_A_N GATE_A SLP_B VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4 $ opens the first section within about 0.5 ns at ss
XGATE_A_P GATE_A SLP_B VDD VDD sg13_hv_pmos w=4.0u l=0.45u

* gate drive, second section: a NAND of SLP_B and VDDP itself
* The main section opens only once VDDP has passed the NMOS threshold, from any level that a sleep
* left it at, so it adds little to the rush. In sleep SLP_B keeps the NAND's stack open, so a VDDP
* drifting through mid-rail draws no current through it. VDDP reaches only gates here.
XGATE_B_P1 GATE_B SLP_B VDD VDD sg13_hv_pmos w=4.0u l=0.45u
XGATE_B_P2 GATE_B VDDP VDD VDD sg13_hv_pmos w=1.0u l=0.45u  $ holds the section off while VDDP is low
XGATE_B_N1 GATE_B SLP_B STACK VSS sg13_hv_nmos w=24u l=0.45u ng=4
XGATE_B_N2 STACK VDDP VSS VSS sg13_lv_nmos w=8.0u l=0.13u   $ thin, so that it opens at a low VDDP when cold

* supply switch, thick-oxide PMOS, source and well on VDD
* The width is set by the wake at ss, 1.08 V, -40 C, where the thick PMOS gives only 5 uA/um in
* saturation, and held by its leakage when hot: 77 pA/um at ff, 1.32 V, and 12 pA/um at ss, 1.08 V,
* where the whole periphery is allowed about 21 nA.
XSWITCH_A VDDP GATE_A VDD VDD sg13_hv_pmos w=240u l=0.45u ng=48   $ about 6 mA at ff from ground, well inside the VDD dip
XSWITCH_B VDDP GATE_B VDD VDD sg13_hv_pmos w=320u l=0.45u ng=64   $ the rest, for the wake at ss and the active drop

* read level cut
* The word-line drivers' read gates reach VRD only through this device, so no driver powering up at
* random under ISO can join a word-line to VRD. The gates' PMOS halves have a cut of their own.
* Its source sits at VRD, so at ss, -40 C it has only 0.65 V of drive. 160 um keeps it near
* 7 % of the 12 um read gate in series.
XVRD_CUT VRD_INT ISO_B VRD VSS sg13_lv_nmos w=160u l=0.13u ng=16
* The cut devices' gates swing by VDD on ISO_B, and their overlap and channel charge lands on the VRD
* line, about 30 mV on its 7.8 pF at each wake, which the VRD source returns only over some 12 ns.
* A shorted device on ISO_INT, which falls as ISO_B rises, takes back about the same charge.
XVRD_DUMMY VRD_INT ISO_INT VRD_INT VSS sg13_lv_nmos w=440u l=0.13u ng=44   $ 320 um left 12 mV at the wake
.ends sram_sleep
