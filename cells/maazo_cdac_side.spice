* Maazo CDAC side
.subckt maazo_cdac_side top vin gate track top_reset coarse_raise4 coarse_raise3 coarse_raise2 coarse_raise1 coarse_raise0 coarse_lower4 coarse_lower3 coarse_lower2 coarse_lower1 coarse_lower0 fine_raise5 fine_raise4 fine_raise3 fine_raise2 fine_raise1 fine_raise0 fine_lower5 fine_lower4 fine_lower3 fine_lower2 fine_lower1 fine_lower0 vrefp vrefn vcm vdd vss

* Coarse section, one instance per unit so that mismatch is drawn per unit
XCcoarse4_1 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1: 8 x 8 um, 133 fF
XCcoarse4_2 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_3 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_4 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_5 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_6 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_7 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_8 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_9 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_10 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_11 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_12 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_13 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_14 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_15 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse4_16 top bottom_coarse4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_1 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1: 8 x 8 um, 133 fF
XCcoarse3_2 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_3 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_4 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_5 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_6 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_7 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse3_8 top bottom_coarse3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse2_1 top bottom_coarse2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1: 8 x 8 um, 133 fF
XCcoarse2_2 top bottom_coarse2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse2_3 top bottom_coarse2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse2_4 top bottom_coarse2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse1_1 top bottom_coarse1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1: 8 x 8 um, 133 fF
XCcoarse1_2 top bottom_coarse1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCcoarse0_1 top bottom_coarse0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1: 8 x 8 um, 133 fF

* Fine section
* Size each fraction so that (side + 0.15 um)^2 scales with its weight, because the kit adds 0.15 um to each side.
XCfine5_1 top bottom_fine5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCfine5_2 top bottom_fine5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCfine4_1 top bottom_fine4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ unit C1
XCfine3 top bottom_fine3 sky130_fd_pr__cap_mim_m3_1 w=5.61 l=5.61 $ C1/2
XCfine2 top bottom_fine2 sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93 $ C1/4
XCfine1 top bottom_fine1 sky130_fd_pr__cap_mim_m3_1 w=2.73 l=2.73 $ C1/8
XCfine0 top bottom_fine0 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ C1/16
XCdummy top vcm sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 $ C1/16 dummy, always at vcm

* Drive the top-plate reset
XMreset_drive1n top_reset_bar top_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMreset_drive1p top_reset_bar top_reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMreset_drive2n top_reset_gate top_reset_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: 10 um switch gate
XMreset_drive2p top_reset_gate top_reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x: 10 um switch gate

* Reset the top plate to vcm
* Its gate sits at 0 V while a full-scale coarse search holds the top plate near 0.25 V. The leakage
* there moves the top plate by under 20 uV in 600 ns at ff_hot, so the length stays at minimum for
* settling at ss_cold.
XMreset top top_reset_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10u: 2.7 kohm at ss_cold, top plate settles 19 tau in track

* Bottom-plate drivers
* The vcm switch, with its source at 0.8 V, opens while its gate is still near 1.3 V, but vrefp
* conducts only below about 0.7 V and vrefn only above it. Equal gate slews therefore break before
* they make, and the weak turn-on of each reference driver widens the gap.

* Coarse4 drivers, 16 C1
* Hold vcm off while tracking, raising or lowering
XMcoarse4_nor_track vcm_gate_coarse4 track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: vcm breaks before the reference makes
XMcoarse4_nor_raise vcm_gate_coarse4 coarse_raise4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: vcm breaks before the reference makes
XMcoarse4_nor_lower vcm_gate_coarse4 coarse_lower4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: vcm breaks before the reference makes
XMcoarse4_nor_stack1 nor_upper_coarse4 track vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series of three: vcm makes late
XMcoarse4_nor_stack2 nor_lower_coarse4 coarse_raise4 nor_upper_coarse4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series of three
XMcoarse4_nor_stack3 vcm_gate_coarse4 coarse_lower4 nor_lower_coarse4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series of three
* Drive vrefp, weak on and strong off
XMcoarse4_raise_n vrefp_gate_coarse4 coarse_raise4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMcoarse4_raise_p vrefp_gate_coarse4 coarse_raise4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMcoarse4_lower_n1 vrefn_bar_coarse4 coarse_lower4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse4_lower_p1 vrefn_bar_coarse4 coarse_lower4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMcoarse4_lower_n2 vrefn_gate_coarse4 vrefn_bar_coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMcoarse4_lower_p2 vrefn_gate_coarse4 vrefn_bar_coarse4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMcoarse4_vrefp bottom_coarse4 vrefp_gate_coarse4 vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u: 0.5u per C1, tau 2 ns at ss_cold
XMcoarse4_vrefn bottom_coarse4 vrefn_gate_coarse4 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: 0.125u per C1, tau 1.1 ns at ss_cold
XMcoarse4_vcm bottom_coarse4 vcm_gate_coarse4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32u: 2u per C1, 13 bits in 25 ns at ss_cold
XMcoarse4_vin bottom_coarse4 gate vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: 0.125u per C1, tau 1 ns with the booster

* Coarse3 drivers, 8 C1
* Hold vcm off while tracking, raising or lowering
XMcoarse3_nor_track vcm_gate_coarse3 track vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26u: vcm breaks before the reference makes
XMcoarse3_nor_raise vcm_gate_coarse3 coarse_raise3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26u: vcm breaks before the reference makes
XMcoarse3_nor_lower vcm_gate_coarse3 coarse_lower3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.26u: vcm breaks before the reference makes
XMcoarse3_nor_stack1 nor_upper_coarse3 track vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series of three: vcm makes late
XMcoarse3_nor_stack2 nor_lower_coarse3 coarse_raise3 nor_upper_coarse3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series of three
XMcoarse3_nor_stack3 vcm_gate_coarse3 coarse_lower3 nor_lower_coarse3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series of three
* Drive vrefp, weak on and strong off
XMcoarse3_raise_n vrefp_gate_coarse3 coarse_raise3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMcoarse3_raise_p vrefp_gate_coarse3 coarse_raise3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMcoarse3_lower_n1 vrefn_bar_coarse3 coarse_lower3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse3_lower_p1 vrefn_bar_coarse3 coarse_lower3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMcoarse3_lower_n2 vrefn_gate_coarse3 vrefn_bar_coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMcoarse3_lower_p2 vrefn_gate_coarse3 vrefn_bar_coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMcoarse3_vrefp bottom_coarse3 vrefp_gate_coarse3 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: 0.5u per C1, tau 2 ns at ss_cold
XMcoarse3_vrefn bottom_coarse3 vrefn_gate_coarse3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.125u per C1, tau 1.1 ns at ss_cold
XMcoarse3_vcm bottom_coarse3 vcm_gate_coarse3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16u: 2u per C1, 13 bits in 25 ns at ss_cold
XMcoarse3_vin bottom_coarse3 gate vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.125u per C1, tau 1 ns with the booster

* Coarse2 drivers, 4 C1
* Hold vcm off while tracking, raising or lowering
XMcoarse2_nor_track vcm_gate_coarse2 track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u: vcm breaks before the reference makes
XMcoarse2_nor_raise vcm_gate_coarse2 coarse_raise2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u: vcm breaks before the reference makes
XMcoarse2_nor_lower vcm_gate_coarse2 coarse_lower2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84u: vcm breaks before the reference makes
XMcoarse2_nor_stack1 nor_upper_coarse2 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three: vcm makes late
XMcoarse2_nor_stack2 nor_lower_coarse2 coarse_raise2 nor_upper_coarse2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
XMcoarse2_nor_stack3 vcm_gate_coarse2 coarse_lower2 nor_lower_coarse2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
* Drive vrefp, weak on and strong off
XMcoarse2_raise_n vrefp_gate_coarse2 coarse_raise2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMcoarse2_raise_p vrefp_gate_coarse2 coarse_raise2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMcoarse2_lower_n1 vrefn_bar_coarse2 coarse_lower2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse2_lower_p1 vrefn_bar_coarse2 coarse_lower2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMcoarse2_lower_n2 vrefn_gate_coarse2 vrefn_bar_coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMcoarse2_lower_p2 vrefn_gate_coarse2 vrefn_bar_coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMcoarse2_vrefp bottom_coarse2 vrefp_gate_coarse2 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: 0.5u per C1, tau 2 ns at ss_cold
XMcoarse2_vrefn bottom_coarse2 vrefn_gate_coarse2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u: 0.125u per C1, tau 1.1 ns at ss_cold
XMcoarse2_vcm bottom_coarse2 vcm_gate_coarse2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u: 2u per C1, 13 bits in 25 ns at ss_cold
XMcoarse2_vin bottom_coarse2 gate vin vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u: 0.125u per C1, tau 1 ns with the booster

* Coarse1 drivers, 2 C1
* Hold vcm off while tracking, raising or lowering
XMcoarse1_nor_track vcm_gate_coarse1 track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse1_nor_raise vcm_gate_coarse1 coarse_raise1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse1_nor_lower vcm_gate_coarse1 coarse_lower1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse1_nor_stack1 nor_upper_coarse1 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three: vcm makes late
XMcoarse1_nor_stack2 nor_lower_coarse1 coarse_raise1 nor_upper_coarse1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
XMcoarse1_nor_stack3 vcm_gate_coarse1 coarse_lower1 nor_lower_coarse1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
* Drive vrefp, weak on and strong off
XMcoarse1_raise_n vrefp_gate_coarse1 coarse_raise1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMcoarse1_raise_p vrefp_gate_coarse1 coarse_raise1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMcoarse1_lower_n1 vrefn_bar_coarse1 coarse_lower1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse1_lower_p1 vrefn_bar_coarse1 coarse_lower1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMcoarse1_lower_n2 vrefn_gate_coarse1 vrefn_bar_coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMcoarse1_lower_p2 vrefn_gate_coarse1 vrefn_bar_coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMcoarse1_vrefp bottom_coarse1 vrefp_gate_coarse1 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.5u per C1, tau 2 ns at ss_cold
XMcoarse1_vrefn bottom_coarse1 vrefn_gate_coarse1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse1_vcm bottom_coarse1 vcm_gate_coarse1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: 2u per C1, 13 bits in 25 ns at ss_cold
XMcoarse1_vin bottom_coarse1 gate vin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Coarse0 drivers, 1 C1
* Hold vcm off while tracking, raising or lowering
XMcoarse0_nor_track vcm_gate_coarse0 track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse0_nor_raise vcm_gate_coarse0 coarse_raise0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse0_nor_lower vcm_gate_coarse0 coarse_lower0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse0_nor_stack1 nor_upper_coarse0 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three: vcm makes late
XMcoarse0_nor_stack2 nor_lower_coarse0 coarse_raise0 nor_upper_coarse0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
XMcoarse0_nor_stack3 vcm_gate_coarse0 coarse_lower0 nor_lower_coarse0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
* Drive vrefp, weak on and strong off
XMcoarse0_raise_n vrefp_gate_coarse0 coarse_raise0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMcoarse0_raise_p vrefp_gate_coarse0 coarse_raise0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMcoarse0_lower_n1 vrefn_bar_coarse0 coarse_lower0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse0_lower_p1 vrefn_bar_coarse0 coarse_lower0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMcoarse0_lower_n2 vrefn_gate_coarse0 vrefn_bar_coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMcoarse0_lower_p2 vrefn_gate_coarse0 vrefn_bar_coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMcoarse0_vrefp bottom_coarse0 vrefp_gate_coarse0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u: 0.5u per C1, tau 2 ns at ss_cold
XMcoarse0_vrefn bottom_coarse0 vrefn_gate_coarse0 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcoarse0_vcm bottom_coarse0 vcm_gate_coarse0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: 2u per C1, 13 bits in 25 ns at ss_cold
XMcoarse0_vin bottom_coarse0 gate vin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Fine5 drivers, 2 C1
* Hold vcm off while raising or lowering
XMfine5_nor_raise vcm_gate_fine5 fine_raise5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine5_nor_lower vcm_gate_fine5 fine_lower5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine5_nor_stack1 nor_upper_fine5 fine_raise5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two: vcm makes late
XMfine5_nor_stack2 vcm_gate_fine5 fine_lower5 nor_upper_fine5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two
* Drive vrefp, weak on and strong off
XMfine5_raise_n vrefp_gate_fine5 fine_raise5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMfine5_raise_p vrefp_gate_fine5 fine_raise5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMfine5_lower_n1 vrefn_bar_fine5 fine_lower5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine5_lower_p1 vrefn_bar_fine5 fine_lower5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMfine5_lower_n2 vrefn_gate_fine5 vrefn_bar_fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMfine5_lower_p2 vrefn_gate_fine5 vrefn_bar_fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMfine5_vrefp bottom_fine5 vrefp_gate_fine5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.5u per C1, tau 2 ns at ss_cold
XMfine5_vrefn bottom_fine5 vrefn_gate_fine5 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine5_vcm bottom_fine5 vcm_gate_fine5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: 2u per C1, 13 bits in 25 ns at ss_cold

* Fine4 drivers, 1 C1
* Hold vcm off while tracking, raising or lowering
XMfine4_nor_track vcm_gate_fine4 track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine4_nor_raise vcm_gate_fine4 fine_raise4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine4_nor_lower vcm_gate_fine4 fine_lower4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine4_nor_stack1 nor_upper_fine4 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three: vcm makes late
XMfine4_nor_stack2 nor_lower_fine4 fine_raise4 nor_upper_fine4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
XMfine4_nor_stack3 vcm_gate_fine4 fine_lower4 nor_lower_fine4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of three
* Drive vrefp, weak on and strong off
XMfine4_raise_n vrefp_gate_fine4 fine_raise4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMfine4_raise_p vrefp_gate_fine4 fine_raise4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMfine4_lower_n1 vrefn_bar_fine4 fine_lower4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine4_lower_p1 vrefn_bar_fine4 fine_lower4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMfine4_lower_n2 vrefn_gate_fine4 vrefn_bar_fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMfine4_lower_p2 vrefn_gate_fine4 vrefn_bar_fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMfine4_vrefp bottom_fine4 vrefp_gate_fine4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u: 0.5u per C1, tau 2 ns at ss_cold
XMfine4_vrefn bottom_fine4 vrefn_gate_fine4 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine4_vcm bottom_fine4 vcm_gate_fine4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: 2u per C1, 13 bits in 25 ns at ss_cold
XMfine4_vin bottom_fine4 gate vin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Fine3 drivers, C1/2
* Hold vcm off while raising or lowering
XMfine3_nor_raise vcm_gate_fine3 fine_raise3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine3_nor_lower vcm_gate_fine3 fine_lower3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine3_nor_stack1 nor_upper_fine3 fine_raise3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two: vcm makes late
XMfine3_nor_stack2 vcm_gate_fine3 fine_lower3 nor_upper_fine3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two
* Drive vrefp, weak on and strong off
XMfine3_raise_n vrefp_gate_fine3 fine_raise3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMfine3_raise_p vrefp_gate_fine3 fine_raise3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMfine3_lower_n1 vrefn_bar_fine3 fine_lower3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine3_lower_p1 vrefn_bar_fine3 fine_lower3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMfine3_lower_n2 vrefn_gate_fine3 vrefn_bar_fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMfine3_lower_p2 vrefn_gate_fine3 vrefn_bar_fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMfine3_vrefp bottom_fine3 vrefp_gate_fine3 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine3_vrefn bottom_fine3 vrefn_gate_fine3 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine3_vcm bottom_fine3 vcm_gate_fine3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: a narrower lvt switch holds a kicked plate too weakly at fs, 1.62 V, -40 C

* Fine2 drivers, C1/4
* Hold vcm off while raising or lowering
XMfine2_nor_raise vcm_gate_fine2 fine_raise2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine2_nor_lower vcm_gate_fine2 fine_lower2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine2_nor_stack1 nor_upper_fine2 fine_raise2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two: vcm makes late
XMfine2_nor_stack2 vcm_gate_fine2 fine_lower2 nor_upper_fine2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two
* Drive vrefp, weak on and strong off
XMfine2_raise_n vrefp_gate_fine2 fine_raise2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMfine2_raise_p vrefp_gate_fine2 fine_raise2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMfine2_lower_n1 vrefn_bar_fine2 fine_lower2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine2_lower_p1 vrefn_bar_fine2 fine_lower2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMfine2_lower_n2 vrefn_gate_fine2 vrefn_bar_fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMfine2_lower_p2 vrefn_gate_fine2 vrefn_bar_fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMfine2_vrefp bottom_fine2 vrefp_gate_fine2 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine2_vrefn bottom_fine2 vrefn_gate_fine2 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine2_vcm bottom_fine2 vcm_gate_fine2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: a narrower lvt switch holds a kicked plate too weakly at fs, 1.62 V, -40 C

* Fine1 drivers, C1/8
* Hold vcm off while raising or lowering
XMfine1_nor_raise vcm_gate_fine1 fine_raise1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine1_nor_lower vcm_gate_fine1 fine_lower1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine1_nor_stack1 nor_upper_fine1 fine_raise1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two: vcm makes late
XMfine1_nor_stack2 vcm_gate_fine1 fine_lower1 nor_upper_fine1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two
* Drive vrefp, weak on and strong off
XMfine1_raise_n vrefp_gate_fine1 fine_raise1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMfine1_raise_p vrefp_gate_fine1 fine_raise1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMfine1_lower_n1 vrefn_bar_fine1 fine_lower1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine1_lower_p1 vrefn_bar_fine1 fine_lower1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMfine1_lower_n2 vrefn_gate_fine1 vrefn_bar_fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMfine1_lower_p2 vrefn_gate_fine1 vrefn_bar_fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMfine1_vrefp bottom_fine1 vrefp_gate_fine1 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine1_vrefn bottom_fine1 vrefn_gate_fine1 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine1_vcm bottom_fine1 vcm_gate_fine1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: a narrower lvt switch holds a kicked plate too weakly at fs, 1.62 V, -40 C

* Fine0 drivers, C1/16
* Hold vcm off while raising or lowering
XMfine0_nor_raise vcm_gate_fine0 fine_raise0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine0_nor_lower vcm_gate_fine0 fine_lower0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine0_nor_stack1 nor_upper_fine0 fine_raise0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two: vcm makes late
XMfine0_nor_stack2 vcm_gate_fine0 fine_lower0 nor_upper_fine0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series of two
* Drive vrefp, weak on and strong off
XMfine0_raise_n vrefp_gate_fine0 fine_raise0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefp makes late
XMfine0_raise_p vrefp_gate_fine0 fine_raise0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefp early
* Drive vrefn, weak on and strong off
XMfine0_lower_n1 vrefn_bar_fine0 fine_lower0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine0_lower_p1 vrefn_bar_fine0 fine_lower0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMfine0_lower_n2 vrefn_gate_fine0 vrefn_bar_fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ breaks vrefn early
XMfine0_lower_p2 vrefn_gate_fine0 vrefn_bar_fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: vrefn makes late
* Switch the bottom plate
XMfine0_vrefp bottom_fine0 vrefp_gate_fine0 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine0_vrefn bottom_fine0 vrefn_gate_fine0 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfine0_vcm bottom_fine0 vcm_gate_fine0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: a narrower lvt switch holds a kicked plate too weakly at fs, 1.62 V, -40 C

* Wire estimates
* Add 2 fF a unit to each bottom plate for its own load on the substrate, which the kit leaves out.
Cwire_top top vss 10f $ top-plate route over the array
Cwire_gate gate vss 5f $ booster gate route to six switches
Cwire_track track vss 3f
Cwire_coarse4 bottom_coarse4 vss 34f
Cwire_coarse3 bottom_coarse3 vss 18f
Cwire_coarse2 bottom_coarse2 vss 10f
Cwire_coarse1 bottom_coarse1 vss 6f
Cwire_coarse0 bottom_coarse0 vss 4f
Cwire_fine5 bottom_fine5 vss 6f
Cwire_fine4 bottom_fine4 vss 4f
Cwire_fine3 bottom_fine3 vss 3f
Cwire_fine2 bottom_fine2 vss 2.5f
Cwire_fine1 bottom_fine1 vss 2.2f
Cwire_fine0 bottom_fine0 vss 2.1f
.ends maazo_cdac_side
