Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand and with small behavioural models of the loop. The table keeps each fault they could show, how the plan was fixed, and the test or run that now covers it. A second review of the plan added cases 11 to 13. A review of the first whole converter added cases 14 to 17, a review of the plan for layout, model and logic added cases 18 to 22, the crossings, mismatch runs and layout added cases 23 to 27, and a review of the specification's landing added cases 28 to 37. Severity is critical where the converter fails its specification outright, major where a row fails at some corner or input, and minor where a budget or a stretch row is at risk.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The comparator's second pair sits at the buffer level (about 1.2 V) while the main pair sits at 0.8 V, so the pair weight k follows the corner and the loop gain A reaches about 3 at ss_cold, where the loop is unstable.
     - critical
     - Both pairs use the same device and L and sit at 0.8 V. The buffer reaches the second pair through coupling capacitors reset to vcm while the buffer reads the filter's zero, so k is the width ratio.
     - The model prints A from the block benches at every run of the ``conversion`` and ``sample_period`` benches; the ``fine_codes`` row at every corner and temperature.
   * - 2
     - With short pfets the FVF follower is in triode at ff_hot and the buffer gain falls to 0.02 to 0.13.
     - critical
     - Follower and shunt at L of 1 um or more, read node near 0.2 V.
     - The ``buffer_gain`` row sweeps the input over 0.1 to 0.3 V at every corner and temperature.
   * - 3
     - A hundred free-running flip-flops at 20 MHz burn 93 uW, so the total passes 150 uW.
     - critical
     - Registers hold their value under an enable, so synthesis can gate their clocks, and only the phase counter sees every edge.
     - The ``power`` row: the ``conversion`` bench adds OpenSTA's estimate of the routed logic's power, with the activity of the same conversion replayed in a gate-level simulation, to the analog and reference power. The gated registers use the kit's ``sky130_fd_sc_hd__dlclkp``. In the CI run of ea38c8b the logic took 70.3 to 71.6 uW, more than twice its planned 30 uW, and the whole 96.2 to 97.8 uW against 150.
   * - 4
     - Loop-filter charge survives reset and conversion ends, so the first conversion after power-up, and the first after an over-range one, is off by 3 to 45 codes.
     - major
     - The filter is cleared in reset and in clock 47 of the last sample and read afresh in clock 48.
     - The ``dc_codes`` row starts each run from reset; the model test of an over-range conversion followed by an in-range one; the recorded transistor run of the same pair (``make overrange`` at tt on the schematic: +1.3 V gave 4095, and the 0.0371 V conversion after it gave 2111, the model's code).
   * - 5
     - The FIA's PMOS coupling node falls below ground in a full-scale coarse search, so the bias switch conducts and its junction forward-biases.
     - major
     - The bias is sampled in track only through a regular-Vt switch, and the coupling ratio is 0.3 or less.
     - The ``sample_period`` bench converts +1.0986 V at every corner and temperature (rows ``fine_codes`` and ``residue_drift``).
   * - 6
     - With all 35 C1 sampling, the coarse step is 68.6 mV and the code clamps at plus or minus 1.097 V.
     - major
     - Exactly 32 C1 sample the input and the other 3 C1 stay at vcm.
     - The ``dc_codes`` row at -0.8123 and +0.9482 V; the model test of the code arithmetic at both ends of the range.
   * - 7
     - With a plain sum the last fine estimate carries its error unshaped, which costs about 1 dB.
     - minor
     - The last four estimates are weighted 7, 5, 3 and 1 eighths, chosen by the model and generated into the logic.
     - The model test that the taper is the best one for the planned loop and the test that the logic's weights are generated from the model; the ``sndr`` row on the model at every corner and temperature, whose bench prints the noise budget term by term; ``logic_bench``, which checks every code of the logic against the model, and the planted fault ``logic_taper_reversed``.
   * - 8
     - At 40 MHz the half clock is 12.5 ns against a 20 ns comparator budget, and every rate-bound power line doubles.
     - minor
     - The comparator budget is 10 ns for 40 MHz; the stretch rows are judged at tt only.
     - The ``fast_codes`` and ``fast_power`` stretch rows.
   * - 9
     - An inverting FIA fed straight into the loop filter makes A negative, which is unstable.
     - minor
     - The FIA's outputs are crossed into the filter.
     - The ``loop_read`` row of the ``sample_period`` bench, and ``fine_codes`` at tt.
   * - 10
     - About nine conversion-equivalents take 20 to 30 minutes on 8 cores.
     - minor
     - Long benches save only the nodes they measure.
     - The CI run time.
   * - 11
     - The transistor rows pass with the noise-shaping loop dead. A dead loop leaves at most 4 codes of error at the three locked inputs and moves fine codes by about 1 LSB, so ``dc_codes`` and ``fine_codes`` still pass while the converter has lost about 8 dB.
     - major
     - The ``sample_period`` bench runs the model's loop recurrence on the measured top-plate residues and compares the second-pair voltage after each read with it.
     - The project's own ``loop_read`` row, and the planted ``dead_loop`` fault.
   * - 12
     - Rows that the specification wants extracted (``residue_drift``, ``fia_gain_trimmed``, ``buffer_gain``) are judged on the schematic, because every row sits in one configuration of kind models.
     - major
     - The residue path gets its own configuration of kind analog once it is drawn, and the system benches then use its extracted netlist.
     - ``signoff/residue.toml`` (DRC, LVS and extraction of ``maazo_fia``, ``maazo_loop_filter`` and ``maazo_buffer``, and the rows ``fia_gain_trimmed``, ``buffer_gain`` and ``buffer_stability`` on their extracted netlists); every bench of ``signoff/maazo.toml`` simulates the same extracted netlists.
   * - 13
     - The sampled kT/C noise on the FIA's PMOS gate bias is held for four passes and is missing from the noise budget, which can cost up to 4 dB.
     - major
     - Each PMOS gate node carries a 350 fF shunt capacitor beside its 120 fF coupling capacitor, about 0.48 pF in all, so its sampled noise is 93 uV at 27 C and 105 uV at 105 C a node. Referred to the input that is about 95 uV differential at 105 C, held for four passes, or 34 uV after averaging eight samples (an estimate from the node capacitance and the coupling ratio of 0.25, not from a simulation). The model will take the term from the extracted node capacitance.
     - The model's term ``fia_bias_noise``, one draw a sample held for four passes, from the extracted capacitance of the FIA's ``coupled_p`` net at each corner (referred to the input one to one, which overstates it); the ``sndr`` row.
   * - 14
     - The model's comparator offset is zero because no bench measures it, while the comparator's 3 sigma offset is about 4 fine LSBs, so transistor and model fine codes part on a mismatch sample even when both are right.
     - major
     - The offset bench, run inside each system bench at the same corner and sample, measures the top-plate balance of both pairs together, and the model takes it. The comparator is the first device in the core and in its own benches, so both draw the same mismatch; the ``sample_period`` bench prints an input device's threshold shift from both decks (equal on every sample run, -7.114 and -18.285 mV on two samples at ff_hot and 105 C).
     - The project's rows ``fine_codes_mismatch`` and ``loop_read_mismatch`` on the six samples of ``residue_drift_mismatch`` at ff_hot.
   * - 15
     - The buffer's bias comes from vcm on a raw gate, so its phase margin is lowest at ss with low MIM capacitance and -40 C.
     - minor
     - Confirmed at the crossings: 64.2 degrees extracted at ss, low MIM capacitance, 1.62 V and -40 C, the lowest of every corner run. No change was needed for the margin.
     - ``make crossings`` (``doc/crossings.rst``).
   * - 16
     - Whole-conversion transients set CI's time, one tt conversion was stopped at its 40-minute limit on a slower machine, and extraction adds nodes.
     - critical
     - Trapezoidal integration with a 5 ns step cap and the KLU solver in the converter deck, with codes and residues shown unchanged on the same netlist, and the phase gates moved out of the drawn cells.
     - One conversion's CPU time before and after, on the schematic and extracted, and CI's run time, in the README.
   * - 17
     - 152 of the 237 MOSFETs in the cells to be drawn were copies of one rising-late, falling-early gate chain.
     - minor
     - One schematic leaf block, ``maazo_phase_gate``, placed once for each of the seven phases in the core; the drawn cells hold only their switches and the FIA's bias and trim buffers.
     - LVS of the drawn cells in ``signoff/residue.toml``.
   * - 18
     - Without locked residue limits the analog configuration would be judged against limits of its own.
     - critical
     - ``signoff/residue.toml`` includes the locked ``signoff/residue.limits.toml`` unchanged.
     - The lock check of ``signoff/residue.toml``.
   * - 19
     - An undrawn block listed in the analog configuration fails every row whose bench holds it.
     - major
     - Only the three drawn cells are listed there; the buffer bench includes the comparator's schematic, and the FIA and CDAC benches the phase gate's and the CDAC's, which the models configuration drops because it lists them.
     - ``buffer_gain``, ``buffer_stability``, ``fia_gain_trimmed`` and ``cdac_settle_crossing`` in ``signoff/residue.toml``.
   * - 20
     - A schematic patch to a drawn cell moves nothing that is simulated, and unlabelled inner nets cannot be probed under a layout fault.
     - major
     - The layout fault is a patch to a layout script, caught by LVS. Every inner net that a bench probes is labelled in its cell's top level. The model-moving circuit fault is left to the work that builds the model, in a cell that stays schematic.
     - The fault ``fia_finger_crossed`` of ``signoff/residue.toml``; the model-moving fault ``comparator_loop_pair`` (the comparator's loop-filter fingers drawn at half width), caught by the project's short row ``loop_gain`` at tt, which prints A from the block benches alone.
   * - 21
     - The kit draws mismatch in instance order, so a comparator offset measured in its own deck is another draw than the converter's.
     - major
     - The comparator is the first device drawn in the core and in the offset and comparator benches, and no kit device stands ahead of the converter in its deck.
     - The threshold shift printed from both decks by ``sample_period`` (case 14).
   * - 22
     - A model bench rerunning whole-converter transients at nine points, with the flow and extraction, would bring CI near its 120-minute limit.
     - critical
     - The ``model`` bench takes drift and per-pass FIA gain from a short bench of the core alone (``benches/fine_passes.py``: the hold, the coarse bits and four fine passes driven by the bench, two residues of opposite sign), about three minutes of CPU a point; the flow runs once in ``make flow`` before ``signoff run``.
     - CI run time, in the README.
   * - 23
     - At fs (slow nfets, fast pfets), 1.62 V and -40 C the CDAC's MSB move was still 0.81 mV from its final value after 25 ns, against 0.29 mV for 13 bits. The narrow lvt vcm switches of the fine section (0.42 and 0.5 um) were nearly off and let the top-plate step kick their plates by up to 86 mV.
     - major
     - Every fine vcm switch is 2 um; 0.002 mV at that crossing and at most 0.003 mV at every crossing.
     - The row ``cdac_settle_crossing`` of ``signoff/residue.toml`` at that crossing, and ``make crossings``.
   * - 24
     - As first drawn, the FIA's horizontal tracks were shared by both halves, so each p-side net had other neighbours than its n-side twin (up to 1.1 fF more coupling to the swinging pfet and nfet sources). The extracted FIA had a 12 mV output offset, about 1.5 mV at its input, which the schematic does not have, and the extracted tt conversion of 0.0371 V came out 2 codes from the model.
     - major
     - Each half has its own mirrored tracks for its outputs, coupled gates and inputs, shared nets run and rise symmetrically, and met4 shields cover the shunt and shift capacitors. Every p-side coupling now matches its twin within 0.05 fF and the output offset is 0.07 mV at tt.
     - ``fia_gain`` on the extracted FIA at the locked corners; ``dc_codes``.
   * - 25
     - Magic's extraction counts each MIM capacitor's top-plate fringe as wiring on top of the kit's model, so every extracted MIM is about 4 to 5 % larger than its schematic.
     - minor
     - None in the design: ratios within a cell hold, and the model takes every coefficient from benches that simulate the extracted netlists.
     - The extracted benches of both configurations.
   * - 26
     - At fs (slow nfets, fast pfets), 1.98 V and 105 C the buffer's follower went into triode and its gain fell to 0.63 at 0.1 V, because its bias nfet, gated from vcm, set a current that followed the nfet while the headroom follows the pfets and the supply.
     - major
     - Each side's bias comes from a supply-referenced pfet through a five-to-one nfet mirror, and the shunt is 6/1 um. Gain 0.959 or more and phase margin 65 degrees or more at every crossing, extracted.
     - ``buffer_gain`` and ``buffer_stability`` at the crossing corner ``fs_1v98_hot`` of ``signoff/residue.toml``, and at every corner of both configurations; ``make crossings``.
   * - 27
     - The kit ships two statistics for MIM matching. The combined device models that every bench simulates give each 8 x 8 um unit a deviation of 0.058 %; the older ngspice library gives 0.35 %. With the larger figure, CDAC mismatch alone is 51 to 298 uV over the seeds 1 to 10 and the model's SNDR falls to 66.7 to 72.0 dB, against 35 uV and 71.6 dB or more with the smaller.
     - major
     - None in the design: the model draws the CDAC from the combined models' ``sw_mm_cmim``, as the transistor benches do, which a 60-unit mismatch run at tt confirms (0.062 %). If silicon matched the older figure, the array would need larger units or a calibration of the coarse weights.
     - The model's ``noise_mismatch_uv`` at every model point; the model test of one unit's deviation.
   * - 28
     - At trim code 4 the extracted FIA's gain was 5.19 at 25 ns into its pass and 7.96 at 50 ns (tt), still rising 1.1 % a nanosecond at the end with 0.95 V of the reservoir's 1.40 V left. Its gain followed the clock's period and duty cycle, and each trim code moved it about 2.5 %.
     - major
     - The FIA quenches: a 1.11 pF reservoir with a binary trim of 78, 150 and 300 fF, input pairs of 24/0.7 um nfets and 48/0.18 um pfets, redrawn with the same matching. Its gain reaches 3.18, 5.17 and 7.04 at 5, 10 and 25 ns and 8.07 at 50 ns (tt, 27 C, the extracted FIA in the ``fia_gain`` bench of the residue path, CI run of 56ebbba). Three attempts did not bring the rise from 25 to 50 ns under 6 % at every corner: it stays 10.4 % (ff_hot, 105 C) to 19.3 % (ss_cold, -40 C), and the rise over the last fifth 4.5 to 7.8 % (CI run of 56ebbba).
     - ``fia_quench`` and ``fia_quench_tail`` in ``signoff/residue.toml`` at five corners and three temperatures on the extracted FIA, pending as out of reach with their attempts recorded; the fault ``fia_starved_pair``, pending until those rows are met.
   * - 29
     - Every block bench that feeds the model kept 20 MHz phases whatever the clock, so the 40 MHz codes were judged against a model with A = 0.59 while the circuit's A was about 0.37 at tt.
     - major
     - Every block bench, the FIA trim and the core's fine passes and noise windows take their phases from ``{fclk}``. The loop filter's switches and the buffer's hold switch were widened so that the read settles in half a 40 MHz clock at ss, 1.62 V.
     - ``fast_sndr``, ``fast_residue_drift``, ``fast_fia_gain_trimmed`` and ``fast_fine_codes`` at tt and 40 MHz; ``loop_gain_corners`` and ``fast_loop_gain``, which hold A within 0.5 to 1.1 at every corner and temperature at 20 and 40 MHz; ``loop_gain_mismatch``.
   * - 30
     - At ss, 27 C and 1.8 V the trim search railed at code 7 with a gain of 7.56, 5.5 % short of 8, and the row on the gain after trim could not see it, because it compares each die with its own 27 C gain.
     - major
     - The trim is re-centred on the quenched FIA: tt trims at code 4, and every process reaches 8 within 2.5 % at 27 C and 1.8 V.
     - ``fia_trim_target`` at tt, ss_27, ff_27, sf_27 and fs_27 of ``signoff/residue.toml`` on the extracted FIA.
   * - 31
     - The second pair draws its channel charge from the buffer's floating far plates, so the held read fell about 0.8 % at each strobe, and the buffer bench, which stopped strobing before its last read, mixed strobed and unstrobed reads.
     - minor
     - The buffer bench strobes after every read it measures and prints the read's gain at each of the six decisions (``decision1_gain`` to ``decision6_gain``); the model takes the gain at each decision.
     - The buffer bench's figures in every characterisation; ``fine_codes`` and ``loop_read``.
   * - 32
     - OpenSTA on the routed netlist gave 70.8 uW for the logic with a zero-delay replay and 115.7 uW with 1 ns on every cell, so the converter could draw about 142 uW against 150.
     - major
     - The logic's share is counted from a replay of the routed netlist with its SDF delays, and the logic was restructured: a Johnson step count of nine states, segment and sample counts enabled once a fine conversion, clock gates for ``strobe``, ``share1`` and ``read``, the taper as shifts and adds and the scaling once a conversion.
     - ``power`` and ``fast_power``; the ``conversion`` bench prints the logic's power with and without delays beside the analog and reference shares.
   * - 33
     - A quenched pair ends in weak inversion, so its gain rises by at least 2·U_T·ln(t2/t1)/ΔV_R whatever its sizes, which the first budget of 2 % and 0.5 % could not allow.
     - major
     - The budget allows 6 % from 25 to 50 ns and 2 % over the last fifth, and every gain is trimmed and measured at the clock its row runs.
     - The quench rows of case 28; ``fast_fia_gain_trimmed``.
   * - 34
     - ``comparator_loop_pair`` patches the comparator's SPICE, so once the comparator has a layout key every bench would simulate the extracted comparator and the fault would move nothing. Redrawing the FIA also broke the context of ``fia_finger_crossed``.
     - major
     - ``fia_finger_crossed`` is remade on the FIA's new script and is still caught. The comparator is not drawn yet, so its fault still patches its SPICE; it moves into the comparator's layout script when the comparator is drawn.
     - The faults of both configurations: ``fia_finger_crossed`` by LVS of the extracted FIA, ``comparator_loop_pair`` by ``loop_gain``.
   * - 35
     - A whole-clock read with its gap before the next strobe would need a tenth clock in each fine conversion, 53 clocks against 50, which only the track could give.
     - major
     - The comparator's second pair has seven fingers against the main pair's five, which lifts its weight k to 0.680 at tt (6 % more than six fingers, not the 17 % expected), and the read keeps its half clock.
     - ``loop_gain``, ``loop_gain_corners`` and ``fast_loop_gain``.
   * - 36
     - The planned 40 uW for the logic was the top of the 35 to 40 uW floor of a single-clock design, below the routed restructure's 51.8 uW.
     - minor
     - The budget is 50 uW with glitches counted. The restructured logic draws 48.8 uW with the routed netlist's delays (46.6 uW with zero delays) at tt and 20 MHz in the conversion of +0.2093 V by ``make convert``, and 47.9 uW (45.9 uW) in the conversion of 0.0371 V, in the CI run of 56ebbba on a clean clone.
     - ``power`` and ``fast_power``.
   * - 37
     - CI took 2611 s against a 45-minute cap, and the extracted conversions, the 40 MHz rows and new analog cells would all add to it.
     - major
     - The README lists each bench's runs and CPU time from the sign-off run. Block-bench decks that are identical at the same point (the model, sample-period, loop-gain and conversion benches all characterise the same blocks) run once in a tree and share their log, and the print step of the FIA, loop-filter and buffer transients is 0.25 ns. Every command bench runs ngspice on one thread, and the flow routes on four. The CI run of 56ebbba on a clean clone took 2795 s (46.6 minutes) on an idle 8-core machine. One extracted conversion takes 831 s of CPU alone, over the 10 minutes, though the deck of the FIA before the quench takes as long per sample on the same machine.
     - CI's run time and the README's table of bench times.
   * - 38
     - Reset held track high, so after power-up the boosters started uncharged and the first conversion missed the model by 85 to 95 codes.
     - major
     - Reset holds track low and leaves the logic at clock 47.
     - ``power_up`` rows.
   * - 39
     - The FIA's shift plate fell after its pair started, costing 11.8 % of trimmed gain at ff, 1.62 V, 105 C with the core's wiring.
     - major
     - The plate's inverter takes reset_on_b, falling before amplify_on.
     - ``fia_gain_trimmed`` at ``ff_1v62_hot``.
