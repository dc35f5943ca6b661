* Maazo control logic
* The logic runs in Icarus through d_cosim; build it first with `make logic`.
.subckt maazo_control clk rst_n decision track top_reset strobe
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ amplify fia_reset zero share1 share2 read clear
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* Sense inputs at half supply
Ain [decision rst_n clk] [decision_d rst_n_d clk_d] sense
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* List nodes port by port, most significant bit first, as d_cosim maps them
Alogic [decision_d rst_n_d clk_d]
+ [valid_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  clear_d read_d share2_d share1_d zero_d fia_reset_d amplify_d
+  fine_down5_d fine_down4_d fine_down3_d fine_down2_d fine_down1_d fine_down0_d
+  fine_up5_d fine_up4_d fine_up3_d fine_up2_d fine_up1_d fine_up0_d
+  coarse_down4_d coarse_down3_d coarse_down2_d coarse_down1_d coarse_down0_d
+  coarse_up4_d coarse_up3_d coarse_up2_d coarse_up1_d coarse_up0_d
+  strobe_d top_reset_d track_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/maazo_cosim.vvp"]

* Drive outputs with 200 ps edges
Aout [valid_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  clear_d read_d share2_d share1_d zero_d fia_reset_d amplify_d
+  fine_down5_d fine_down4_d fine_down3_d fine_down2_d fine_down1_d fine_down0_d
+  fine_up5_d fine_up4_d fine_up3_d fine_up2_d fine_up1_d fine_up0_d
+  coarse_down4_d coarse_down3_d coarse_down2_d coarse_down1_d coarse_down0_d
+  coarse_up4_d coarse_up3_d coarse_up2_d coarse_up1_d coarse_up0_d
+  strobe_d top_reset_d track_d]
+ [valid_level code11_level code10_level code9_level code8_level code7_level code6_level code5_level code4_level code3_level code2_level code1_level code0_level
+  clear_level read_level share2_level share1_level zero_level fia_reset_level amplify_level
+  fine_down5_level fine_down4_level fine_down3_level fine_down2_level fine_down1_level fine_down0_level
+  fine_up5_level fine_up4_level fine_up3_level fine_up2_level fine_up1_level fine_up0_level
+  coarse_down4_level coarse_down3_level coarse_down2_level coarse_down1_level coarse_down0_level
+  coarse_up4_level coarse_up3_level coarse_up2_level coarse_up1_level coarse_up0_level
+  strobe_level top_reset_level track_level] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=200p t_fall=200p)

* Swing outputs between vss and vdd
* The kit's cells drive from the supply, so the outputs follow it as it rises.
Bvalid valid vss v = v(valid_level) * v(vdd, vss)
Bcode11 code11 vss v = v(code11_level) * v(vdd, vss)
Bcode10 code10 vss v = v(code10_level) * v(vdd, vss)
Bcode9 code9 vss v = v(code9_level) * v(vdd, vss)
Bcode8 code8 vss v = v(code8_level) * v(vdd, vss)
Bcode7 code7 vss v = v(code7_level) * v(vdd, vss)
Bcode6 code6 vss v = v(code6_level) * v(vdd, vss)
Bcode5 code5 vss v = v(code5_level) * v(vdd, vss)
Bcode4 code4 vss v = v(code4_level) * v(vdd, vss)
Bcode3 code3 vss v = v(code3_level) * v(vdd, vss)
Bcode2 code2 vss v = v(code2_level) * v(vdd, vss)
Bcode1 code1 vss v = v(code1_level) * v(vdd, vss)
Bcode0 code0 vss v = v(code0_level) * v(vdd, vss)
Bclear clear vss v = v(clear_level) * v(vdd, vss)
Bread read vss v = v(read_level) * v(vdd, vss)
Bshare2 share2 vss v = v(share2_level) * v(vdd, vss)
Bshare1 share1 vss v = v(share1_level) * v(vdd, vss)
Bzero zero vss v = v(zero_level) * v(vdd, vss)
Bfia_reset fia_reset vss v = v(fia_reset_level) * v(vdd, vss)
Bamplify amplify vss v = v(amplify_level) * v(vdd, vss)
Bfine_down5 fine_down5 vss v = v(fine_down5_level) * v(vdd, vss)
Bfine_down4 fine_down4 vss v = v(fine_down4_level) * v(vdd, vss)
Bfine_down3 fine_down3 vss v = v(fine_down3_level) * v(vdd, vss)
Bfine_down2 fine_down2 vss v = v(fine_down2_level) * v(vdd, vss)
Bfine_down1 fine_down1 vss v = v(fine_down1_level) * v(vdd, vss)
Bfine_down0 fine_down0 vss v = v(fine_down0_level) * v(vdd, vss)
Bfine_up5 fine_up5 vss v = v(fine_up5_level) * v(vdd, vss)
Bfine_up4 fine_up4 vss v = v(fine_up4_level) * v(vdd, vss)
Bfine_up3 fine_up3 vss v = v(fine_up3_level) * v(vdd, vss)
Bfine_up2 fine_up2 vss v = v(fine_up2_level) * v(vdd, vss)
Bfine_up1 fine_up1 vss v = v(fine_up1_level) * v(vdd, vss)
Bfine_up0 fine_up0 vss v = v(fine_up0_level) * v(vdd, vss)
Bcoarse_down4 coarse_down4 vss v = v(coarse_down4_level) * v(vdd, vss)
Bcoarse_down3 coarse_down3 vss v = v(coarse_down3_level) * v(vdd, vss)
Bcoarse_down2 coarse_down2 vss v = v(coarse_down2_level) * v(vdd, vss)
Bcoarse_down1 coarse_down1 vss v = v(coarse_down1_level) * v(vdd, vss)
Bcoarse_down0 coarse_down0 vss v = v(coarse_down0_level) * v(vdd, vss)
Bcoarse_up4 coarse_up4 vss v = v(coarse_up4_level) * v(vdd, vss)
Bcoarse_up3 coarse_up3 vss v = v(coarse_up3_level) * v(vdd, vss)
Bcoarse_up2 coarse_up2 vss v = v(coarse_up2_level) * v(vdd, vss)
Bcoarse_up1 coarse_up1 vss v = v(coarse_up1_level) * v(vdd, vss)
Bcoarse_up0 coarse_up0 vss v = v(coarse_up0_level) * v(vdd, vss)
Bstrobe strobe vss v = v(strobe_level) * v(vdd, vss)
Btop_reset top_reset vss v = v(top_reset_level) * v(vdd, vss)
Btrack track vss v = v(track_level) * v(vdd, vss)
.ends maazo_control
