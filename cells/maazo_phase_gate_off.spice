* Maazo phase gate complement
.subckt maazo_phase_gate_off phase late_b off off_b vdd vss
* off falls as the phase rises and rises a slow stage after its phase gate's late_b rises, so it never overlaps on.

* Gate the complement so it rises late and falls early
XMslow3_p later late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMslow3_n later late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMoffgate_pa offgate_stack phase vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMoffgate_pb offgate later offgate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMoffgate_na offgate phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMoffgate_nb offgate later vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMoffdriveb_p off_b offgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: two transmission gates
XMoffdriveb_n off_b offgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5u: two transmission gates
XMoffdrive_p off off_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: two transmission gates
XMoffdrive_n off off_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: two transmission gates

* Wire estimates
Cwire_later later vss 1f
.ends maazo_phase_gate_off
