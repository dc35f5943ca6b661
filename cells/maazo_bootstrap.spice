* Maazo input booster
.subckt maazo_bootstrap vin gate track vdd vss

* Invert the track command
XMtrack_n track_bar track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMtrack_p track_bar track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Boost capacitor
XCboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF: 9 times the gate load, Vgs near 0.88 vdd

* Precharge the capacitor to vdd while holding
* Tie each boosted pfet's well to boost_top, the highest node in track.
XMprecharge_top boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.5u long: at 0.15u its leakage drains the gate by 0.7 V in 20 us at ff_hot
XMprecharge_bottom boost_bottom track_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Float the capacitor onto the input in track
XMinput boost_bottom gate vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: boost_bottom follows vin within 0.3 ns
XMconnect gate control boost_top boost_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: gate reaches vin + vdd within 1 ns

* Steer the connecting pfet's gate
XMcontrol_hold control track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcontrol_start control track boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcontrol_follow control gate boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Discharge the gate while holding
* Stack two nfets so that neither sees more than vdd while the gate is at vin + vdd.
XMdischarge_protect gate vdd discharge_middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: switches open within 1 ns of track falling
XMdischarge discharge_middle track_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u

* Wire estimates
Cwire_boost_top boost_top vss 2f
Cwire_boost_bottom boost_bottom vss 2f
Cwire_control control vss 1f
.ends maazo_bootstrap
