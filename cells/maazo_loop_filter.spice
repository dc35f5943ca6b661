* Maazo loop filter
.subckt maazo_loop_filter inp inn outp outn share1 share2 read zero clear vrefn vcm vdd vss
* The states s1 and s2 are the differential voltages on integrators 1 and 2, and u = v(inp) - v(inn) is what the
* amplifier leaves on the input capacitors, whose other plates sit at vrefn while it runs.
* In share1 the two amplifier plates are tied together and each input capacitor's
* other plate joins the opposite integrator 1, together with the emptied sharing capacitor, so with Ca = C1 + Cin + Cx:
*   s1 <- a1 s1 + b1 u, a1 = C1/Ca, b1 = Cin/Ca
* In share2 the sharing capacitor, now holding s1, joins integrator 2:
*   s2 <- a2 s2 + b2 s1, a2 = C2/(C2 + Cx), b2 = Cx/(C2 + Cx)
* In read, C1 is stacked on C2 on vrefn and the stack drives the buffer input Co:
*   y = v(outp) - v(outn) = g1 s1 + g2 s2, g1 and g2 near Cs/(Cs + Co) with Cs = C1 C2/(C1 + C2)
* The read is not free: the charge that Co takes stays out of the stack, so after the read
*   s1 <- s1 - e1 y, s2 <- s2 - e2 y, e1 near Co/C1, e2 near Co/C2
* and the sharing capacitor is emptied. Parasitics shift all of these values, so the model takes them from
* the bench loop_filter (a1, b1, a2, b2, read_s1 = g1, read_s2 = g2, readback1 = e1, readback2 = e2).
* The amplifier's outputs end a pass about 0.27 V below vcm. Tying the amplifier plates, instead of taking each to a
* reference, and holding the transfer plates at the integrators' own level keep that common mode out of the integrators.

* Delay the rising edge of share1
XMshare1_invert_p share1_b share1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMshare1_invert_n share1_b share1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare1_slow1_p share1_late share1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare1_slow1_n share1_late share1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare1_slow2_p share1_late_b share1_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare1_slow2_n share1_late_b share1_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay

* Gate share1 so it rises late and falls early
XMshare1_gate_pa share1_gate_stack share1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMshare1_gate_pb share1_gate share1_late_b share1_gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMshare1_gate_na share1_gate share1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare1_gate_nb share1_gate share1_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare1_driveb_p share1_on_b share1_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight switch gates
XMshare1_driveb_n share1_on_b share1_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight switch gates
XMshare1_drive_p share1_on share1_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight switch gates
XMshare1_drive_n share1_on share1_on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight switch gates

* Gate the complement so it rises late and falls early
XMshare1_slow3_p share1_later share1_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare1_slow3_n share1_later share1_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare1_offgate_pa share1_offgate_stack share1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMshare1_offgate_pb share1_offgate share1_later share1_offgate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMshare1_offgate_na share1_offgate share1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare1_offgate_nb share1_offgate share1_later vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare1_offdriveb_p share1_off_b share1_offgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two transmission gates
XMshare1_offdriveb_n share1_off_b share1_offgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two transmission gates
XMshare1_offdrive_p share1_off share1_off_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two transmission gates
XMshare1_offdrive_n share1_off share1_off_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two transmission gates

* Delay the rising edge of share2
XMshare2_invert_p share2_b share2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMshare2_invert_n share2_b share2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare2_slow1_p share2_late share2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare2_slow1_n share2_late share2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare2_slow2_p share2_late_b share2_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMshare2_slow2_n share2_late_b share2_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay

* Gate share2 so it rises late and falls early
XMshare2_gate_pa share2_gate_stack share2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMshare2_gate_pb share2_gate share2_late_b share2_gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMshare2_gate_na share2_gate share2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare2_gate_nb share2_gate share2_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMshare2_driveb_p share2_on_b share2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XMshare2_driveb_n share2_on_b share2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
XMshare2_drive_p share2_on share2_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates
XMshare2_drive_n share2_on share2_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates

* Delay the rising edge of read
XMread_invert_p read_b read vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMread_invert_n read_b read vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_slow1_p read_late read_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMread_slow1_n read_late read_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMread_slow2_p read_late_b read_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMread_slow2_n read_late_b read_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay

* Gate read so it rises late and falls early
XMread_gate_pa read_gate_stack read_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMread_gate_pb read_gate read_late_b read_gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMread_gate_na read_gate read_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_gate_nb read_gate read_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_driveb_p read_on_b read_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight switch gates
XMread_driveb_n read_on_b read_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight switch gates
XMread_drive_p read_on read_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight switch gates
XMread_drive_n read_on read_on_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight switch gates

* Gate the complement so it rises late and falls early
XMread_slow3_p read_later read_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMread_slow3_n read_later read_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMread_offgate_pa read_offgate_stack read vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMread_offgate_pb read_offgate read_later read_offgate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMread_offgate_na read_offgate read vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_offgate_nb read_offgate read_later vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_offdriveb_p read_off_b read_offgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XMread_offdriveb_n read_off_b read_offgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
XMread_offdrive_p read_off read_off_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates
XMread_offdrive_n read_off read_off_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates

* Release the output soon after the read
XMread_release_pa read_release_gate_stack read vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMread_release_pb read_release_gate read_late read_release_gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMread_release_na read_release_gate read vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_release_nb read_release_gate read_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMread_release_driveb_p read_release_b read_release_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XMread_release_driveb_n read_release_b read_release_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
XMread_release_drive_p read_release read_release_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates
XMread_release_drive_n read_release read_release_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates

* Delay the rising edge of zero
XMzero_invert_p zero_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMzero_invert_n zero_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMzero_slow1_p zero_late zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMzero_slow1_n zero_late zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMzero_slow2_p zero_late_b zero_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMzero_slow2_n zero_late_b zero_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay

* Gate zero so it rises late and falls early
XMzero_gate_pa zero_gate_stack zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMzero_gate_pb zero_gate zero_late_b zero_gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMzero_gate_na zero_gate zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMzero_gate_nb zero_gate zero_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMzero_driveb_p zero_on_b zero_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates
XMzero_driveb_n zero_on_b zero_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two switch gates
XMzero_drive_p zero_on zero_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two switch gates
XMzero_drive_n zero_on zero_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two switch gates

* Delay the rising edge of clear
XMclear_invert_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMclear_invert_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMclear_slow1_p clear_late clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMclear_slow1_n clear_late clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMclear_slow2_p clear_late_b clear_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay
XMclear_slow2_n clear_late_b clear_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1: slow stage for the turn-on delay

* Gate clear so it rises late and falls early
XMclear_gate_pa clear_gate_stack clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMclear_gate_pb clear_gate clear_late_b clear_gate_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68u: two pfets in series
XMclear_gate_na clear_gate clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMclear_gate_nb clear_gate clear_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMclear_driveb_p clear_on_b clear_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight switch gates
XMclear_driveb_n clear_on_b clear_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives eight switch gates
XMclear_drive_p clear_on clear_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight switch gates
XMclear_drive_n clear_on clear_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight switch gates

* Input capacitor, positive side
XCinput_p transfer_p inp sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 600f: the amplifier load
XMinput_tie inp share1_on inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: ties the amplifier plates in share1
XMhold_transfer_n_p transfer_p share1_off vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: holds the transfer plate while the amplifier runs
XMhold_transfer_p_p transfer_p share1_off_b vrefn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: holds the transfer plate while the amplifier runs
XMtransfer_p transfer_p share1_on integrator1_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: settles 4p in share1

* Integrators, positive side
XCintegrator1_p stack_p integrator1_p sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38 $ 3450f: a1 = 0.8, upper plate on the stack node
XCsharing_p sharing_p vrefn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250f: b2 = 0.56
XCintegrator2_p integrator2_p vrefn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200f: b2 = 0.56
XMshare1_p sharing_p share1_on integrator1_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: settles in share1
XMshare2_p sharing_p share2_on integrator2_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: settles 0.45p in share2
XMempty_read_p sharing_p read_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: empties 0.25p in read
XMempty_clear_p sharing_p clear_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: empties 0.25p in clear
XMclear1_p integrator1_p clear_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: clears within a clock
XMclear2_p integrator2_p clear_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: clears within a clock

* Stack for the read, positive side
XMstack_vrefn_p stack_p read_off vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small junction on the stack node
XMstack_p stack_p read_on integrator2_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small junction on the stack node
XMread_p outp read_on integrator1_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: settles the stack in half a clock
XMzero_p outp zero_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: zeroes the buffer input
* Park the output on vrefn between reads, because the buffer pulls its input below ground as it shuts off.
XMpark_p outp read_release vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: holds the output within a few ns

* Input capacitor, negative side
XCinput_n transfer_n inn sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 600f: the amplifier load
XMhold_transfer_n_n transfer_n share1_off vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: holds the transfer plate while the amplifier runs
XMhold_transfer_p_n transfer_n share1_off_b vrefn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: holds the transfer plate while the amplifier runs
XMtransfer_n transfer_n share1_on integrator1_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: settles 4p in share1

* Integrators, negative side
XCintegrator1_n stack_n integrator1_n sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38 $ 3450f: a1 = 0.8, upper plate on the stack node
XCsharing_n sharing_n vrefn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250f: b2 = 0.56
XCintegrator2_n integrator2_n vrefn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200f: b2 = 0.56
XMshare1_n sharing_n share1_on integrator1_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: settles in share1
XMshare2_n sharing_n share2_on integrator2_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: settles 0.45p in share2
XMempty_read_n sharing_n read_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: empties 0.25p in read
XMempty_clear_n sharing_n clear_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: empties 0.25p in clear
XMclear1_n integrator1_n clear_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: clears within a clock
XMclear2_n integrator2_n clear_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: clears within a clock

* Stack for the read, negative side
XMstack_vrefn_n stack_n read_off vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small junction on the stack node
XMstack_n stack_n read_on integrator2_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small junction on the stack node
XMread_n outn read_on integrator1_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: settles the stack in half a clock
XMzero_n outn zero_on vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: zeroes the buffer input
* Park the output on vrefn between reads, because the buffer pulls its input below ground as it shuts off.
XMpark_n outn read_release vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: holds the output within a few ns

* Wire estimates
Cwire_inp inp vss 5f
Cwire_transfer_p transfer_p vss 3f
Cwire_integrator1_p integrator1_p vss 5f
Cwire_sharing_p sharing_p vss 3f
Cwire_integrator2_p integrator2_p vss 3f
Cwire_stack_p stack_p vss 3f
Cwire_outp outp vss 5f
Cwire_inn inn vss 5f
Cwire_transfer_n transfer_n vss 3f
Cwire_integrator1_n integrator1_n vss 5f
Cwire_sharing_n sharing_n vss 3f
Cwire_integrator2_n integrator2_n vss 3f
Cwire_stack_n stack_n vss 3f
Cwire_outn outn vss 5f
.ends maazo_loop_filter
