Maazo loop filter bench
* The inputs are driven through transmission gates that open for share1 and share2, as the amplifier floats then.
* Passes of nine clocks: amplify 400 to 450 ns, share1 450 to 475, share2 475 to 500, read 500 to 525.
* Inputs per pass: +100 mV, 0, then -200 mV differential. A clear at 1500 ns precedes a fourth pass with no input.
.param step=0.1

* Supplies and references
Vsupply vdd 0 {vdd}
Vrefn_source vrefn_source 0 0.2
Vcm_source vcm_source 0 0.8
Rrefn vrefn_source vrefn 50
Rcm vcm_source vcm 50

* Controls
Vclear clear 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 1500n 0 1500.2n {vdd} 1550n {vdd} 1550.2n 0)
Vzero zero 0 pulse(0 {vdd} 400n 0.2n 0.2n 99.8n 450n)
Vshare1 share1 0 pulse(0 {vdd} 450n 0.2n 0.2n 24.8n 450n)
Vshare2 share2 0 pulse(0 {vdd} 475n 0.2n 0.2n 24.8n 450n)
Vread read 0 pulse(0 {vdd} 500n 0.2n 0.2n 24.8n 450n)
Vdrive drive 0 pulse({vdd} 0 450n 0.2n 0.2n 49.8n 450n)
Vdrive_b drive_b 0 pulse(0 {vdd} 450n 0.2n 0.2n 49.8n 450n)

* Inputs as the amplifier leaves them
Vsource_p source_p 0 pwl(0 0.8 400n 0.8 410n {0.8+step/2} 500n {0.8+step/2} 500.2n 0.8 1300n 0.8 1310n {0.8-step} 1400n {0.8-step} 1400.2n 0.8)
Vsource_n source_n 0 pwl(0 0.8 400n 0.8 410n {0.8-step/2} 500n {0.8-step/2} 500.2n 0.8 1300n 0.8 1310n {0.8+step} 1400n {0.8+step} 1400.2n 0.8)
XMgate_p_n inp drive source_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgate_p_p inp drive_b source_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgate_n_n inn drive source_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgate_n_p inn drive_b source_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Filter and its load
* Hold the amplifier's phases off
Vamplify amplify 0 0
Vreset reset 0 0
.include $ROOT/cells/maazo_phase_gate.spice
.include $ROOT/cells/maazo_phase_gate_off.spice
.include $ROOT/benches/residue_gates.spice
Xfilter inp inn filterp filtern share1_on share1_off share1_off_b share2_on read_on read_off zero_on clear_on vrefn vcm vdd 0 maazo_loop_filter
Xbuffer filterp filtern bufferp buffern read zero vcm vdd 0 maazo_buffer

.control
save v(inp) v(inn) v(filterp) v(filtern) v(xfilter.transfer_p) v(xfilter.transfer_n) v(xfilter.integrator1_p) v(xfilter.integrator1_n) v(xfilter.integrator2_p) v(xfilter.integrator2_n)
tran 0.1n 2000n
echo progress: transient done
let load = v(inp) - v(xfilter.transfer_p) - v(inn) + v(xfilter.transfer_n)
let state1 = v(xfilter.integrator1_p) - v(xfilter.integrator1_n)
let state2 = v(xfilter.integrator2_p) - v(xfilter.integrator2_n)
let read_out = v(filterp) - v(filtern)

* Measure the three passes
meas tran u_a find load at=449n
meas tran s1_a find state1 at=499n
meas tran s2_a find state2 at=499n
meas tran y_a find read_out at=524n
meas tran s1_b find state1 at=549n
meas tran s2_b find state2 at=549n
meas tran s1_c find state1 at=949n
meas tran s2_c find state2 at=949n
meas tran y_c find read_out at=974n
meas tran s1_d find state1 at=999n
meas tran s2_d find state2 at=999n
meas tran u_e find load at=1349n
meas tran s1_e find state1 at=1399n
meas tran s2_e find state2 at=1399n
meas tran y_e find read_out at=1424n
meas tran s1_f find state1 at=1600n
meas tran s2_f find state2 at=1600n
meas tran y_f find read_out at=1874n
meas tran level_f min v(filterp) from=1500n to=2000n
meas tran zero_p find v(filterp) at=1849n
meas tran zero_n find v(filtern) at=1849n

* Solve the recurrence
let b1 = s1_a/u_a
let b2 = s2_a/s1_a
let readback1 = (s1_a - s1_b)/y_a
let readback2 = (s2_a - s2_b)/y_a
let a1 = s1_c/s1_b
let a2 = (s2_c - b2*s1_c)/s2_b
let det = s1_c*s2_e - s1_e*s2_c
let read_s1 = (y_c*s2_e - y_e*s2_c)/det
let read_s2 = (s1_c*y_e - s1_e*y_c)/det
let a1_check = (s1_e - b1*u_e)/s1_d
let zero_offset_mv = 1000*(zero_p - 0.2)
let clear_residual_mv = 1000*(abs(s1_f) + abs(s2_f))
let read_after_clear_mv = 1000*y_f
let output_min_v = level_f
print a1 b1 a2 b2 read_s1 read_s2 readback1 readback2 a1_check zero_offset_mv clear_residual_mv read_after_clear_mv output_min_v
.endc
.end
