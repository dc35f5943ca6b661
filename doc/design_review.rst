Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand and with small behavioural models of the loop. The table keeps each fault they could show, how the plan was fixed, and the test or run that now covers it. A second review of the plan added cases 11 to 13. Severity is critical where the converter fails its specification outright, major where a row fails at some corner or input, and minor where a budget or a stretch row is at risk.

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
     - The ``power`` row stays pending until the logic's share is counted from the synthesised netlist.
   * - 4
     - Loop-filter charge survives reset and conversion ends, so the first conversion after power-up, and the first after an over-range one, is off by 3 to 45 codes.
     - major
     - The filter is cleared in reset and in clock 47 of the last sample and read afresh in clock 48.
     - The ``dc_codes`` row starts each run from reset; the model test of an over-range conversion followed by an in-range one; the recorded transistor run of the same pair (``make overrange`` at tt on the schematic: +1.3 V gave 4095, and the 0.0371 V conversion after it gave 2111, the model's code).
   * - 5
     - The FIA's PMOS coupling node falls below ground in a full-scale coarse search, so the bias switch conducts and its junction forward-biases.
     - major
     - The bias is sampled in track only through a regular-Vt switch, and the coupling ratio is 0.3 or less.
     - The ``sample_period`` bench converts +1.1 V at every corner and temperature (rows ``fine_codes`` and ``residue_drift``).
   * - 6
     - With all 35 C1 sampling, the coarse step is 68.6 mV and the code clamps at plus or minus 1.097 V.
     - major
     - Exactly 32 C1 sample the input and the other 3 C1 stay at vcm.
     - The ``dc_codes`` row at -0.8123 and +0.9482 V; the model test of the code arithmetic at both ends of the range.
   * - 7
     - With a plain sum the last fine estimate carries its error unshaped, which costs about 1 dB.
     - minor
     - The last four estimates are weighted 7, 5, 3 and 1 eighths, chosen by the model and generated into the logic.
     - The model test that the taper is the best one for the planned loop and the test that the logic's weights are generated from the model. The ``sndr`` row is not built yet.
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
     - The pending row ``residue_path_layout`` until the layout exists.
   * - 13
     - The sampled kT/C noise on the FIA's PMOS gate bias is held for four passes and is missing from the noise budget, which can cost up to 4 dB.
     - major
     - Each PMOS gate node carries a 350 fF shunt capacitor beside its 120 fF coupling capacitor, about 0.48 pF in all, so its sampled noise is 93 uV at 27 C and 105 uV at 105 C a node. Referred to the input that is about 95 uV differential at 105 C, held for four passes, or 34 uV after averaging eight samples (an estimate from the node capacitance and the coupling ratio of 0.25, not from a simulation). The model will take the term from the extracted node capacitance.
     - The pending row ``fia_bias_noise`` until the model's noise is built.
