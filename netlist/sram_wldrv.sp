* Three-level word-line driver

.subckt sram_wldrv ROW_B WLE RDE WRE VRD WL VDD VSS

* row select
XNROW ROW ROW_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static, settles a period before WLE
XPROW ROW ROW_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static, small load on the decoder
XNSEL1 SELB WLE NS1 VSS sg13_lv_nmos w=3.0u l=0.13u      $ series pair pulls SELB down on the critical WLE rise into about 30 um of gate
XNSEL2 NS1 ROW VSS VSS sg13_lv_nmos w=3.0u l=0.13u       $ same as the WLE device
XPSEL1 SELB WLE VDD VDD sg13_lv_pmos w=3.0u l=0.13u      $ starts the release on WLE fall, alone in its branch
XPSEL2 SELB ROW VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static path, minimum useful width
XNSEL SEL SELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ true select for the read gate's stack
XPSEL SEL SELB VDD VDD sg13_lv_pmos w=2.0u l=0.13u       $ twice the NMOS

* mode steering, static during WLE
XNWRE WREB WRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static
XPWRE WREB WRE VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static
XNRON1 RONB RDE NR1 VSS sg13_lv_nmos w=0.4u l=0.13u     $ static, RONB low only for RDE high and WRE low
XNRON2 NR1 WREB VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ static
XPRON1 RONB RDE VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ static
XPRON2 RONB WREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ static
XNRON RON RONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static
XPRON RON RONB VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static

* pull-up gate, NAND of SELB, RP and DNB
* PUG may fall only once RP and DNB report both lower paths off, and the lower paths open only
* once PUG reports the pull-up off. This interlock keeps VDD, VSS and VRD from ever being joined.
XPPUG1 PUG SELB VDD VDD sg13_lv_pmos w=2.5u l=0.13u     $ turns the pull-up off first on WLE rise, drives 3 um of PMOS gate, the read stack and PUGB
XPPUG2 PUG RP VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ only holds PUG while the read path is on
XPPUG3 PUG DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ only holds PUG while the write path is on
XNPUG1 PUG SELB NP1 VSS sg13_lv_nmos w=2.0u l=0.13u     $ three in series, wide so the word-line is back at VDD well inside the period before WRE falls
XNPUG2 NP1 RP NP2 VSS sg13_lv_nmos w=2.0u l=0.13u       $ as above
XNPUG3 NP2 DNB VSS VSS sg13_lv_nmos w=2.0u l=0.13u      $ as above
XNPUGB PUGB PUG VSS VSS sg13_lv_nmos w=0.8u l=0.13u     $ falls on WLE rise to open the write path, one NOR3 input
XPPUGB PUGB PUG VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ only has to rise on WLE fall, off the critical edge

* read path, PMOS gate RP = not (SEL and PUG and RON, or RN)
* RP falls one stage after PUG rises, and the RN term keeps it low on release until the NMOS gate
* has fallen, so PUG still waits for both halves of the transmission gate.
XNRP1 RP SEL NRP1 VSS sg13_lv_nmos w=4.0u l=0.13u       $ three in series pull RP down into 2 um of TG gate and the RN NOR
XNRP2 NRP1 PUG NRP2 VSS sg13_lv_nmos w=4.0u l=0.13u     $ as above
XNRP3 NRP2 RON VSS VSS sg13_lv_nmos w=4.0u l=0.13u      $ as above, static input next to the rail
XNRP4 RP RN VSS VSS sg13_lv_nmos w=0.4u l=0.13u         $ only holds RP low while RN is high
XPRP1 PRP RN VDD VDD sg13_lv_pmos w=6.0u l=0.13u        $ RP can rise only once RN is low
XPRP2 RP SEL PRP VDD sg13_lv_pmos w=6.0u l=0.13u        $ the release path, in series with the RN device
XPRP3 RP PUG PRP VDD sg13_lv_pmos w=0.4u l=0.13u        $ static hold in idle
XPRP4 RP RON PRP VDD sg13_lv_pmos w=0.4u l=0.13u        $ static hold outside read mode

* read path, NMOS gate RN = not (SELB or RP)
XPRN1 RN RP NRN1 VDD sg13_lv_pmos w=8.0u l=0.13u        $ two in series raise RN into the 12 um TG NMOS
XPRN2 NRN1 SELB VDD VDD sg13_lv_pmos w=8.0u l=0.13u     $ as above
XNRN1 RN SELB VSS VSS sg13_lv_nmos w=3.0u l=0.13u       $ cuts the TG NMOS first on WLE fall
XNRN2 RN RP VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ static hold outside read mode

* write path gate, NOR of SELB, PUGB and WREB
XPDN1 DN PUGB NDN1 VDD sg13_lv_pmos w=2.0u l=0.13u      $ three in series raise DN into the pull-down gate
XPDN2 NDN1 SELB NDN2 VDD sg13_lv_pmos w=2.0u l=0.13u    $ as above
XPDN3 NDN2 WREB VDD VDD sg13_lv_pmos w=2.0u l=0.13u     $ as above, static input next to the rail
XNDN1 DN SELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ cuts the pull-down first on WLE fall
XNDN2 DN PUGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ never the first to fall
XNDN3 DN WREB VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ static
XNDNB DNB DN VSS VSS sg13_lv_nmos w=0.4u l=0.13u        $ reports the pull-down state to PUG, one NAND3 input
XPDNB DNB DN VDD VDD sg13_lv_pmos w=1.0u l=0.13u        $ as above

* output stage
XPUP WL PUG VDD VDD sg13_lv_pmos w=3.0u l=0.13u         $ restores the word-line from VSS to VDD - 10 mV about 0.45 ns after PUG falls at ss
XNDN WL DN VSS VSS sg13_lv_nmos w=1.5u l=0.13u          $ write pull-down, WL below 10 % of VDD about 0.35 ns after DN rises at ss
* At the read level the NMOS has only 0.65 V of gate drive and sets the tail of the settling, so it is wide.
* The PMOS helps only in the first few hundred mV of the fall, and in standby it leaks from VDD into VRD.
XNTG WL RN VRD VSS sg13_lv_nmos w=12u l=0.13u           $ word-line within 10 mV of VRD 0.9 ns after WLE at ss, with the MIM on VRD
XPTG WL RP VRD VDD sg13_lv_pmos w=2.0u l=0.13u          $ a wider device settles no faster
* The wide TG NMOS drops about 80 mV of charge onto the floating word-line when RN falls, which at
* sf, 125 C flips a zero being read. A dummy NMOS on SELB, which rises just before RN falls, returns that charge.
XNDUM WL SELB WL VSS sg13_lv_nmos w=9.0u l=0.13u        $ three quarters of the TG NMOS, for its channel and overlap charge
.ends sram_wldrv
