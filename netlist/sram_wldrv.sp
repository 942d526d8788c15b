* Three-level word-line driver

.subckt sram_wldrv ROW_B WLE RDE WRE VRD WL ISO ISO_B VDDP VDD VSS

* row select
XNROW ROW ROW_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static, settles a period before WLE
XPROW ROW ROW_B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u      $ static, small load on the decoder
XNSEL1 SELB WLE NS1 VSS sg13_lv_nmos w=3.0u l=0.13u      $ series pair pulls SELB down on the critical WLE rise into about 30 um of gate
XNSEL2 NS1 ROW VSS VSS sg13_lv_nmos w=3.0u l=0.13u       $ same as the WLE device
XPSEL1 SELB WLE VDDP VDDP sg13_lv_pmos w=3.0u l=0.13u      $ starts the release on WLE fall, alone in its branch
XPSEL2 SELB ROW VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u      $ static path, minimum useful width
XNSEL SEL SELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ true select for the read gate's stack
XPSEL SEL SELB VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u       $ twice the NMOS

* mode steering, static during WLE
XNWRE WREB WRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static
XPWRE WREB WRE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u      $ static
XNRON1 RONB RDE NR1 VSS sg13_lv_nmos w=0.4u l=0.13u     $ static, RONB low only for RDE high and WRE low
XNRON2 NR1 WREB VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ static
XPRON1 RONB RDE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u     $ static
XPRON2 RONB WREB VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u    $ static
XNRON RON RONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static
XPRON RON RONB VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u      $ static

* pull-up gate, NAND of SELB, RP and DNB
* PUG may fall only once RP and DNB report both lower paths off, and the lower paths open only
* once PUG reports the pull-up off. This interlock keeps VDD, VSS and VRD from ever being joined.
XPPUG1 PUG SELB VDDP VDDP sg13_lv_pmos w=2.5u l=0.13u     $ turns the pull-up off first on WLE rise, drives 3 um of PMOS gate, the read stack and PUGB
XPPUG2 PUG RP VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u       $ only holds PUG while the read path is on
XPPUG3 PUG DNB VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u      $ only holds PUG while the write path is on
XNPUG1 PUG SELB NP1 VSS sg13_lv_nmos w=2.0u l=0.13u     $ three in series, wide so the word-line is back at VDD well inside the period before WRE falls
XNPUG2 NP1 RP NP2 VSS sg13_lv_nmos w=2.0u l=0.13u       $ as above
XNPUG3 NP2 DNB VSS VSS sg13_lv_nmos w=2.0u l=0.13u      $ as above
XNPUGB PUGB PUG VSS VSS sg13_lv_nmos w=0.8u l=0.13u     $ falls on WLE rise to open the write path, one NOR3 input
XPPUGB PUGB PUG VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u     $ only has to rise on WLE fall, off the critical edge

* read path, PMOS gate RP = not (SEL and PUG and RON, or RN)
* RP falls one stage after PUG rises, and the RN term keeps it low on release until the NMOS gate
* has fallen, so PUG still waits for both halves of the transmission gate.
XNRP1 RP SEL NRP1 VSS sg13_lv_nmos w=4.0u l=0.13u       $ three in series pull RP down into 2 um of TG gate and the RN NOR
XNRP2 NRP1 PUG NRP2 VSS sg13_lv_nmos w=4.0u l=0.13u     $ as above
XNRP3 NRP2 RON VSS VSS sg13_lv_nmos w=4.0u l=0.13u      $ as above, static input next to the rail
XNRP4 RP RN VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ only holds RP low while RN is high
XPRP1 PRP RN VDDP VDDP sg13_lv_pmos w=6.0u l=0.13u        $ RP can rise only once RN is low
XPRP2 RP SEL PRP VDDP sg13_lv_pmos w=6.0u l=0.13u        $ the release path, in series with the RN device
XPRP3 RP PUG PRP VDDP sg13_lv_pmos w=0.4u l=0.13u        $ static hold in idle
XPRP4 RP RON PRP VDDP sg13_lv_pmos w=0.4u l=0.13u        $ static hold outside read mode

* read path, NMOS gate RN = not (SELB or RP)
XPRN1 RN RP NRN1 VDDP sg13_lv_pmos w=8.0u l=0.13u        $ two in series raise RN into the 12 um TG NMOS
XPRN2 NRN1 SELB VDDP VDDP sg13_lv_pmos w=8.0u l=0.13u     $ as above
XNRN1 RN SELB VSS VSS sg13_lv_nmos w=3.0u l=0.13u       $ cuts the TG NMOS first on WLE fall
XNRN2 RN RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ static hold outside read mode

* write path gate, NOR of SELB, PUGB and WREB
XPDN1 DN PUGB NDN1 VDDP sg13_lv_pmos w=2.0u l=0.13u      $ three in series raise DN into the pull-down gate
XPDN2 NDN1 SELB NDN2 VDDP sg13_lv_pmos w=2.0u l=0.13u    $ as above
XPDN3 NDN2 WREB VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u     $ as above, static input next to the rail
XNDN1 DN SELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ cuts the pull-down first on WLE fall
XNDN2 DN PUGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ never the first to fall
XNDN3 DN WREB VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ static
XNDNB DNB DN VSS VSS sg13_lv_nmos w=0.4u l=0.13u        $ reports the pull-down state to PUG, one NAND3 input
XPDNB DNB DN VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u        $ as above

* output stage, always on
* The pull-up is also the word-line's park device. Its source and well sit on VDD, and its gate
* falls with VDDP, so a collapsing rail turns it on. ISO holds its gate low through the wake, while
* the driver's logic powers up in a random state.
XPUP WL PUG VDD VDD sg13_lv_pmos w=3.0u l=0.13u         $ restores the word-line from VSS to VDD - 10 mV about 0.45 ns after PUG falls at ss
XPUG_CLAMP PUG ISO VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ keeps PUG low while the logic settles
* write pull-down, cut by ISO_B so that no half-powered DN can pull the word-line down
XNDN WL DN NDN VSS sg13_lv_nmos w=3.0u l=0.13u          $ with the cut, about the 1.5 um pull-down it replaced
XNDN_CUT NDN ISO_B VSS VSS sg13_hv_nmos w=8.0u l=0.45u  $ thick, for 0.7 nA in sleep at ff where a thin pair leaked 6 nA
* At the read level the NMOS has only 0.65 V of gate drive and sets the tail of the settling, so it is wide.
* The PMOS helps only in the first few hundred mV of the fall.
XNTG WL RN VRD VSS sg13_lv_nmos w=12u l=0.13u           $ word-line within 10 mV of VRD 0.95 ns after WLE at ss, with the MIM on VRD
XPTG WL RP PN VDD sg13_lv_pmos w=2.0u l=0.13u           $ a wider device settles no faster
* In sleep RP falls with VDDP and the PMOS turns on, so its own cut keeps it off the shared VRD line.
* Without it every row lifts that line to VDD, and the line's charge lands on the VRD pin at the wake.
XPTG_CUT PN ISO_B VRD VSS sg13_lv_nmos w=8.0u l=0.13u   $ costs the settling about 10 ps at ss against no cut
* The wide TG NMOS drops about 80 mV of charge onto the floating word-line when RN falls, which at
* sf, 125 C flips a zero being read. A dummy NMOS on SELB, which rises just before RN falls, returns that charge.
XNDUM WL SELB WL VSS sg13_lv_nmos w=9.0u l=0.13u        $ three quarters of the TG NMOS, for its channel and overlap charge
.ends sram_wldrv
