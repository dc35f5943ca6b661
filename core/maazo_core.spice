* Maazo analog core
.subckt maazo_core vinp vinn vrefp vrefn vcm trim2 trim1 trim0
+ track top_reset strobe
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ amplify fia_reset zero share1 share2 read clear decision vdd vss

* Compare top plates with the held loop read
* The comparator comes first, so the kit draws its mismatch first here as in its own benches.
Xcomparator strobe topp topn second_p second_n decision decision_n vdd vss maazo_comparator

* Boost the input switches
Xboost_p vinp gate_p track vdd vss maazo_bootstrap
Xboost_n vinn gate_n track vdd vss maazo_bootstrap

* Array, p side raises with up and n side with down
Xdac_p topp vinp gate_p track top_reset
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ vrefp vrefn vcm vdd vss maazo_cdac_side
Xdac_n topn vinn gate_n track top_reset
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ vrefp vrefn vcm vdd vss maazo_cdac_side

* Time the residue path's switches
Xgate_amplify amplify amplify_on amplify_on_b amplify_late_b vdd vss maazo_phase_gate
Xgate_amplify_off amplify amplify_late_b amplify_off amplify_off_b vdd vss maazo_phase_gate_off
Xgate_reset fia_reset reset_on reset_on_b reset_late_b vdd vss maazo_phase_gate
Xgate_share1 share1 share1_on share1_on_b share1_late_b vdd vss maazo_phase_gate
Xgate_share1_off share1 share1_late_b share1_off share1_off_b vdd vss maazo_phase_gate_off
Xgate_share2 share2 share2_on share2_on_b share2_late_b vdd vss maazo_phase_gate
Xgate_read read read_on read_on_b read_late_b vdd vss maazo_phase_gate
Xgate_read_off read read_late_b read_off read_off_b vdd vss maazo_phase_gate_off
Xgate_zero zero zero_on zero_on_b zero_late_b vdd vss maazo_phase_gate
Xgate_clear clear clear_on clear_on_b clear_late_b vdd vss maazo_phase_gate

* Amplify the residue; the FIA inverts, so its outputs cross into the filter
Xfia topp topn fia_outp fia_outn amplify_on amplify_on_b amplify_off amplify_off_b reset_on reset_on_b
+ top_reset trim2 trim1 trim0 vrefp vrefn vcm vdd vss maazo_fia
Xfilter fia_outn fia_outp filter_p filter_n share1_on share1_off share1_off_b share2_on read_on read_off zero_on clear_on
+ vrefn vcm vdd vss maazo_loop_filter
Xbuffer filter_p filter_n second_p second_n read zero vcm vdd vss maazo_buffer

* Wire estimates between blocks
Cwire_topp topp vss 12f
Cwire_topn topn vss 12f
Cwire_fia_p fia_outp vss 4f
Cwire_fia_n fia_outn vss 4f
Cwire_filter_p filter_p vss 4f
Cwire_filter_n filter_n vss 4f
Cwire_second_p second_p vss 3f
Cwire_second_n second_n vss 3f
Cwire_amplify_on amplify_on vss 5f
Cwire_amplify_on_b amplify_on_b vss 5f
Cwire_amplify_off amplify_off vss 5f
Cwire_amplify_off_b amplify_off_b vss 5f
Cwire_reset_on reset_on vss 5f
Cwire_reset_on_b reset_on_b vss 5f
Cwire_share1_on share1_on vss 5f
Cwire_share1_off share1_off vss 5f
Cwire_share1_off_b share1_off_b vss 5f
Cwire_share2_on share2_on vss 5f
Cwire_read_on read_on vss 5f
Cwire_read_off read_off vss 5f
Cwire_zero_on zero_on vss 5f
Cwire_clear_on clear_on vss 5f
.ends maazo_core
