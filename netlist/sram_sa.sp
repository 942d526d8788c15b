* StrongARM sense amplifier against its own sampled reference

.subckt sram_sa BL VREF PCH_B SAE DOUT SLP ISO ISO_B VDDP VDD VSS

* reference sample, always on
* REF, its switch and its dummies stay on VDD, as the bit-line does.
* Half the precharge device, because the cut below makes the switch's far side a small node that
* returns part of its charge: REF then steps about as far as the bit-line when PCH_B rises, 14.0
* against 12.4 mV at ff and 9.0 against 12.1 mV at ss. With 1 um REF stepped 26.6 mV at ff.
Xref_switch REF PCH_B REF_IN VDD sg13_lv_pmos w=0.5u l=0.13u

* cut from VREF in sleep
* Asleep, the dummies' junctions would return 0.46 nA per amplifier through the VREF pin at ss,
* 1.08 V, 125 C, so SLP opens the path and REF floats up to VDD. Awake, the cut's 7 kOhm at ss, -40 C
* keeps the 16 switches' release charge off the shared line, whose kick fell from 171 to 29 mV at ff.
Xref_cut REF_IN SLP VREF VDD sg13_hv_pmos w=4.0u l=0.45u

* column dummy
* REF carries the bit-line's own devices, so that its junctions and overlaps follow the column across corners and the kick lands on equal nodes.
* The dummies' far terminals float, as the storage nodes and the write driver's inner node do, so they add capacitance but draw no leakage from REF.
Xdummy_access0 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access1 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access2 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access3 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access4 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access5 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access6 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access7 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access8 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access9 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access10 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access11 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access12 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access13 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access14 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_access15 REF VDD DUMMY_ST VDD sg13_lv_pmos w=1.2u l=0.28u
Xdummy_write_n REF VSS DUMMY_PULL_N VSS sg13_lv_nmos w=1.0u l=0.13u

* bit-line wire and the write driver's pull-up
* A copy of the 6 um pull-up added 3.6 fF to REF at tt, ss and ff alike (column bench with and without
* it), but in sleep its junction sits 100 mV under its well and leaked into the VREF pin, so the MIM
* carries that capacitance instead. 2.75 x 2.75 um stood for the wire alone (11.8 fF at 1.5 fF/um2 and
* 0.04 fF/um of edge), sized from the column bench on the extracted core. It grew from 3.15 um for
* the half of the reference switch's junction that went with its width.
Xref_cap REF VSS cap_cmim w=3.2u l=3.2u

* StrongARM, always on
* The latch and its reset sit on VDD, so in sleep SAE falls with VDDP and the reset holds every
* node of the StrongARM at VDD. Its input gates then see no field across their oxide, and the wake
* moves nothing under them. On VDDP the nodes fell to ground in sleep, the input pair tunnelled
* about 9 nA from BL and REF per amplifier at ff, 125 C, and their rise at the wake kicked the
* VREF line by some 250 mV. The tail then holds VDD off alone, and it leaked 15 nA at ff, 125 C,
* so ISO_B cuts it in sleep.

* input pair and tail
* 10/0.15 um, 1.5 um2 each, gives 4.5 mV of pair threshold sigma and leaves room for the latch inside 8 mV
* Note that this gate area adds about 10 fF to the bit-line and to REF, which lowers the bit-line signal.
Xin_bl DIFF_BL BL TAIL VSS sg13_lv_nmos w=10.0u l=0.15u
Xin_ref DIFF_REF REF TAIL VSS sg13_lv_nmos w=10.0u l=0.15u
* 0.6 um, narrow, so the pair runs at low overdrive and high gm/I
* A wider tail decides faster but passes more of the latch mismatch to the input. At ss, 0.2 um decides faster than 0.13 or 0.3 um.
Xtail TAIL SAE TAIL_CUT VSS sg13_lv_nmos w=0.6u l=0.2u
* thick, since the cut holds VDD off alone in sleep: the 2 um thin cut leaked 1.5 nA over the amplifiers at
* ss, 1.08 V, 125 C, which the sleep rows could no longer carry once the cells leaked less. It costs about
* 0.13 ns of SAE to DOUT at ss.
Xtail_cut TAIL_CUT ISO_B VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
* SAE comes from the switched rail, so ISO holds it low while VDDP returns
Xsae_clamp SAE ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* cross-coupled latch
* 3.0/0.4 um, 1.2 um2 each. Its threshold mismatch reaches the input at about 0.7 at tt and undivided at ff, where it is the largest share of the offset.
Xlatch_n_bl LAT_BL LAT_REF DIFF_BL VSS sg13_lv_nmos w=3.0u l=0.4u
Xlatch_n_ref LAT_REF LAT_BL DIFF_REF VSS sg13_lv_nmos w=3.0u l=0.4u
* 1.0/0.25 um, weak, it acts late in the decision, so its mismatch reaches the input at under 0.3
Xlatch_p_bl LAT_BL LAT_REF VDD VDD sg13_lv_pmos w=1.0u l=0.25u
Xlatch_p_ref LAT_REF LAT_BL VDD VDD sg13_lv_pmos w=1.0u l=0.25u

* reset while SAE is low
* 0.5 um each resets its node within the 2 ns that SAE is low, and adds little load to the latch
Xreset_lat_bl LAT_BL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xreset_lat_ref LAT_REF SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xreset_diff_bl DIFF_BL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xreset_diff_ref DIFF_REF SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* latch buffers, on VDDP
* Equal inverters isolate the StrongARM nodes from the output latch, whose input load depends on the stored bit and would otherwise favour the last decision.
* the same load on both StrongARM nodes, twice minimum to keep SAE to DOUT within 0.8 ns at ss with the wider latch
Xset_n SET LAT_BL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Xset_p SET LAT_BL VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
Xclear_n CLEAR LAT_REF VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Xclear_p CLEAR LAT_REF VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u

* output latch, on VDDP
* Set and clear sit low while the StrongARM is reset, so the NOR latch holds DOUT.
* series PMOS twice the NMOS width, minimum otherwise
Xhold_n1 HOLD CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_n2 HOLD HOLD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_p1 HOLD_PU CLEAR VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
Xhold_p2 HOLD HOLD_B HOLD_PU VDDP sg13_lv_pmos w=0.8u l=0.13u
Xhold_b_n1 HOLD_B SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_b_n2 HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_b_p1 HOLD_B_PU SET VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
Xhold_b_p2 HOLD_B HOLD HOLD_B_PU VDDP sg13_lv_pmos w=0.8u l=0.13u

* output driver, a NOR with ISO
* DOUT is held low while ISO is high, whatever VDDP and the latch do. The clamp needs no supply, and
* the series PMOS is off whenever ISO is up, so the clamp never fights the driver.
* sized for a few fF of output wiring and the next gate, the series pair twice the old single PMOS
Xout_n DOUT HOLD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xout_clamp DOUT ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xout_p DOUT HOLD_B OUT_PU VDDP sg13_lv_pmos w=2.0u l=0.13u
Xout_iso OUT_PU ISO VDDP VDDP sg13_lv_pmos w=2.0u l=0.13u
.ends sram_sa
