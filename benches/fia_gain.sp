Maazo FIA gain bench
* Two passes of nine clocks after the bias sample: the top plates hold +2.5 mV differential for the first pass
* and -2.5 mV for the second, so the gain is free of offset. Amplify runs in clocks 8 and 17, one whole clock each,
* with reset, zero, share1, share2 and read timed from the clock as the core runs them.
.param trim_code=4
.param step=5m
.param period={1/fclk}

* Times of the measures, from the clock
.csparam period={1/fclk}
.csparam first_pass={8/fclk}
.csparam second_pass={17/fclk}
.csparam top_first_at={8/fclk-1n}
.csparam top_returned_at={12/fclk-1n}
.csparam top_second_at={17/fclk-1n}
.csparam first_end={9/fclk-0.1n}
.csparam second_end={18/fclk-0.1n}
.csparam first_20ns={8/fclk+19.9n}
.csparam second_20ns={17/fclk+19.9n}
.csparam first_25ns={8/fclk+24.9n}
.csparam second_25ns={17/fclk+24.9n}
.csparam first_50ns={8/fclk+49.9n}
.csparam second_50ns={17/fclk+49.9n}
.csparam watch_from={6/fclk}
.csparam stop={19/fclk}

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
Vbias bias 0 pulse({vdd} 0 {5*period} 0.2n 0.2n 1 2)
Vtop_reset top_reset 0 pulse({vdd} 0 {5*period} 0.2n 0.2n 1 2)
Vclear clear 0 pulse({vdd} 0 {5*period} 0.2n 0.2n 1 2)
Vamplify amplify 0 pulse(0 {vdd} {8*period} 0.2n 0.2n {period-0.2n} {9*period})
Vreset reset 0 pulse({vdd} 0 {8*period} 0.2n 0.2n {2*period-0.2n} {9*period})
Vzero zero 0 pulse(0 {vdd} {8*period} 0.2n 0.2n {2*period-0.2n} {9*period})
Vshare1 share1 0 pulse(0 {vdd} {9*period} 0.2n 0.2n {period/2-0.2n} {9*period})
Vshare2 share2 0 pulse(0 {vdd} {9.5*period} 0.2n 0.2n {period/2-0.2n} {9*period})
Vread read 0 pulse(0 {vdd} {10*period} 0.2n 0.2n {period/2-0.2n} {9*period})

* Decode the trim code
Vtrim2 trim2 0 {vdd*floor(trim_code/4)}
Vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* Top plates of 4.6 pF, moved from their lower plates
Vlower_p lower_p 0 pwl(0 0.8 {6*period} 0.8 {6*period+0.2n} {0.8+step/4} {12*period} {0.8+step/4} {12*period+0.2n} {0.8-step/4})
Vlower_n lower_n 0 pwl(0 0.8 {6*period} 0.8 {6*period+0.2n} {0.8-step/4} {12*period} {0.8-step/4} {12*period+0.2n} {0.8+step/4})
Ctop_p topp lower_p 4.6p
Ctop_n topn lower_n 4.6p
XMtop_reset_p topp top_reset vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop_reset_n topn top_reset vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Amplifier with its real load, outputs crossed into the filter
.include $ROOT/cells/maazo_phase_gate.spice
.include $ROOT/cells/maazo_phase_gate_off.spice
.include $ROOT/benches/residue_gates.spice
Xfia topp topn outp outn amplify_on amplify_on_b amplify_off amplify_off_b reset_on reset_on_b bias trim2 trim1 trim0 vrefp vrefn vcm_fia vdd_fia 0 maazo_fia
Xfilter outn outp filterp filtern share1_on share1_off share1_off_b share2_on read_on read_off zero_on clear_on vrefn vcm vdd 0 maazo_loop_filter
Xbuffer filterp filtern bufferp buffern read zero vcm vdd 0 maazo_buffer

.control
save v(lower_p) v(lower_n) v(vdd_fia) v(topp) v(topn) v(outp) v(outn) v(xfilter.transfer_p) v(xfilter.transfer_n) i(vrefp_source) i(vsupply_fia) i(vcm_fia_source) v(xfia.coupled_p) v(xfia.coupled_n) v(xfia.reservoir_top) v(xfia.reservoir_bottom) v(xfia.source_p) v(vrefp)
* The print step caps ngspice's time step: 0.1 ns took about three times as long for figures within 1 %.
tran 0.25n $&stop
echo progress: transient done
let top_diff = v(topp) - v(topn)
let lower_diff = v(lower_p) - v(lower_n)
let load = v(outn) - v(xfilter.transfer_p) - v(outp) + v(xfilter.transfer_n)
let reservoir = v(xfia.reservoir_top) - v(xfia.reservoir_bottom)

* Measure both passes
meas tran top_first find top_diff at=$&top_first_at
meas tran top_returned find top_diff at=$&top_returned_at
meas tran top_second find top_diff at=$&top_second_at
meas tran load_first find load at=$&first_end
meas tran load_second find load at=$&second_end
meas tran charge integ i(vrefp_source) from=$&first_pass to=$&second_pass
meas tran charge_vdd integ i(vsupply_fia) from=$&first_pass to=$&second_pass
meas tran charge_vcm integ i(vcm_fia_source) from=$&first_pass to=$&second_pass
meas tran supply find v(vdd_fia) at=$&top_first_at
meas tran lower_first find lower_diff at=$&top_first_at
meas tran coupled_low min v(xfia.coupled_p) from=$&watch_from to=$&stop
meas tran coupled_high max v(xfia.coupled_p) from=$&watch_from to=$&stop
let source_over_well = v(xfia.source_p) - v(vrefp)
meas tran bottom_low min v(xfia.reservoir_bottom) from=$&watch_from to=$&stop
meas tran source_high max source_over_well from=$&watch_from to=$&stop
meas tran reservoir_left find reservoir at=$&first_end

* Measure the gain inside the pass, 20 and 25 ns after amplify rises
meas tran load_first_20ns find load at=$&first_20ns
meas tran load_second_20ns find load at=$&second_20ns
meas tran load_first_25ns find load at=$&first_25ns
meas tran load_second_25ns find load at=$&second_25ns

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
* Report the reservoir bottom and the pfet sources against their well at vrefp, and the reservoir left at the end
let reservoir_bottom_min_v = bottom_low
let pfet_source_over_well_v = source_high
let reservoir_end_v = reservoir_left
print gain energy_pj energy_vdd_pj energy_vcm_pj input_capacitance_ff return_uv coupled_min_v coupled_max_v
print reservoir_bottom_min_v pfet_source_over_well_v reservoir_end_v

* Report the quench: the rise over the last fifth of a 25 ns pass, and a 50 ns pass against a 25 ns one
let gain_20ns = (load_first_20ns - load_second_20ns)/(top_first - top_second)
let gain_25ns = (load_first_25ns - load_second_25ns)/(top_first - top_second)
let tail_rise_pct = 100*(gain_25ns/gain_20ns - 1)
print gain_20ns gain_25ns tail_rise_pct
* A pass of a 40 MHz clock ends at 25 ns, so it has no 50 ns point and gives no quench figure.
if period > 49e-9
  meas tran load_first_50ns find load at=$&first_50ns
  meas tran load_second_50ns find load at=$&second_50ns
  let gain_50ns = (load_first_50ns - load_second_50ns)/(top_first - top_second)
  let quench_pct = 100*(gain_50ns/gain_25ns - 1)
  print gain_50ns quench_pct
else
  echo progress: a pass of $&period s has no 50 ns point and gives no quench_pct
end

* Trace the gain through the pass every 5 ns, for the datasheet's curve
let index = 1
while index*5n < period + 1n
  let first_at = first_pass + index*5n - 0.1n
  let second_at = second_pass + index*5n - 0.1n
  meas tran trace_first find load at=$&first_at
  meas tran trace_second find load at=$&second_at
  let trace_gain = (trace_first - trace_second)/(top_first - top_second)
  let trace_ns = index*5
  echo pass_gain_$&trace_ns = $&trace_gain
  let index = index + 1
end
.endc
.end
