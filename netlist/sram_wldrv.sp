* Three-level word-line driver

.subckt sram_wldrv ROW_B WLE RDE WRE VRD WL VDD VSS

* row select
XNROW ROW ROW_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static, settles a period before WLE
XPROW ROW ROW_B VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static, small load on the decoder
XNSEL1 SELB WLE NS1 VSS sg13_lv_nmos w=1.2u l=0.13u      $ series pair pulls SELB down on the critical WLE rise into three gate inputs
XNSEL2 NS1 ROW VSS VSS sg13_lv_nmos w=1.2u l=0.13u       $ same as the WLE device
XPSEL1 SELB WLE VDD VDD sg13_lv_pmos w=1.6u l=0.13u      $ starts the release on WLE fall, alone in its branch
XPSEL2 SELB ROW VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static path, minimum useful width

* mode steering, static during WLE
XNWRE WREB WRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ static
XPWRE WREB WRE VDD VDD sg13_lv_pmos w=0.4u l=0.13u      $ static
XNRON1 RONB RDE NR1 VSS sg13_lv_nmos w=0.4u l=0.13u     $ static, RONB low only for RDE high and WRE low
XNRON2 NR1 WREB VSS VSS sg13_lv_nmos w=0.4u l=0.13u     $ static
XPRON1 RONB RDE VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ static
XPRON2 RONB WREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ static

* pull-up gate, NAND of SELB, RP and DNB
* PUG may fall only once RP and DNB report both lower paths off, and the lower paths open only
* once PUGB reports the pull-up off. This interlock keeps VDD, VSS and VRD from ever being joined.
XPPUG1 PUG SELB VDD VDD sg13_lv_pmos w=1.5u l=0.13u     $ turns the pull-up off first on WLE rise, drives 3 um of PMOS gate and PUGB
XPPUG2 PUG RP VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ only holds PUG while the read path is on
XPPUG3 PUG DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u      $ only holds PUG while the write path is on
XNPUG1 PUG SELB NP1 VSS sg13_lv_nmos w=2.0u l=0.13u     $ three in series, wide so the release on WLE fall stays within the 0.5 ns budget
XNPUG2 NP1 RP NP2 VSS sg13_lv_nmos w=2.0u l=0.13u       $ as above
XNPUG3 NP2 DNB VSS VSS sg13_lv_nmos w=2.0u l=0.13u      $ as above
XNPUGB PUGB PUG VSS VSS sg13_lv_nmos w=0.8u l=0.13u     $ falls on WLE rise to open the lower paths, drives two NOR3 inputs
XPPUGB PUGB PUG VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ only has to rise on WLE fall, off the critical edge

* read path gate, NOR of SELB, PUGB and RONB
XPRN1 RN PUGB NRN1 VDD sg13_lv_pmos w=2.4u l=0.13u      $ three in series raise RN into the 2.5 um TG NMOS and the RP inverter
XPRN2 NRN1 SELB NRN2 VDD sg13_lv_pmos w=2.4u l=0.13u    $ as above
XPRN3 NRN2 RONB VDD VDD sg13_lv_pmos w=2.4u l=0.13u     $ as above, static input next to the rail
XNRN1 RN SELB VSS VSS sg13_lv_nmos w=1.0u l=0.13u       $ cuts the TG NMOS first on WLE fall
XNRN2 RN PUGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ never the first to fall
XNRN3 RN RONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ static
XNRP RP RN VSS VSS sg13_lv_nmos w=1.0u l=0.13u          $ drives the 2 um TG PMOS gate low on WLE rise
XPRP RP RN VDD VDD sg13_lv_pmos w=2.0u l=0.13u          $ cuts the TG PMOS on WLE fall before PUG may fall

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
XPUP WL PUG VDD VDD sg13_lv_pmos w=3.0u l=0.13u         $ restores the word-line from VSS to VDD - 10 mV about 0.15 ns after PUG falls at ss
XNDN WL DN VSS VSS sg13_lv_nmos w=1.5u l=0.13u          $ write pull-down, WL below 10 % of VDD about 0.2 ns after DN rises at ss
XNTG WL RN VRD VSS sg13_lv_nmos w=2.5u l=0.13u          $ passes a low VRD, wider only loads the shared VRD line without settling faster
XPTG WL RP VRD VDD sg13_lv_pmos w=2.0u l=0.13u          $ passes a high VRD, kept smaller than the NMOS because the read level sits low
.ends sram_wldrv
