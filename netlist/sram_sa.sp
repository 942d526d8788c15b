* StrongARM sense amplifier against its own sampled reference

.subckt sram_sa BL VREF PCH_B SAE DOUT VDD VSS

* reference sample
* The switch copies the precharge device so that both inputs take the same charge when PCH_B rises.
Xref_switch REF PCH_B VREF VDD sg13_lv_pmos w=1.0u l=0.13u
* 4 x 4 um gives 24.6 fF against a 25 fF column, and the amplifier's own input loads both sides alike
Xref_cap REF VSS cap_cmim w=4u l=4u

* input pair and tail
* 10/0.15 um, 1.5 um2 each, gives 4.5 mV of pair threshold sigma and leaves room for the latch inside 8 mV
* Note that this gate area adds about 10 fF to the bit-line and to REF, which lowers the bit-line signal.
Xin_bl DIFF_BL BL TAIL VSS sg13_lv_nmos w=10.0u l=0.15u
Xin_ref DIFF_REF REF TAIL VSS sg13_lv_nmos w=10.0u l=0.15u
* 0.6 um, narrow, so the pair runs at low overdrive and high gm/I
* A wider tail decides faster but lets the latch mismatch through almost undivided.
Xtail TAIL SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* cross-coupled latch
* 2.0/0.4 um, 0.8 um2 each, its threshold mismatch reaches the input at about 0.6, the largest share after the pair
Xlatch_n_bl LAT_BL LAT_REF DIFF_BL VSS sg13_lv_nmos w=2.0u l=0.4u
Xlatch_n_ref LAT_REF LAT_BL DIFF_REF VSS sg13_lv_nmos w=2.0u l=0.4u
* 1.0/0.25 um, weak, it acts late in the decision, so its mismatch reaches the input at under 0.2
Xlatch_p_bl LAT_BL LAT_REF VDD VDD sg13_lv_pmos w=1.0u l=0.25u
Xlatch_p_ref LAT_REF LAT_BL VDD VDD sg13_lv_pmos w=1.0u l=0.25u

* reset while SAE is low
* 0.5 um each resets its node within the 2 ns that SAE is low, and adds little load to the latch
Xreset_lat_bl LAT_BL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xreset_lat_ref LAT_REF SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xreset_diff_bl DIFF_BL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xreset_diff_ref DIFF_REF SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* latch buffers
* Equal inverters isolate the StrongARM nodes from the output latch, whose input load depends on the stored bit and would otherwise favour the last decision.
* minimum inverters, the same load on both StrongARM nodes
Xset_n SET LAT_BL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xset_p SET LAT_BL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Xclear_n CLEAR LAT_REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xclear_p CLEAR LAT_REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* output latch
* Set and clear sit low while the StrongARM is reset, so the NOR latch holds DOUT.
* series PMOS twice the NMOS width, minimum otherwise
Xhold_n1 HOLD CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_n2 HOLD HOLD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_p1 HOLD_PU CLEAR VDD VDD sg13_lv_pmos w=0.8u l=0.13u
Xhold_p2 HOLD HOLD_B HOLD_PU VDD sg13_lv_pmos w=0.8u l=0.13u
Xhold_b_n1 HOLD_B SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_b_n2 HOLD_B HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xhold_b_p1 HOLD_B_PU SET VDD VDD sg13_lv_pmos w=0.8u l=0.13u
Xhold_b_p2 HOLD_B HOLD HOLD_B_PU VDD sg13_lv_pmos w=0.8u l=0.13u

* output driver
* sized for a few fF of output wiring and the next gate
Xout_n DOUT HOLD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xout_p DOUT HOLD_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
.ends sram_sa
