# Maazo

Maazo is a 12-bit incremental zoom ADC for on-die supply and thermal telemetry, on SKY130 at 1.8 V. It converts a 2.4 Vpp differential input at 50 kS/s from a 20 MHz clock. A conversion takes eight samples of the input. After each sample a 5-bit coarse SAR search leaves a residue on the capacitor DAC (CDAC), and four noise-shaped 6-bit fine SAR conversions read that same held residue. Between fine conversions a dynamic floating inverter amplifier (FIA) puts the fine residue into a passive two-integrator loop filter, and the fine section of the DAC returns to vcm, which regenerates the coarse residue without a new sample. Four fine conversions share one sample, so the input is sampled 8 times a conversion rather than 32.

Every analog block is hand-written SPICE on the kit's devices (nfet_01v8, nfet_01v8_lvt for switches, pfet_01v8 and cap_mim_m3_1). The control logic is SystemVerilog, run inside ngspice through d_cosim and Icarus. A Python model of the conversion takes its parameters from block simulations at the same corner and is compared with the transistors. The residue path (the FIA with its trim bank and reservoir, the loop filter's switches and capacitors, and the buffer) is drawn by short klayout.db scripts, checked by DRC and LVS, and simulated from its extracted netlist in every bench.

## Block diagram

```
 vinp,vinn ─500 Ω─ bootstrapped ─► CDAC, merged, differential, bottom-plate sampled ─top plates─┬─► comparator main pair
                   input switches   coarse 5 b + fine 6 b, vcm-based switching                  │   (StrongARM, NMOS)
 vrefp,vrefn,vcm ────────────────► reference switches                                          └─► FIA, gain ≈ 8, trim[2:0]
                                                                                                      │ (outputs crossed)
 comparator ◄─ second pair ◄─ coupling capacitors ◄─ FVF buffer ◄─ stacked read ◄─ loop filter ◄──────┘
      │
      └─► control logic: sample, coarse SAR, 4 × (fine SAR, FIA, share, read, fine DAC reset), accumulate ─► code[11:0], valid
```

## Results

The table below is written by `make datasheet` from the `spec/values.csv` that `signoff run` leaves, so no figure in it is typed by hand; `doc/datasheet.md` carries the same table with the power by block, the noise budget, the input charge and the curves. In `signoff/maazo.toml` the FIA, the loop filter and the buffer are simulated from their extracted layout, and the CDAC, boosters, comparator and phase gates from their schematics with estimated wire loads. In `signoff/residue.toml` the three drawn cells are extracted and any other block that a bench needs comes from its schematic. Model figures use parameters that the same run measured on the block benches at its own corner.

<!-- results begin -->
<!-- results end -->

The fine code error runs the model's fine search on each conversion's measured held residue and held loop read, with the comparator offset that the offset bench measures at the same corner and sample, because a free-running noise-shaped loop turns a tenth of an LSB into whole-code differences; the free-running difference is printed beside it. The loop-read check runs the loop filter's recurrence, with its measured coefficients, on the FIA's measured output after each pass, and compares the second pair's voltage after each read with it. A dead loop reads 100 % there.

### Mismatch

Mismatch runs with fixed seeds. The held-residue drift, the fine codes and the loop read share six samples at ff and 105 C, the FIA gain after trim has six at ss and -40 C with the trim searched for each, and the comparator offset has sixteen at tt. Across the six samples at ff and 105 C the loop gain A moves from 0.54 to 0.59 around its 0.56 without mismatch, because the comparator's second-pair weight and the FIA's gain each move by a few percent; it stays inside the loop's window of 0.5 to 1.1. The comparator is the first device in the core and in its own benches, so a sample draws the same comparator mismatch in both: the `sample_period` bench prints one input device's threshold shift from the converter deck and from the offset bench, and they agree on every sample (for example -7.114 mV in both on sample 1).

### Crossings

`make crossings` runs each block's shortest bench once at fourteen crossings of the ranges that the locked corners leave out, and writes every figure to `doc/crossings.rst`. Two blocks failed there and were mended. The CDAC missed 13-bit settling at fs (slow nfets, fast pfets), 1.62 V and -40 C, because its narrow fine vcm switches held a kicked plate too weakly; they are now 2 um, and the case is the row `cdac_settle_crossing` of `signoff/residue.toml`. The buffer's gain fell to 0.63 at fs, 1.98 V and 105 C, because its follower went into triode with a bias current that fell where the pfets are fast; the bias now comes from a supply-referenced pfet through a mirror, which gives a gain of 0.959 or more and a phase margin of 65 degrees or more at every crossing, extracted, and that crossing is a corner of `signoff/residue.toml`. Nothing else missed its budget: the FIA's reservoir bottom stays above -0.11 V and its pfet sources at most 0.07 V above their well, the FIA's gain after trim moves by at most 6.7 %, the comparator's weight stays within 0.56 to 0.71 with 0.5 mV decisions within 1.8 ns, and the loop filter's coefficients move by at most a few percent.

### Run time

One conversion is the longest run. Its CPU time at tt, 20 MHz, 0.0371 V:

| Netlist | Integration | CPU time | Run |
|---|---|---|---|
| schematic | Gear, 0.5 ns step cap | 1137 s | the same deck by hand, beside two other conversions |
| schematic | trapezoidal, 5 ns step cap, KLU | 539 s | the same deck by hand, beside two other conversions |
| extracted residue path | trapezoidal, 5 ns step cap, KLU | 590 s | the deck of `make convert` by hand, alone on an idle machine |

All three gave the code 2111, and a sample period on the schematic gave the same coarse and fine codes with both settings, with every residue and read within 1.2 uV differential. Beside other jobs the same extracted conversion took 602 to 682 s, and in the CI run, with every core busy, the six extracted conversions took 545 to 643 s each. That CI run took 1868 s (31 minutes) on 8 cores, from installing to the pending list, and ended with `SIGNOFF OPEN` for `signoff/maazo.toml`, every open item on the pending list, and `SIGNOFF PASS` for `signoff/residue.toml`.

## Drawn residue path

The FIA, the loop filter and the buffer are drawn, each by its own klayout.db script in `layout/` that places every device and wire by hand; `layout/sky130.py` holds the layer table and the device primitives (transistors with fingers and taps, MIM capacitors, via stacks, labels) that stand in for the kit's PCells, which do not run here. `make layout` writes `build/gds/CELL.gds`, and `make pictures` draws the pictures below from those files with KLayout.

| Cell | Size, um | Devices | Matching |
|---|---|---|---|
| `maazo_fia` | 56.7 x 68.5 | 44 MOSFETs (input pairs split into two fingers, with a dummy at each row end) and 10 MIM capacitors | input nfets and pfets of the two sides interdigitated, p and n halves and their wiring mirrored about the cell's axis, coupling and shunt capacitors mirrored, met4 shields over the shunt and shift capacitors |
| `maazo_loop_filter` | 140.1 x 43.4 | 29 MOSFETs and 8 MIM capacitors | each side's integrators, sharing and input capacitors mirrored about the centre, with the switch column between the banks |
| `maazo_buffer` | 32.7 x 36.9 | 32 MOSFETs (follower and shunt in fingers, the bias mirror five units) and 6 MIM capacitors | follower, shunt and bias devices of the two sides mirrored, each hold switch beside its half-size dummy, hold and coupling capacitors equal and mirrored |

![maazo_fia](doc/maazo_fia.png)
![maazo_loop_filter](doc/maazo_loop_filter.png)
![maazo_buffer](doc/maazo_buffer.png)

`signoff/residue.toml` (kind analog) checks the three cells with the kit's KLayout deck and Magic's full rules, matches each against its schematic with netgen, extracts each with Magic (capacitance only) and runs the locked residue rows on the extracted netlists. `signoff/maazo.toml` gives the same three cells their `layout` key, so every bench there, the whole-converter runs included, simulates the extracted netlists, and the model takes its parameters from them. Every inner net that a bench probes is labelled in its cell's top level. The extracted wiring of each p-side net matches its n-side twin within 0.05 fF in the FIA and the loop filter and 0.02 fF in the buffer. Magic counts each MIM capacitor's top-plate fringe as wiring on top of the kit's own model, so the extracted netlists carry about 4 to 5 % more capacitance on every MIM than the schematics; the ratios within a cell hold.

## Using it

You need ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, KLayout's Python module, Magic and netgen, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command, the project's sign-off tool. The project is signed off by `signoff run signoff/maazo.toml` and `signoff run signoff/residue.toml`; the last line of each gives the verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make logic` | compiles the control logic for d_cosim |
| `make layout` | draws the residue path into `build/gds/` |
| `make pictures` | draws the pictures of the drawn cells in `doc/` from `build/gds/` |
| `make test` | runs the project's own tests |
| `make convert VIN=0.0371` | converts one DC input on transistors at tt and prints the transistor code, the model's code from block benches at the same corner, the loop gain A and the analog and reference power |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and process ranges and writes `doc/crossings.rst` |
| `make overrange` | converts +1.3 V and then 0.0371 V on transistors at tt |
| `make flow` | runs the kit's stock OpenROAD flow on the control logic into `build/flow/` |
| `make datasheet` | writes the figures of `doc/datasheet.md` and of the results table above, and the datasheet's curves, from the last `signoff run` |

`.ci/run` installs what the project uses, builds the logic, draws the layout, runs the logic's flow, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

## Signal interface

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| vinp, vinn | analog in | 0.2 to 1.4 V each around 0.8 V, 2.4 Vpp differential full scale, driven through 500 ohm |
| vrefp, vrefn, vcm | analog in | 1.4 V, 0.2 V and 0.8 V from the bench, through 50 ohm |
| clk | in | 20 MHz (40 MHz for 100 kS/s) |
| rst_n | in | asynchronous reset, active low; conversions run back to back after release |
| trim[2:0] | in | FIA reservoir trim, static |
| code[11:0] | out | offset-binary result, 0 at -1.2 V and 4095 at +1.2 V differential |
| valid | out | one clock high when code is updated |

## How it works

One sample period is 50 clocks. The top plates are reset to vcm during track (clocks 0 to 5) and open on track's last rising edge; the bottom plates open half a clock later. The coarse SAR then makes five decisions (clocks 6 to 10), moving one capacitor of the coarse section to vrefp on one side and vrefn on the other per decision. Four fine conversions of nine clocks follow. Each makes six SAR decisions with the held loop-filter read on the comparator's second pair, then the FIA amplifies the residue for one clock, the loop filter shares the charge (integrator 1 while clk is high, integrator 2 while it is low), and the buffer reads the stacked integrators onto the coupling capacitors while the fine section returns to vcm. In the last sample of a conversion the loop filter is cleared in clock 47 and read afresh in clock 48, and the code is updated.

Each fine conversion gives an estimate 16 Dc + Df of the input in fine LSBs (Dc the coarse code, Df the fine code). The logic accumulates the 32 estimates with weight 1, except the last four, which are weighted 7/8, 5/8, 3/8 and 1/8 because the last estimates carry fine quantization error that the loop has not shaped yet. The sum is scaled to 12 bits, rounded and clamped to 0 to 4095. The weights are chosen by the model (`model/maazo/weights.py`) and generated into `logic/maazo_weights.sv`.

The switches of the FIA and the loop filter must break before they make, so each phase from the logic passes through a phase gate (`maazo_phase_gate`) in the core, whose output rises two slow stages after the phase and falls with it. Phases that also drive a complementary switch (amplify, share1 and read) get a second leaf (`maazo_phase_gate_off`) whose output falls with the phase and rises one slow stage after the first gate's delayed copy. The drawn cells hold only the switches that these gates drive, and the FIA's bias and trim buffers.

### Control registers and timing

| Signal | High during |
|---|---|
| track | falling edge of clock 48 to falling edge of clock 5 |
| top_reset, FIA bias | clocks 48 to 4, and the first half of clock 5 |
| strobe | clk high in clocks 6 to 10 and in the six decision clocks of each fine conversion |
| amplify | the seventh clock of a fine conversion |
| zero | the seventh and eighth clocks, and clock 47 of a conversion's last sample |
| share1, share2 | the eighth clock, while clk is high and low |
| read | the ninth clock while clk is high, and clock 48 of the last sample |
| clear | clock 47 of the last sample, and reset |

## Layout of the project

| Folder | What it holds |
|---|---|
| `cells/` | one analog block a file, listed in `library.cells` of `signoff/maazo.toml` |
| `core/` | the analog core that connects the blocks, and the converter with its logic |
| `logic/` | the control logic and its d_cosim wrapper |
| `model/maazo/` | the conversion model with its noise, CDAC mismatch, SNDR and noise budget, and the estimate weights (`model/README.md` is its guide) |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the control logic |
| `layout/` | one klayout.db script a drawn cell, the shared drawing primitives, and the picture script |
| `benches/` | ngspice decks and command benches for every row, and the crossings configuration and table script |
| `tests/` | the project's own tests, test inputs and planted faults |
| `doc/` | the datasheet and its generator, the design review table, the design failures, the crossings table, and the curves and pictures of the drawn cells |
| `signoff/` | the configurations (`maazo.toml` of kind models, `residue.toml` of kind analog), their locked limits and the pending list |
