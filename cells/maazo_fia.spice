* Maazo floating inverter amplifier
.subckt maazo_fia inp inn outp outn amplify_on amplify_on_b amplify_off amplify_off_b reset_on reset_on_b
+ bias trim2 trim1 trim0 vrefp vrefn vcm vdd vss
* The phase gates that time amplify and reset sit in the core.

* Buffer the bias sample
XMbias_invert_p bias_b bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMbias_invert_n bias_b bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMbias_drive_p bias_on bias_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMbias_drive_n bias_on bias_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* Buffer the trim bits
XMtrim2_invert_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMtrim2_invert_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMtrim2_drive_p trim2_on trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMtrim2_drive_n trim2_on trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMtrim1_invert_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMtrim1_invert_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMtrim1_drive_p trim1_on trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMtrim1_drive_n trim1_on trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMtrim0_invert_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMtrim0_invert_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMtrim0_drive_p trim0_on trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMtrim0_drive_n trim0_on trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* Inverter pair
* The pass quenches as the reservoir's drop turns the pair off, and the short pfets' output conductance, which
* grows with their current, holds the output near its final value once most of the charge is spent. That settled
* share of the gain falls as gm/I with temperature while the reservoir's share does not, so the nfets are long.
* The upper wells sit at vrefp, so the pfet threshold rises as the reservoir top falls and the pfets stay saturated.
XMlowerp outp inp source_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24u/0.7u: weak inversion through most of the pass, low output conductance at ff 105 C
XMlowern outn inn source_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24u/0.7u: weak inversion through most of the pass, low output conductance at ff 105 C
XMupperp outp coupled_p source_p vrefp sky130_fd_pr__pfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48u/0.18u: low threshold for a deep drop, and enough output conductance to flatten the gain while keeping it level over process
XMuppern outn coupled_n source_p vrefp sky130_fd_pr__pfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 48u/0.18u: low threshold for a deep drop, and enough output conductance to flatten the gain while keeping it level over process

* Couple the pfet gates to the top plates
XCcouple_p inp coupled_p sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120f: coupling ratio about 0.23 with the pfet gate
XCcouple_n inn coupled_n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 120f: coupling ratio about 0.23 with the pfet gate
XCshunt_p coupled_p gate_plate sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 $ 350f: with the coupling and the pfet gate, about 0.53p for the sampled kT/C
XCshunt_n coupled_n gate_plate sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08 $ 350f: with the coupling and the pfet gate, about 0.53p for the sampled kT/C

* Sample the pfet bias from vrefn
XMbias_p coupled_p bias_on vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5: low leakage over four fine conversions
XMbias_n coupled_n bias_on vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5: low leakage over four fine conversions

* Lower the pfet gates while amplifying
* The shunt plate steps from vrefn to vss, so the gates sit near 0.05 V only while the top plates hold a small residue.
XMgate_up gate_plate amplify_off vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: settles 0.7p in a few ns
XMgate_down gate_plate amplify_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: settles 0.7p in a few ns

* Reservoir, charged whenever the amplifier is idle
* Charge it through f7 as well as in reset, because a floating reservoir drifts below ground there.
XCreservoir reservoir_top reservoir_bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ 1.11p: gain 8 near trim code 4 at tt, small enough for the pair to empty early in the pass
XMcharge_top reservoir_top amplify_off_b vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2u: recharges 1.7p within half a clock
XMcharge_bottom reservoir_bottom amplify_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: recharges 1.7p within half a clock
XMconnect_top source_p amplify_on_b reservoir_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u: about 60 mV drop at the 0.2 mA peak at ff 105 C
XMconnect_bottom source_n amplify_on reservoir_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8u: about 60 mV drop at the 0.2 mA peak at ff 105 C

* Trim bank
* A trim capacitor that is off is parked with both plates on the reservoir top, so it carries no charge.
XCtrim2 reservoir_top trim2_plate sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 300f: four trim steps
XMtrim2_switch trim2_plate trim2_on reservoir_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.3 ns against 300f
XMtrim2_park trim2_plate trim2_on reservoir_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XCtrim1 reservoir_top trim1_plate sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150f: two trim steps
XMtrim1_switch trim1_plate trim1_on reservoir_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.2 ns against 150f
XMtrim1_park trim1_plate trim1_on reservoir_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XCtrim0 reservoir_top trim0_plate sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 78f: one trim step, about 3.5 % of gain, so eight codes reach 8 on every process
XMtrim0_switch trim0_plate trim0_on reservoir_bottom vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: 0.1 ns against 78f
XMtrim0_park trim0_plate trim0_on reservoir_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static

* Shift the output common mode down while amplifying
* The plate steps from vrefp to vss and back, so the outputs sit about 0.38 V lower through the pass, between the
* quenched sources, and the pair keeps its drain voltages at ff 105 C.
* An inverter on vrefp drives the plate from reset_on_b, so the plate falls as the output reset opens, before
* amplify_on rises, and stays driven low through share1, when the filter pulls the outputs to vrefn.
* A plate that falls after the pair turns on leaves the pfets in triode at the start of the pass, where they spend
* the reservoir at little gain, most with fast devices at a low supply.
XMshift_up shift_plate reset_on_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: settles 0.5p in a few ns
XMshift_down shift_plate reset_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: half its fall done 0.2 to 0.6 ns before amplify_on rises
XCshift_p outp shift_plate sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 260f: 0.38 V step against the 0.6p load
XCshift_n outn shift_plate sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ 260f: 0.38 V step against the 0.6p load

* Reset outputs and sources to vcm
* A narrow lvt switch has a high threshold at ss -40 C, and a mismatched pair of them left tens of mV between the
* outputs once the shift plate returned.
XMreset_outp_n outp reset_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: settles the shift plate's return on 0.95p inside the reset at ss_cold
XMreset_outp_p outp reset_on_b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: settles the shift plate's return on 0.95p inside the reset at ss_cold
XMreset_outn_n outn reset_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: settles the shift plate's return on 0.95p inside the reset at ss_cold
XMreset_outn_p outn reset_on_b vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4u: settles the shift plate's return on 0.95p inside the reset at ss_cold
XMreset_source_p_n source_p reset_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small node
XMreset_source_p_p source_p reset_on_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small node
XMreset_source_n_n source_n reset_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small node
XMreset_source_n_p source_n reset_on_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1u: small node

.ends maazo_fia
