Design failures
===============

Each entry is a failure met while the converter was designed, with its cause and the fix that now stands. The figures are from the schematic at the named corner unless an entry says otherwise.

Switching network
-----------------

The vcm switch settled too slowly at ss_cold
   An nfet_01v8_lvt with 0.8 V terminals and its gate at vdd has about 27 kOhm um of on-resistance at ss_cold against 1.6 at tt, so at 1.25 um per C1 the MSB move missed 13 bits by 0.74 mV after 25 ns. The switch is now 2 um per C1 (32 um for the MSB), which leaves 0.064 mV.

The booster's gate drained during long tracks at ff_hot
   The precharge pfet at L = 0.15 um leaked from the boosted node to vdd, so the gate fell from 3.09 to 2.33 V over 20 us of track. At L = 0.5 um the droop is 10 mV over 20 us.

Break-before-make was too thin with plain inverter drivers
   The vcm switch turned off only 3 ps before the vrefn switch turned on at ff_hot. The weak turn-on device of each reference driver is now at L = 0.5 um, which gives 70 ps or more at every corner.

The first drivers were too many devices
   A NAND interlock cost 18 transistors per capacitor (232 a side) and slowed every system bench. A NOR for the vcm switch and inverters with threshold-based break-before-make need 12 per capacitor (166 a side).

Benches and tools
-----------------

d_cosim hung on a wide output port
   With the control logic behind one 45-bit output port, ngspice stopped advancing as soon as any of the port's bits 16 to 31 changed; a 15-bit port, or a bit at 32 or above, ran normally. The wrapper now has three 15-bit output ports, and the node list in the control subcircuit follows them in order, most significant bit first.

A 0.1 ns print step made every transient slow
   ngspice caps its largest time step at the print step, so the CDAC bench took 6 minutes a corner. A 1 ns print step gives the same figures in about 40 s, and the converter benches use 0.5 ns.

Comparator and buffer
---------------------

The NAND output latch biased small decisions
   The NAND latch loaded the two latch nodes differently depending on the last decision, so 0.5 mV inputs always resolved one way. An inverter on each latch node now drives a NOR latch.

Latch devices added to the offset
   Minimum-length latch devices added about 5 mV to the offset. Latch nfets of 2/0.3 um and pfets of 1/0.3 um bring sigma from 6.9 to 6.0 mV for 12 % more energy.

The second pair's weight is not its width ratio alone
   The buffer's far plates float while the comparator decides, and at each strobe the second pair draws its channel charge from them. Their common mode drops by about 45 mV and the pair's drive falls by a third. A 4/5 area ratio gives an effective weight of 0.49 to 0.55 over every corner and temperature, which the model takes from the comparator bench.

The buffer's shunt sat in triode
   A 1/2 um shunt put the output near 1.4 V and pushed the bias device into triode, for a gain of 0.79 to 0.88. The follower is now 24/1 um in weak inversion and the shunt 8/1 um.

The follower loop had about 10 degrees of phase margin
   A 312 fF capacitor at the shunt gate now gives 66 degrees or more at every corner and temperature.

Kickback moved the held loop read
   With a floating near plate, the second pair's gate charge moved the held difference by 11 %. 200 fF hold capacitors on the near plates, with half-size dummy switches against the level-dependent injection, leave about 2 % over six strobes, which the path gain includes.

The hold switch leaked and the far-plate reset was weak
   At ff_hot and 105 C the hold switch leaked, and at ss_cold the far-plate reset left 0.9 mV. The hold pfet is now at L = 0.5 um and the reset switch is a 3 um lvt device.

The buffer drew 16.5 uW against 9 uW
   At 22 uA a side the buffer missed its budget. A 2/1 um bias device sets about 11 uA a side.

FIA and loop filter
-------------------

The FIA's gain collapsed at ff and 105 C
   The short pfets went into triode and their output conductance shorted the outputs through the common source, for a gain of 1 to 4. The pfet wells now sit at vrefp, L is 0.22 um, and a 160 fF capacitor from each output to a switched plate lowers the output common mode by 0.28 V during the pass.

The FIA's gain fell 13 to 20 % at ss and -40 C
   A 2.0 V drive was too close to the sum of the two thresholds, so the reservoir discharged less in the cold. The pfet gates are lowered about 0.15 V during the pass by a switched shunt plate, the nfets are 4/1 um and the reservoir is about 2 pF.

A wide input nfet kicked the outputs to 1.09 V
   A 24 um nfet's gate capacitance on the source node shifted the reservoir when it connected. The nfets are 4/1 um.

The trim gain was not monotonic in the code
   The largest trim capacitor was wired to bit 0. The bank is indexed by weight, and the trim search refuses a gain that does not rise with the code.

The floating reservoir drifted below ground in the sharing clock
   It was precharged only while the output reset was high. It is now precharged whenever amplify is low.

The buffer's turn-off pulled the filter output to -0.31 V
   This leaked integrator 1 through the read switch. A park switch holds the filter outputs at vrefn about 0.5 ns after read falls.

The FIA's output common mode charged the integrators
   The FIA ends a pass with its outputs about 0.27 V below vcm, and each input capacitor, referred to vcm and moved to vrefn in share1, put that common mode into integrator 1. The integrators' common mode rose by 39 mV a pass, the second pair's by 50 mV a read, and a conversion of -0.8123 V came out 137 codes off. In share1 the two amplifier plates are now tied together instead of each going to vrefn, and the transfer plates wait at vrefn, the integrators' own level, so only the difference is shared. The integrators' common mode now stays within 15 mV of vrefn.

The second pair's weight left the loop gain at the edge of its window
   With b1 at 0.139 rather than 0.2 (the transfer capacitor dilutes integrator 1), a 4/5 second pair gave A of 0.50 to 0.53. A 6/5 second pair gives a weight of 0.64 and A of about 0.6 at tt.

The loop-read check flagged the FIA's offset as a broken loop
   The fine residues that drive the loop are a few tenths of a millivolt, close to the FIA's own input offset of about 0.2 mV, so a prediction from the residues missed the measured reads by 33 %. The check now runs the filter's recurrence on the FIA's measured output, and the FIA's gain in the loop is fitted separately from residues and outputs (7.65 against 7.86 from its own bench at tt).

The free-running model parted from the circuit by two fine codes
   At +1.1 V and 105 C the transistor fine codes ran 514, 514, 515, 513 against the model's 514, 514, 514, 515. A noise-shaped loop turns a tenth of a fine LSB of difference in one decision into whole-code differences in the next ones, so a free-running comparison measures the loop's sensitivity rather than the model's error. The ``fine_codes`` figure now runs the model's fine search on each conversion's measured held residue and held loop read, and the free-running difference is still printed as ``free_running_error``.

Crossings and the drawn residue path
------------------------------------

The fine section's vcm switches let the MSB move kick their plates at fs, 1.62 V and -40 C
   The fine vcm switches were scaled with their capacitors down to 0.42 and 0.5 um. A narrow nfet_01v8_lvt has a much higher threshold than a wide one, so with slow nfets and 0.82 V of gate drive these switches were nearly off, while fast pfets moved the MSB plate quickly. The top-plate step kicked the C1/4 and C1/8 plates 86 and 68 mV away from vcm, and the top plate was still 0.81 mV from its final value 25 ns after the move, against 0.29 mV for 13 bits. Every fine vcm switch is now 2 um, which leaves 0.002 mV at that crossing (``make crossings``, and the row ``cdac_settle_crossing`` of ``signoff/residue.toml``). The other crossings were at most 0.005 mV before the change.

The buffer's follower went into triode at fs, 1.98 V and 105 C
   The bias nfet had its gate at vcm, so its current followed the nfet, while the follower's headroom follows the pfets and the supply. With fast pfets at 1.98 V and 105 C the follower's and the shunt's Vsg together fell short of the supply less the input, the follower's Vsd fell to 0.1 V at a 0.1 V input, and the gain fell to 0.63 (0.75 to 0.76 with tighter convergence). At sf, 1.62 V and -40 C the opposite end was close: the shunt's Vsd was 0.075 V and the gain 0.913. A longer or narrower follower or shunt only traded one end against the other. Each side's bias now comes from a 0.42/5.5 um pfet with the whole supply as its Vsg, through a 1/1 um diode mirrored five times, and the shunt is 6/1 um. The current rises where the pfets are fast and the supply high (37 uA for both sides at fs, 1.98 V and 105 C) and falls where they are slow and the supply low (12 uA at sf, 1.62 V and -40 C), and the wide mirror saturates at 0.08 V. The gain is now 0.959 or more and the phase margin 65 degrees or more at every crossing, extracted (``make crossings``). The cost is 24 uA at tt against 22, and a slower read at 1.62 V with slow pfets, which the model takes through the measured path gain.

The buffer's gain sweep stopped short of convergence
   The gain is the derivative of a swept operating point, and at ngspice's default tolerance the first points of a sweep sometimes stopped short of convergence on a 1.3 V node, enough to move the lowest gain by a tenth. The bench now converges to a relative tolerance of 1e-6.

The CDAC bench loaded the top plates with a 20 fF stand-in for the FIA
   The model then took the FIA's input capacitance from the FIA bench and swapped it in by hand. The CDAC bench now holds the real FIA, extracted where it is drawn, idle in reset with its bias sampled in track, and the model takes the top-plate parasitic from it directly (135 fF a side at fs, 1.62 V and -40 C with the extracted FIA).

The drawn FIA had a 12 mV output offset
   Its first layout shared horizontal tracks between the halves, so outp, outn and the coupled pfet gates each had other neighbours than their twins, with up to 1.1 fF more coupling on one side to the source nodes that swing in every pass. The extracted FIA showed a 12 mV output offset, about 1.5 mV at its input, and the extracted tt conversion of 0.0371 V came out 2 codes from the model. Each half now has its own mirrored tracks, the shared nets run symmetrically, and met4 shields cover the shunt and shift capacitors. Every p-side coupling matches its twin within 0.05 fF, the output offset is 0.07 mV at tt, and the extracted conversions give the model's codes.

Magic's extraction adds about 4 % to every MIM capacitor
   Magic counts the met4 top plate's fringe over the met3 bottom plate as wiring, about 84 aF per square micron, on top of the kit's capacitor model, which already has its own perimeter term. The extracted netlists therefore carry about 4 to 5 % more capacitance on every MIM than the schematics (146 fF on each 3.45 pF integrator, 5.7 fF on each 120 fF FIA coupling capacitor). Ratios within a cell hold, because every capacitor grows alike, and the model takes its coefficients from the extracted benches, so no design change was made.

Benches and run time
--------------------

Whole-converter runs were capped at a 0.5 ns step
   The converter deck used Gear integration with a 0.5 ns print step, which ngspice also takes as its largest step, so one conversion of 400 clocks took 14 minutes of CPU time on the schematic. Between clock edges the circuit is quiet, and trapezoidal integration with a 5 ns cap and the KLU solver take about half the steps. On the same schematic netlist a sample period took 142 s with the old settings and 89 s with the new, with the same coarse and fine codes and every measured residue and read within 1.2 uV differential. Larger caps (10 and 20 ns) and looser tolerances gave no further gain, because the steps at the clock edges set the run time.

Command benches ran ngspice on two threads
   Signoff's ``[spice] init`` line ``set num_threads=1`` reaches the decks that signoff runs itself, not the decks that the command benches write, so every characterisation, sample period and conversion ran ngspice's default of two threads. The second thread spins while it waits: on the first 1.2 us of the conversion deck, two threads took 49.6 s of CPU for 32.3 s of wall time and one thread 37.9 s for 38.6 s, with the same 1764 time points. Beside seven other runs in a sign-off the spinning thread only takes CPU from them. The benches now write a ``.spiceinit`` with ``set num_threads=1`` beside each deck they run.

A looser charge tolerance moved the fine codes
   On the conversion deck ``chgtol=1e-13`` (ten times ngspice's default) took a third fewer time points and a quarter less CPU, but the sample period at tt, 27 C then gave the fine codes 34, 33, 34, 31 against the model's 34, 34, 34, 34 from the same held residues and reads, a fine-code error of 3, where the default tolerance gives 34, 34, 33, 34 on both. The converter deck keeps ngspice's default tolerances.

The core bench's first sample missed the input by 5 %
   The short core bench that gives the model its per-pass FIA gain and drift first started with track already high, so the booster found its capacitor empty at the operating point and the input switches closed without their boost. The held residue came out 50 mV from the converter's at +1.1 V. The bench now starts with track low for half a clock, as every real track follows a hold, and its held residue equals the converter's (-11 mV after the coarse search at tt).

A strobed comparator has no noise operating point
   ``.noise`` at the comparator's steady state with the strobe high read 3.8 mV rms at the input, because the latch had pulled the drains low and left the input pair in triode with almost no transconductance. The noise bench now holds both drains at the supply, where the strobe finds them, senses their currents, and integrates the input-referred density over the time the drains take to fall to half supply. That gives 0.65 to 0.81 mV rms, an estimate.

The dead-loop fault went unseen at tt, 27 C
   The short row that catches a buffer whose read is tied to its zero phase ran the sample period at +1.1 V, where the tt residue sat 0.7 mV from its fine code's centre and the FIA's loads, offset included, were only 0.4 mV. The model's reads were then 0.08 to 0.21 mV, so a dead loop read about 0 mV and missed by 21 % of the 1 mV floor, inside the row's 25 %. The bench now holds +1.0986 V, a third of a fine step from the code's centre at tt: the loads are near 10 mV, the reads 0.6 to 3.1 mV, and the loop read meets the model within 3.9 % alive and misses it by 101 % dead (``signoff sim`` of ``sample_period`` at tt, 27 C and 20 MHz, with and without the fault's patch).

Control logic
-------------

The power row left the logic's glitches out
   The logic's share was OpenSTA's power of a zero-delay replay of the routed netlist, where every gate switches at once: 70.6 uW at 20 MHz for the conversion of 0.0371 V at tt. Replayed with the routed netlist's delays at tt, the same netlist and decisions gave 89.4 uW, and 179 uW at 40 MHz against 141. Most of the difference came from the binary clock count's decode and the sum and scaling, which settled again at every fine decision and every estimate. The share is now counted with the delays, and the logic was restructured: a Johnson step count, segment and sample counts clocked once a segment, strobe, share1 and read from clock gates, a sum that sees each estimate only while amplify is high and a scaling that sees the sum once a conversion. The same conversion now gives the logic 47.9 uW at 20 MHz with the delays (45.9 uW without) and 95.8 uW at 40 MHz.

Icarus's delay reader took the clock gates' names apart
   Yosys flattens the clock-gate module into names such as ``phase_gate.kit_gate``, escaped in the netlist and in the delay file, and Icarus's SDF reader splits an instance's name at every dot, escaped or not, so it looked for a scope ``phase_gate`` and left those cells' delays out with an error. The flow now joins flattened names with an underscore (``SYNTH_HIER_SEPARATOR``).

Icarus skips a delay with no typical value without a word
   OpenSTA writes each delay as min::max unless it is asked for the typical value too, and Icarus takes the typical value: a delay written ``(0.100::0.100)`` is left at zero with no message, while a wrong pin name gives an error. The flow writes the typical values (``write_sdf -include_typ``), and the replay refuses a delay file with an empty typical value before Icarus reads it.

The first restructure missed 40 MHz timing by 2.5 ns
   With the sum behind amplify, the path from the fine bit registers, which change on the falling edge, through the sum and the 18-bit accumulator to the accumulator's rising edge was timed as half a clock, 12.5 ns at 40 MHz, and the area-mapped ripple adders took about 16 ns at ss and -40 C. The estimate only reaches the sum once amplify rises, a clock after the last fine decision, and the accumulator takes it a clock later, so the path has one and a half clocks; the constraints now say so, and the worst setup slack is positive at 25 ns.

Falling-edge registers on clock gates took one edge too many after reset
   The coarse and fine registers first hung on gates of the inverted clock, whose inverters saw every edge (0.9 uW at 20 MHz). On gates of the clock itself, which open for a whole clock and whose falling edge the registers take, a gate held open through reset passes the first falling edge after a reset released while the clock is high, and the fine registers set a bit from the reset state's decode. Each falling-edge register now takes the level it holds in its clock (clear outside its search, track high only in clocks 48 to 4), so that such an edge changes nothing. Compared with the previous logic over 1500 resets at random times off the clock edges, no output then differed after reset.

The restructured logic first missed its 50 uW budget
   With the Johnson count, the gated counts and phases, the split fine bits and the sum's one and a half clocks, the routed logic took 50.6 uW at 20 MHz with its delays (48.5 uW without), on the decisions of the conversion of 0.0371 V at tt. The flow had buffered every port with a delay cell (clkdlybuf4s15_1), which takes about twice a plain buffer's energy an edge, 0.58 uW on strobe alone, and the clock's tree and the gates' branches spread over a 145 um square. Plain port buffers (buf_2) gave 49.0 uW, and a floorplan at 55 % utilisation and 0.7 placement density with them 47.9 uW, with positive setup and hold slack at 25 ns. Two other tries were dropped: a tree of clkbuf_1 alone gave 49.8 uW but missed setup by 0.34 ns on the decision's path to the coarse registers, and unbuffered outputs crashed the clock tree synthesis.

The first conversion after power-up missed the model by 85 to 95 codes
   Reset held track high, and a booster charges its capacitor only while track is low, so after the supply rose from 0 V each booster held only what the rise had left on it, and the input switches hardly conducted through the first track. With the supply, the references and the input rising together over 10 ns or 5 us, the control outputs following the supply (the trim pins at 1.8 V from the start) and reset released four clocks after it was up, the first sample at tt left -49.6 mV on the top plates at +0.4321 V instead of -380 mV, and 207 mV at -0.6543 V instead of 576 mV; the first codes missed the model by 85 and 95 codes. Every converter bench had started with the supply already on, where the operating point is a hold and the boosters start charged. Reset now holds track low and leaves the logic at clock 47 of a last sample, where every conversion ends, so the first sample follows a hold and a fresh read of the cleared loop filter as every other does, and the first valid comes one clock later. The same two runs then gave errors of 0 and 0 codes at tt, 0 and 0 at ss_cold, and 1 and 0 at ff_hot, with the trim pins rising with the supply. The read's enable is closed in reset, because at clock 47 it is open and would pass a runt read if reset were released while the clock is high.

Block benches at the row's clock
--------------------------------

The held read seemed to decay at every strobe
   The buffer bench first read the far plates just before each of the six strobes after a read. At tt the read's gain fell from 0.916 before the first strobe to 0.895 before the second at 20 MHz, and from 0.847 to 0.824 at 40 MHz, and then held, because the second pair's channel takes charge from the floating far plates at each strobe and has not given it all back when the next strobe comes. A decision sees the plates' charge, not their level between strobes: the comparator bench's weight from the first strobe and from the second agree within 0.12 % at 40 MHz, and late in each strobe, with the channel formed and both drains low, the plates stand within 0.02 % of the first strobe's level after six strobes. The bench now takes the read's gain before the first strobe, as the weight takes its input at rest, and scales it for each later decision by the plates' level late in its strobe. The level between strobes is still printed as ``between_strobes_gain``.

The buffer bench lost its clock-based times after its first analysis
   ngspice keeps a vector made after an analysis in that analysis's plot, so times computed after the loop-gain runs were gone when the transient that used them ran. Every time the bench needs is now computed at the start of the control section, in the constant plot.

A seventh second-pair finger lifted the weight by 6 %, not 17 %
   At 40 MHz the read settles to 0.85 of its input at tt and 27 C and to 0.77 at 105 C, against 0.92 at 20 MHz, so the loop gain falls to about 0.50 to 0.57 at tt with the FIA near 8. The second pair went from six fingers to seven, which by area lifts k by 17 %. The comparator bench gives 0.644 with six, 0.680 with seven and 0.706 with eight at tt, because each finger also draws its channel charge from the same floating far plates, and the buffer's read falls from 0.916 to 0.908 under the larger gate. A at tt and 20 MHz rose from 0.604 to 0.633, 5 %. Seven fingers stay, since the weight still rises: with the quenched FIA trimmed at 40 MHz, A at tt and 40 MHz is 0.54 to 0.60 over -40 to 105 C, where six fingers would leave about 0.51 at 105 C.

The loop filter does not settle in half a 40 MHz clock on slow devices at 1.62 V
   At ss, 1.62 V and 40 MHz the stacked read of integrator 2 settles too slowly: at 105 C the read gives 13.2 mV for states of 13.6 and 8.0 mV, about the first integrator alone, and the second integrator's state is gone after the read. Even at 20 MHz the read is still rising at its end there (15.4 to 17.9 mV over the 25 ns). The bench's fit then gives a read share of s1 of 1.2 to 4.2 with a negative share of s2, and the recurrence misses its own third pass by up to 7 %. The characterisation now refuses such coefficients, so the loop gain at ss_cold and 40 MHz stayed unmeasured until the read was made faster, as the next three entries tell.

The loop filter bench's first read started from a buffer that had never run
   The bench held zero low through its opening clear, so the buffer's first zero began with its near plates at the supply, and at ss, 1.62 V and 40 MHz the follower was still slewing, in triode, through the first read. Its gate then took about 120 fF from the stack instead of about 30 fF, which emptied integrator 2 (8.0 to 0.1 mV at 105 C) and made the first pass unlike the two that set the read's shares, so the fit gave a share of s1 of 4.2. The logic holds zero high in reset, so the bench now zeroes with its opening clear: at ss, 40 MHz and 105 C the unchanged cells then gave read shares of 0.89 and 0.79. A supply switch that kept the shunt gate from floating up between reads moved the read shares by under 3 % once the buffer started settled, so it was not kept.

The buffer's hold switch did not settle the read in half a 40 MHz clock
   At ss, 1.62 V and 105 C the 2/0.5 um hold switch, with the supply's body on it and 7 uA of bias, charged the near plate with a time constant of about 7 ns, so the buffer bench read 0.68 at 40 MHz against 0.91 at 20 MHz (0.82 at -40 C), and A would have fallen to about 0.43. A hold switch of 4 and 6 um at 0.5 um read 0.78 and 0.81 with 65 and 61 degrees of margin. The hold switch and its dummy are now 0.25 um long and the reference pfet 4 um instead of 5.5 (the bias about 40 % higher): 0.89 at 105 C, 64.7 degrees or more at ss_cold, the held read falls 0.03 % over six strobes at ff, 105 C, and the tt read at 20 MHz moves from 0.908 to 0.889.

The loop filter's stack and clear switches were too small for a 3.45 pF integrator at 40 MHz
   Integrator 1 reaches vrefn in share1 and in clear through the 1 um stack switch, and in clear through a 1 um clear switch in series, so at ss, 1.62 V and 105 C the clear left 14 % of s1 (2.6 mV) after a 40 MHz clock, and share1 settled with a time constant of about 2.7 ns. Widening only the stack and clear switches to 4 um left the recurrence 6 % off its third pass at ss, -40 C, because the tie switch of the amplifier plates sits near 0.8 V, where an lvt nfet at 1.62 V is weak, and left 4 mV between the plates at the end of share1. The tie, transfer and share1 switches are now 4 um as well: the clear leaves 3 uV, the recurrence meets its third pass within 0.5 % at ss_cold and 40 MHz, and b1 is 0.139 there against 0.138 at tt.

Quenched FIA
------------

A small reservoir on a strong pair did not quench
   The first quenched FIA had a 0.45 pF reservoir with a 0.17 pF trim at code 4, 16/0.5 um nfets and 8/0.22 um pfets, as the plan's estimate suggested. At tt on the schematic its gain was 4.69 at 25 ns and 5.41 at 50 ns, 15.3 % higher, and rose 5.7 % over the last fifth of a 25 ns pass, with 0.70 V of the reservoir left. The plan's bound of 2 U_T per e-fold of the pair's current assumes ideal devices: a DC sweep gives 34 mV per e-fold for the nfet and 46 to 50 mV for the pfet with its well on vrefp, so the stack spends 83 mV of reservoir per e-fold, and the pass starts in strong inversion, so most of the reservoir's drop buys little gain. Tying the pfets' wells to their source made it worse (5.7 % and 15.1 %), because the pfet then spends n U_T per e-fold.

Short pfets flattened the gain but split the processes and collapsed at ff, 105 C
   With 48/0.5 um nfets, 48/0.15 um pfets and a 2 pF reservoir, the 0.15 um pfets' drain-induced barrier lowering gives an output conductance that grows with their current, so the output settles towards gm/gds and the quench figures fell to 7.3 % and 3.1 % at tt (schematic). That settled gain is not set by the reservoir: at 27 C ss gave 8.33 and ff 6.22, 1.34 apart, more than the trim can reach, and at ff, 1.98 V and 105 C the pfets' sources fell to the outputs, so the gain dropped from 5.6 at 20 ns to 4.1 at 50 ns. The pfets are now 0.18 um long, which balances the reservoir's share of the gain against the settled share so that the five processes lie within 8 % of each other at one trim code, and the output shift is 0.38 V, which keeps both devices saturated at ff, 105 C.

Short nfets quenched best but moved the gain after trim past the specification at ff, 105 C
   With 48/0.2 um nfets, 48/0.18 um pfets and a 1.1 pF reservoir, the FIA gave 6.3 % from 25 to 50 ns and a 3.0 % rise over the last fifth of a 25 ns pass at tt, 27 C, extracted, and 14.2 % and 5.8 % at ss, -40 C. The settled share of its gain falls as gm/I with temperature while the reservoir's share does not, and the short nfets' own output conductance added to the pfets', so after one trim at 27 C the gain fell 8.53 % at ff, 1.98 V and 105 C against the specification's 8 %. The nfets are now 24/0.7 um, with less output conductance: the gain after trim moves at most 6.56 % (fs, 1.98 V, 105 C, extracted), and the quench figures rise to 10.3 to 19.3 % and 4.5 to 7.7 % over the residue path's corners.

The quench budget is out of reach
   Against the budget's 6 % and 2 %, the three designs above missed at every cold or slow corner, and the one that came closest broke the gain after trim. At the slow, cold corners the pair's thresholds leave the reservoir only 0.4 to 0.5 V of drop by 25 ns, and the weak-inversion tail still spends about 70 mV per doubling of time, 12 to 16 % of the charge. A larger drop there needs a pfet gate bias that falls with the thresholds, which the bias sampled from vrefn does not give, and more settling from the pfets' output conductance costs the trim's reach and the gain's temperature coefficient, because the settled gain follows gm/gds over process and gm/I over temperature. The rows stand out of reach with these three records.

A narrow output reset left the outputs apart at ss, -40 C with mismatch
   The outputs' reset switches stayed 1 um wide, an nfet_01v8_lvt beside a pfet. At ss, 1.62 V and -40 C the narrow lvt switch has a high threshold and the pfet is off near vcm, so the 0.38 V return of the larger shift plate did not settle within the reset, and with mismatch the two outputs started the next pass up to 50 mV apart. The trim bench's offset-free gain then moved by up to 29 % between 27 C and the corner on five of six mismatch samples. The output resets are 4 um wide, and the same samples move by 3 to 4 %.

A reservoir drawn at twice its area does not stop this FIA's quench
   On the 48/0.2 um design a fault that doubled the reservoir raised the gain by 15 to 20 % and lowered the quench figures (0.3 % at ff, 105 C against 2.5 %), because the extra charge settles the output further through the pfets' output conductance. The layout fault on the quench draws the input nfet fingers a tenth of their width instead, which starves the pair (10.3 % at ff, 105 C on that design, extracted).

The shift plate fell after the pair turned on, and the gain after trim fell 11.8 % at ff, 1.62 V and 105 C
   The locked corners pair fast devices with 1.98 V only, so no row ran the trim at ff, 1.62 V and 105 C. There the ``fia_trim`` bench gave 7.929 at code 4 at 27 C and 7.216 at the corner, 9.0 % lower, and with the core's wire estimates on the phase gates' outputs, the top plates and the FIA's outputs, 7.904 and 6.970, 11.8 % lower (8.7 % at 1.8 V, 7.7 % at tt, 1.62 V and 105 C). The shift plate was driven from the reset gate's delayed complement, two slow stages after the reset opened, so it fell 1.9 to 3.9 ns after amplify_on rose at 105 C. Until it fell, the outputs sat near vcm and the pfets' sources only 0.1 to 0.15 V above them, in triode, and the reservoir spent its first charge at little gain: 4 ns into the pass at ff, 1.62 V and 105 C the reservoir top had fallen from 1.40 to 1.05 V and the output held 4.1 of its final 16.8 mV. The fast pair spends most there, and the slow gates at 1.62 V delay the plate most, which is why that crossing was worst. The shift inverter now takes reset_on_b, so the plate is halfway down 0.9 to 1.7 ns into the pass, 0.2 to 0.6 ns before amplify_on is halfway up (extracted, at tt, ss and ff from -40 to 105 C), and the FIA has no reset_late_b pin. The outputs' common mode at the end of the pass is unchanged (0.437 V at ff and 27 C, 0.417 V at ss and -40 C), so the shift still reaches the outputs whole. With the core's wire estimates, extracted, the gain after trim now moves at most 6.21 % over the 27 crossings of 1.62, 1.8 and 1.98 V with -40, 27 and 105 C at tt, ss and ff, worst at ss, 1.98 V and -40 C, where the plate's timing never mattered; 3.77 % at ff, 1.62 V and 105 C (3.87 and 3.88 % on two mismatch samples) and 2.03 % at tt, 1.62 V and 105 C. The quench figures moved from 10.4 to 19.3 % and 4.5 to 7.8 % to 9.8 to 19.3 % and 4.3 to 7.7 % (``fia_gain`` at the quench rows' corners and temperatures, ``signoff sim`` before and after).
