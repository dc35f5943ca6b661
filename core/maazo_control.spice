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
+ [valid code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  clear read share2 share1 zero fia_reset amplify
+  fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+  fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+  coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+  coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+  strobe top_reset track] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.ends maazo_control
