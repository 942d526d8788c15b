* Retention sleep: isolation and sleep buffers, the periphery's supply switch, and the cut on VRD

.subckt sram_sleep SLP ISO ISO_INT ISO_B VRD VRD_INT VDDP VDD VSS

* These buffers sit on VDD and leak at full bias in sleep, so the device that is off in sleep is
* thick oxide. Where it must be fast at ss, -40 C it is wide: the thick PMOS gives 5 uA/um there and
* leaks 9 pA/um at ss, 1.08 V, 125 C, a better ratio than the long thin PMOS.

* isolation buffers
* ISO_B drives about 0.6 pF of cut and off-device gates, and ISO_INT only the clamps, so that both
* have released well before the first access after a wake uses them.
XISO_B_N ISO_B ISO VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=2 $ ISO_B down, then the clamps on, within a period at ss; leaks only awake
XISO_B_P ISO_B ISO VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6   $ ISO_B up within about 2 ns at ss
XISO_INT_N ISO_INT ISO_B VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ releases the clamps within about 1 ns of ISO_B
XISO_INT_P ISO_INT ISO_B VDD VDD sg13_lv_pmos w=6.0u l=0.13u $ clamps on before SLP rises, leaks only awake

* sleep buffer
XSLP_B_N SLP_B SLP VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XSLP_B_P SLP_B SLP VDD VDD sg13_hv_pmos w=30u l=0.45u ng=3   $ starts the wake, into about 0.1 pF of gate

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
* line, 33 to 44 mV on its 7.8 pF at each wake, which the VRD source returns only over some 12 ns.
* A shorted device on the pin side, whose gate falls as ISO_B rises, takes back about the same charge.
* It has a driver of its own, because on ISO_INT it held the clamps on into the first read at ss.
XDUMMY_GATE_N DUMMY_GATE ISO_B VSS VSS sg13_hv_nmos w=8.0u l=0.45u
XDUMMY_GATE_P DUMMY_GATE ISO_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u   $ on in sleep, leaks only awake
XVRD_DUMMY VRD DUMMY_GATE VRD VSS sg13_lv_nmos w=440u l=0.13u ng=44   $ 320 um left 12 mV at the wake
.ends sram_sleep
