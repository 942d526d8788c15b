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
XSLP_B_P SLP_B SLP VDD VDD sg13_hv_pmos w=30u l=0.45u ng=3   $ starts the wake, into about 0.07 pF of gate

* gate drive
XGATE_N GATE SLP_B VSS VSS sg13_hv_nmos w=36u l=0.45u ng=6   $ 1 um for every 10 um of switch, well inside the wake at ss
XGATE_P GATE SLP_B VDD VDD sg13_hv_pmos w=4.0u l=0.45u

* supply switch, thick-oxide PMOS, source and well on VDD
* The width is held by its leakage when hot, 82 pA/um at ff, 1.32 V, 125 C, against the array on a
* one background, which draws about half of a zero background's current. It opens in one step.
* Staged, its first section alone had to lift VDDP past the threshold of the NAND that opened the
* rest, which stretched the wake at ss, -40 C to 3.8 ns with 160 um, while the whole width at once
* dips the VDD pin only about 14 mV at ff.
XSWITCH VDDP GATE VDD VDD sg13_hv_pmos w=360u l=0.45u ng=72   $ wakes in 2.8 ns at ss; 4.2 % of a one background's array at ff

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
