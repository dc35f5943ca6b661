* Maazo analog core
.subckt maazo_core vinp vinn vrefp vrefn vcm trim2 trim1 trim0
+ track top_reset strobe
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ amplify fia_reset zero share1 share2 read clear decision vdd vss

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

* Compare top plates with the held loop read
Xcomparator strobe topp topn second_p second_n decision decision_n vdd vss maazo_comparator

* Amplify the residue; the FIA inverts, so its outputs cross into the filter
Xfia topp topn fia_outp fia_outn amplify fia_reset top_reset trim2 trim1 trim0 vrefp vrefn vcm vdd vss maazo_fia
Xfilter fia_outn fia_outp filter_p filter_n share1 share2 read zero clear vrefn vcm vdd vss maazo_loop_filter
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
.ends maazo_core
