Maazo CDAC settling bench

* Supply and references through 50 ohm
Vsupply vdd 0 {vdd}
Vrefp_source vrefp_source 0 1.4
Vrefn_source vrefn_source 0 0.2
Vcm_source vcm_source 0 0.8
Rrefp vrefp_source vrefp 50
Rrefn vrefn_source vrefn 50
Rcm vcm_source vcm 50

* Input of +1.1 V through 500 ohm
Vinp_source vinp_source 0 1.35
Vinn_source vinn_source 0 0.25
Rinp vinp_source vinp 500
Rinn vinn_source vinn 500

* Timing at the row's clock: track opens at tstart, top plates open after track_time, bottom plates half a
* clock later, and the MSB moves a clock after that
.param period={1/fclk}
.param tstart=100n track_time={5*period} hold_time={period}
.param track_end={tstart+track_time+period/2}
.param move_time={track_end+hold_time}
.param stop_time={move_time+400n}

* Controls with 200 ps edges
* Start from the far state of a previous conversion, every coarse bit of the p side lowered.
Vtrack track 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {track_end} {vdd} {track_end+200p} 0)
Vtop_reset top_reset 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {tstart+track_time} {vdd} {tstart+track_time+200p} 0)
Vdown down 0 pwl(0 {vdd} {tstart} {vdd} {tstart+200p} 0)
Vup4 up4 0 pwl(0 0 {move_time} 0 {move_time+200p} {vdd})

* Blocks, from their schematics where a configuration does not list them
.include $ROOT/cells/maazo_bootstrap.spice
.include $ROOT/cells/maazo_cdac_side.spice
.include $ROOT/cells/maazo_comparator.spice
.include $ROOT/cells/maazo_phase_gate.spice
.include $ROOT/cells/maazo_phase_gate_off.spice

* Boosters
Xbootstrap_p vinp gatep track vdd 0 maazo_bootstrap
Xbootstrap_n vinn gaten track vdd 0 maazo_bootstrap

* CDAC sides, raise = up on the p side and raise = down on the n side
Xcdac_p topp vinp gatep track top_reset up4 0 0 0 0 down down down down down
+ 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 maazo_cdac_side
Xcdac_n topn vinn gaten track top_reset down down down down down up4 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd 0 maazo_cdac_side

* Next stage: comparator idle, FIA holding its outputs in reset with its bias sampled in track
Xcomparator 0 topp topn vcm vcm outp outn vdd 0 maazo_comparator
Vamplify amplify 0 0
Vreset reset 0 {vdd}
Xgate_amplify amplify amplify_on amplify_on_b amplify_late_b vdd 0 maazo_phase_gate
Xgate_amplify_off amplify amplify_late_b amplify_off amplify_off_b vdd 0 maazo_phase_gate_off
Xgate_reset reset reset_on reset_on_b reset_late_b vdd 0 maazo_phase_gate
Xfia topp topn fia_outp fia_outn amplify_on amplify_on_b amplify_off amplify_off_b reset_on reset_on_b
+ top_reset 0 0 0 vrefp vrefn vcm vdd 0 maazo_fia

* Hand the clock to the control section, in MHz
Vclock clock_mhz 0 {fclk/1e6}

* Unit capacitor for the absolute value of C1
Vramp ramp 0 pwl(0 0 20n 0 30n 1)
XCunit ramp 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-15

.control
save v(topp) v(topn) v(vinp) v(vinn) v(gatep) v(gaten) i(Vramp)
save @m.xcdac_p.xmcoarse4_vcm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcdac_p.xmcoarse4_vrefp.msky130_fd_pr__pfet_01v8[id]

* Time the measures from the clock
let period = 1e-6/@vclock[dc]
let track_end = 100n + 5.5*period
let move_at = track_end + period
let sample_at = move_at - 5n
let half_clock_after = move_at + period/2
let quarter_clock_after = move_at + period/4
let final_at = move_at + 399n
let stop = move_at + 400n
let track_last = track_end - 5n
let open_at = 100n + 5*period - 1n

* Time the long track's measures, where the top plates open at 2100 ns and the MSB moves 1 us after the bottom plates
let track_end_long = 100n + 2u + period/2
let stop_long = track_end_long + 1u + 400n
let sample_long_at = track_end_long + period - 5n
let settled_long_at = track_end_long + 400n
let droop_at = track_end_long + 1u - 5n

echo "cdac_settle: normal track"
tran 1n $&stop

* Form the differential signals
let top_difference = v(topp) - v(topn)
let input_difference = v(vinp) - v(vinn)
let overdrive_p = v(gatep) - v(vinp)
let overdrive_n = v(gaten) - v(vinn)

* Measure the unit capacitor from its ramp current
meas tran unit_current avg i(Vramp) from=22n to=28n
let c1_ff = abs(unit_current) / 1e8 * 1e15

* Sample, settle half and a quarter of a clock after the MSB move, and booster overdrive
meas tran sampled_normal find top_difference at=$&sample_at
meas tran step_half find top_difference at=$&half_clock_after
meas tran step_quarter find top_difference at=$&quarter_clock_after
meas tran step_final find top_difference at=$&final_at
meas tran vgs_low_p min overdrive_p from=110n to=$&track_last
meas tran vgs_low_n min overdrive_n from=110n to=$&track_last
let settle_error_mv = abs(step_half - step_final) * 1000
let settle_error_fast_mv = abs(step_quarter - step_final) * 1000
let msb_step_v = step_final - sampled_normal
let booster_vgs_min = min(vgs_low_p, vgs_low_n)
print settle_error_mv settle_error_fast_mv booster_vgs_min c1_ff msb_step_v

* Check break-before-make at the MSB move
* Charge that flows through the vcm and vrefp switches at once is shoot-through from vrefp into vcm.
let vcm_switch = abs(@m.xcdac_p.xmcoarse4_vcm.msky130_fd_pr__nfet_01v8_lvt[id])
let vrefp_switch = abs(@m.xcdac_p.xmcoarse4_vrefp.msky130_fd_pr__pfet_01v8[id])
let both = (vcm_switch + vrefp_switch - abs(vcm_switch - vrefp_switch))/2
let move_start = move_at - 1n
meas tran overlap_charge integ both from=$&move_start to=$&half_clock_after
meas tran move_charge integ vrefp_switch from=$&move_start to=$&half_clock_after
let overlap_pct = 100*overlap_charge/move_charge
print overlap_pct

* Take the top plates' parasitic from this track's sample, for the model
* The long track below gives the same within its track error, and a run that needs only this stops here.
meas tran open_normal find top_difference at=$&open_at
meas tran input_normal find input_difference at=$&open_at
let top_parasitic_ff = c1_ff * (32 * input_normal / abs(sampled_normal - open_normal) - 35)
print top_parasitic_ff

* Keep what the second run needs
set sampled_normal_value = "$&sampled_normal"
set c1_value = "$&c1_ff"

echo "cdac_settle: long track for the ideal sample"
alterparam track_time=2u
alterparam hold_time=1u
reset
tran 1n $&stop_long

let top_difference = v(topp) - v(topn)
let input_difference = v(vinp) - v(vinn)

* Compare the sample as long after the bottom plates open as in the normal track
meas tran sampled_long find top_difference at=$&sample_long_at
meas tran open_long find top_difference at=2099n
meas tran input_long find input_difference at=2099n
meas tran settled_long find top_difference at=$&settled_long_at
meas tran droop_late find top_difference at=$&droop_at
let overdrive_p = v(gatep) - v(vinp)
meas tran boost_early find overdrive_p at=200n
meas tran boost_late find overdrive_p at=2090n
meas tran boost_peak max v(gatep) from=110n to=2095n
meas tran input_peak min v(vinp) from=110n to=2095n
let sampled_step = settled_long - open_long
let track_error_mv = abs($sampled_normal_value - sampled_long) * 1000 * input_long / abs(sampled_step)
let top_parasitic_long_ff = $c1_value * (32 * input_long / abs(sampled_step) - 35)
let top_droop_mv = abs(droop_late - settled_long) * 1000

let booster_droop_mv = 1000*(boost_early - boost_late)
let booster_gate_max_v = boost_peak
let booster_vgs_max = boost_peak - input_peak
print track_error_mv top_parasitic_long_ff top_droop_mv booster_droop_mv booster_gate_max_v booster_vgs_max
.endc
.end
