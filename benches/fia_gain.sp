Maazo FIA gain bench
* Two passes of nine clocks after the bias sample: the top plates hold +2.5 mV differential for the first pass
* and -2.5 mV for the second, so the gain is free of offset. Amplify runs 400 to 450 ns and 850 to 900 ns.
.param trim_code=4
.param step=5m

* Supplies and references, the amplifier's own supply and vcm apart
Vsupply vdd 0 {vdd}
Vsupply_fia vdd_fia 0 {vdd}
Vrefp_source vrefp_source 0 1.4
Vrefn_source vrefn_source 0 0.2
Vcm_source vcm_source 0 0.8
Rrefp vrefp_source vrefp 50
Rrefn vrefn_source vrefn 50
Rcm vcm_source vcm 50
Vcm_fia_source vcm_fia_source 0 0.8
Rcm_fia vcm_fia_source vcm_fia 50

* Controls
Vbias bias 0 pulse({vdd} 0 250n 0.2n 0.2n 1 2)
Vtop_reset top_reset 0 pulse({vdd} 0 250n 0.2n 0.2n 1 2)
Vclear clear 0 pulse({vdd} 0 250n 0.2n 0.2n 1 2)
Vamplify amplify 0 pulse(0 {vdd} 400n 0.2n 0.2n 49.8n 450n)
Vreset reset 0 pulse({vdd} 0 400n 0.2n 0.2n 99.8n 450n)
Vzero zero 0 pulse(0 {vdd} 400n 0.2n 0.2n 99.8n 450n)
Vshare1 share1 0 pulse(0 {vdd} 450n 0.2n 0.2n 24.8n 450n)
Vshare2 share2 0 pulse(0 {vdd} 475n 0.2n 0.2n 24.8n 450n)
Vread read 0 pulse(0 {vdd} 500n 0.2n 0.2n 24.8n 450n)

* Decode the trim code
Vtrim2 trim2 0 {vdd*floor(trim_code/4)}
Vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* Top plates of 4.6 pF, moved from their lower plates
Vlower_p lower_p 0 pwl(0 0.8 300n 0.8 300.2n {0.8+step/4} 600n {0.8+step/4} 600.2n {0.8-step/4})
Vlower_n lower_n 0 pwl(0 0.8 300n 0.8 300.2n {0.8-step/4} 600n {0.8-step/4} 600.2n {0.8+step/4})
Ctop_p topp lower_p 4.6p
Ctop_n topn lower_n 4.6p
XMtop_reset_p topp top_reset vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop_reset_n topn top_reset vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier with its real load, outputs crossed into the filter
.include $ROOT/cells/maazo_phase_gate.spice
.include $ROOT/cells/maazo_phase_gate_off.spice
.include $ROOT/benches/residue_gates.spice
Xfia topp topn outp outn amplify_on amplify_on_b amplify_off amplify_off_b reset_on reset_on_b reset_late_b bias trim2 trim1 trim0 vrefp vrefn vcm_fia vdd_fia 0 maazo_fia
Xfilter outn outp filterp filtern share1_on share1_off share1_off_b share2_on read_on read_off zero_on clear_on vrefn vcm vdd 0 maazo_loop_filter
Xbuffer filterp filtern bufferp buffern read zero vcm vdd 0 maazo_buffer

.control
save v(lower_p) v(lower_n) v(vdd_fia) v(topp) v(topn) v(outp) v(outn) v(xfilter.transfer_p) v(xfilter.transfer_n) i(vrefp_source) i(vsupply_fia) i(vcm_fia_source) v(xfia.coupled_p) v(xfia.coupled_n) v(xfia.reservoir_bottom) v(xfia.source_p) v(vrefp)
tran 0.1n 950n
echo progress: transient done
let top_diff = v(topp) - v(topn)
let lower_diff = v(lower_p) - v(lower_n)
let load = v(outn) - v(xfilter.transfer_p) - v(outp) + v(xfilter.transfer_n)

* Measure both passes
meas tran top_first find top_diff at=399n
meas tran top_returned find top_diff at=599n
meas tran top_second find top_diff at=849n
meas tran load_first find load at=449.9n
meas tran load_second find load at=899.9n
meas tran charge integ i(vrefp_source) from=400n to=850n
meas tran charge_vdd integ i(vsupply_fia) from=400n to=850n
meas tran charge_vcm integ i(vcm_fia_source) from=400n to=850n
meas tran supply find v(vdd_fia) at=399n
meas tran lower_first find lower_diff at=399n
meas tran coupled_low min v(xfia.coupled_p) from=300n to=950n
meas tran coupled_high max v(xfia.coupled_p) from=300n to=950n
let source_over_well = v(xfia.source_p) - v(vrefp)
meas tran bottom_low min v(xfia.reservoir_bottom) from=300n to=950n
meas tran source_high max source_over_well from=300n to=950n

* Report gain, energy, input load and the charge the inputs get back
* The input capacitance includes about 2 fF of the bench's reset switch.
let gain = (load_first - load_second)/(top_first - top_second)
let energy_pj = -1.4*charge*1e12
let energy_vdd_pj = -supply*charge_vdd*1e12
let energy_vcm_pj = -0.8*charge_vcm*1e12
let input_capacitance_ff = 4.6e3*(lower_first/top_first - 1)
let return_uv = 1e6*(top_returned - top_first)
let coupled_min_v = coupled_low
let coupled_max_v = coupled_high
* Report the reservoir bottom and the pfet sources against their well at vrefp
let reservoir_bottom_min_v = bottom_low
let pfet_source_over_well_v = source_high
print gain energy_pj energy_vdd_pj energy_vcm_pj input_capacitance_ff return_uv coupled_min_v coupled_max_v
print reservoir_bottom_min_v pfet_source_over_well_v
.endc
.end
