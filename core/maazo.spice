* Maazo converter
.include $ROOT/core/maazo_core.spice
.include $ROOT/core/maazo_control.spice

.subckt maazo vinp vinn vrefp vrefn vcm clk rst_n trim2 trim1 trim0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

Xcore vinp vinn vrefp vrefn vcm trim2 trim1 trim0
+ track top_reset strobe
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ amplify fia_reset zero share1 share2 read clear decision vdd vss maazo_core

Xcontrol clk rst_n decision track top_reset strobe
+ coarse_up4 coarse_up3 coarse_up2 coarse_up1 coarse_up0
+ coarse_down4 coarse_down3 coarse_down2 coarse_down1 coarse_down0
+ fine_up5 fine_up4 fine_up3 fine_up2 fine_up1 fine_up0
+ fine_down5 fine_down4 fine_down3 fine_down2 fine_down1 fine_down0
+ amplify fia_reset zero share1 share2 read clear
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss maazo_control
.ends maazo
