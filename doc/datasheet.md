# Maazo datasheet

Maazo is a 12-bit incremental zoom ADC for on-die supply and thermal telemetry on SKY130 at 1.8 V. It converts a 2.4 Vpp differential input at 50 kS/s from a 20 MHz clock and is meant to sit beside a processor, where it reads a supply or a temperature sensor several thousand times a second. Each conversion takes eight samples of the input. After each sample a 5-bit coarse SAR search leaves a residue on the capacitor DAC, and four noise-shaped 6-bit fine conversions read that same held residue through a dynamic floating inverter amplifier (FIA) and a passive loop filter. Four fine conversions share one sample, so the input is sampled 8 times a conversion rather than 32, and the driver sees a quarter of the charge of a design that resamples every fine cycle.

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| vinp, vinn | analog in | 0.2 to 1.4 V each around 0.8 V, 2.4 Vpp differential full scale |
| vrefp, vrefn, vcm | analog in | 1.4 V, 0.2 V and 0.8 V |
| clk | in | 20 MHz (40 MHz for 100 kS/s) |
| rst_n | in | asynchronous reset, active low |
| trim[2:0] | in | FIA reservoir trim, static |
| code[11:0] | out | offset-binary result, 0 at -1.2 V and 4095 at +1.2 V differential |
| valid | out | one clock high when code is updated |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock | | 20 | 40 (stretch) | MHz |
| Input, each pin | 0.2 | 0.8 | 1.4 | V |
| Input source impedance | | 500 | | ohm |
| References vrefp, vrefn, vcm, source impedance | | 1.4, 0.2, 0.8 through 50 ohm | | V |

Drive the input through at most 500 ohm: each sampling charges 32 unit capacitors (about 4.3 pF a side) in the six track clocks. Hold rst_n low for a few clocks after power-up (the benches hold it for four clocks once the supply is up). While it is low the logic holds the input switches open, so that each booster charges its capacitor, precharges the FIA's reservoir and clears the loop filter. Reset leaves the logic at clock 47 of a conversion's last sample, where every conversion ends, so after the release it reads the cleared loop filter in clock 48 and tracks the input from the falling edge of clock 48 to that of clock 5, as in every sample, and the first conversion after power-up or after any reset starts as every later one does. Its valid rises with the 402nd rising clock edge after the release. Conversions then run back to back, and valid is high for one clock as each new code appears, 400 clocks apart.

### Trimming the FIA

The FIA's gain sets the loop gain, so trim it once at 27 C and 1.8 V. Choose the trim code whose FIA gain into the loop filter is nearest 8. In the benches that search is a bisection over the eight codes on the FIA and loop-filter bench, at 27 C and 1.8 V for the corner's process and at the clock you run, and the code is then held at every temperature and supply. Each code moves the gain by about 3 %; tt trims at code 4, and every process corner (tt, ss, ff, sf, fs) reaches 8 within 2.5 % inside the trim's range. After that one trim the gain stays within 6.3 % of its 27 C value at every crossing of 1.62, 1.8 and 1.98 V with -40, 27 and 105 C on tt, ss and ff devices, against the specification's 8 %. It moves most at ss, 1.98 V and -40 C (6.2 %), and 3.8 % at ff, 1.62 V and 105 C (`signoff sim` of `fia_trim` on the tree of 2639635, extracted FIA and loop filter with the core's wire load).

The FIA quenches: its pair runs from a reservoir of 1.11 pF plus the trim's 78, 150 and 300 fF, and its current falls as the reservoir empties, so most of its gain is reached early in the pass. It does not stop entirely, because a pair in weak inversion keeps a current that falls only as one over time, so the gain still depends on the pass length: see the curve of gain against pass length below, and trim at the clock you run. The comparator's offset is not trimmed: it is quoted below before trim, and it only moves the code's offset, not its linearity.

## Electrical characteristics

Each figure names its bench, and says whether it comes from the model, from transistors with the residue path extracted, or from the extracted layout alone. In `signoff/maazo.toml` the FIA, loop filter and buffer are simulated from their extracted layout and the CDAC, boosters, comparator and phase gates from their schematics with estimated wire loads. The model takes its parameters from block benches that the same run makes at the same corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the comparator, FIA and buffer is an estimate from `.noise` at one operating point of each, integrated over the window in which the block integrates or tracks.

<!-- electrical begin -->
Generated by `make datasheet` (doc/generate.py) from the `signoff run` of commit d6f7e27 (maazo PASS, residue OPEN). Min and max span every corner, temperature and sample that the row runs; typ is tt at 27 C, or tt at 0.0371 V for the converter rows.

| Parameter | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| SNDR, -1 dBFS sine at 4.96 kHz, dB | 71.6 | 71.9 | 72.0 | at least 68 (71 stretch) | model, parameters from the block benches with the residue path extracted, `model` |
| SNDR at 100 kS/s (40 MHz), tt, dB | 71.9 |  | 71.9 | at least 68, stretch | model, parameters from the block benches at 40 MHz, `model` |
| Loop gain A, tt | 0.625 | 0.625 | 0.625 | 0.5 to 1.1 | model, from the block benches, `loop_gain` |
| Loop gain A at 20 MHz, every corner and temperature | 0.548 | 0.621 | 0.703 | 0.5 to 1.1 | model, from the block benches, `model` |
| Loop gain A at 40 MHz, every corner and temperature | 0.54 |  | 0.691 | 0.5 to 1.1 | model, from the block benches at 40 MHz, `loop_gain` |
| Loop gain A, 6 mismatch samples at ff, 105 C | 0.605 |  | 0.673 | 0.5 to 1.1 | model, from the block benches of each sample, `sample_period` |
| Held-residue drift, first to fourth fine conversion, mV | 0.0102 | 0.0219 | 0.0336 | at most 1 | transistors, residue path extracted, `sample_period` |
| Held-residue drift, 6 mismatch samples at ff, 105 C, mV | 0.0314 |  | 0.0394 | at most 1 | transistors, residue path extracted, `sample_period` |
| Held-residue drift at 40 MHz, tt, mV | 0.0369 |  | 0.0369 | at most 1, stretch | transistors, residue path extracted, `sample_period` |
| FIA gain error after one trim at 27 C, % | 0 | 0 | 4.04 | at most 8 | transistors, residue path extracted, `fia_trim` |
| FIA gain error after one trim at 27 C, 40 MHz, tt, % | 0 |  | 3.52 | at most 8, stretch | transistors, residue path extracted, `fia_trim` |
| FIA gain at the trimmed code against 8, 27 C, 1.8 V, five processes, % | 0.0172 | 0.469 | 0.897 | at most 2.5 | extracted layout, `fia_trim` in `signoff/residue.toml` |
| FIA gain at the end of a 50 ns pass above a 25 ns pass, % | 9.79 | 14.6 | 19.3 | at most 6 (out of reach) | extracted layout, `fia_gain` in `signoff/residue.toml` |
| FIA gain rise over the last fifth of a 25 ns pass, % | 4.27 | 5.87 | 7.74 | at most 2 (out of reach) | extracted layout, `fia_gain` in `signoff/residue.toml` |
| FIA gain error after trim, the corners and crossings of the residue path, % | 0 | 0 | 4.04 | at most 8 | extracted layout, `fia_trim` in `signoff/residue.toml` |
| FIA gain error after trim, 6 mismatch samples at ss, -40 C, % | 2.94 |  | 3.27 | at most 8 | transistors, residue path extracted, `fia_trim` |
| Buffer small-signal gain over the loop-filter swing | 0.989 | 0.997 | 0.998 | at least 0.9 | extracted layout, `buffer` |
| Buffer gain, the corners and crossings of the residue path | 0.982 | 0.997 | 0.997 | at least 0.9 | extracted layout, `buffer` in `signoff/residue.toml` |
| Buffer loop phase margin, degrees | 64.1 | 65.6 | 67.0 | at least 60 | extracted layout, `buffer` |
| Buffer phase margin, the corners and crossings of the residue path, degrees | 62.4 | 65.6 | 68.5 | at least 60 | extracted layout, `buffer` in `signoff/residue.toml` |
| Code error against the model, three DC inputs, tt, codes | 0 | 0 | 0 | at most 4 | transistors, residue path extracted, `conversion` |
| Code error at 40 MHz (100 kS/s), tt, codes | 0 |  | 0 | at most 4, stretch | transistors, residue path extracted, `conversion` |
| First code after a 10 ns supply ramp against the model, +0.4321 V, codes | 0 |  | 0 | at most 4, as dc_codes | transistors, residue path extracted, `power_up` |
| First code after a 5 us supply ramp against the model, -0.6543 V, codes | 0 |  | 0 | at most 4, as dc_codes | transistors, residue path extracted, `power_up` |
| Fine code error, one sample period at +1.0986 V, fine LSB | 0 | 0 | 1 | at most 1 | transistors, residue path extracted, `sample_period` |
| Fine code error, 6 mismatch samples at ff, 105 C, fine LSB | 0 |  | 1 | at most 1 | transistors, residue path extracted, `sample_period` |
| Fine code error at 40 MHz, tt, fine LSB | 0 |  | 0 | at most 1, stretch | transistors, residue path extracted, `sample_period` |
| Second-pair voltage after each read against the loop's recurrence, % | 0.33 | 3.13 | 7.13 | at most 25 | transistors, residue path extracted, `sample_period` |
| Supply power with reference and logic, 50 kS/s, tt, uW | 79.5 | 79.5 | 80.1 | at most 150 | transistors, residue path extracted; logic share an OpenSTA estimate with the routed delays, `conversion` |
| Supply power at 100 kS/s, tt, uW | 147 |  | 148 | at most 150, stretch | transistors, residue path extracted; logic share an OpenSTA estimate with the routed delays, `conversion` |
| Comparator offset before trim, input referred, 3 sigma of 16 samples, mV | -16.9 |  | 20.3 | quoted only, stretch | schematic, `offset` |
| Logic bench failures | 0 | 0 | 0 | 0 | Icarus, `logic_bench` |
| Outputs unknown after reset | 0 | 0 | 0 | 0 | Icarus, `logic_reset` |
| Routing and antenna violations of the logic | 0 | 0 | 0 | 0 | OpenROAD, `flow` |
| Worst setup slack, slow and fast with 5 % derate, ns | 0.404 | 0.404 | 0.404 | at least 0 | OpenROAD, `flow` |
| Worst hold slack, slow and fast with 5 % derate, ns | 0.244 | 0.244 | 0.244 | at least 0 | OpenROAD, `flow` |
<!-- electrical end -->

The SNDR row converts a -1 dBFS sine at bin 203 of 2048 conversions (4.96 kHz) with a rectangular window, each conversion taking its eight samples at the circuit's own sampling instants, with every noise source drawn at a fixed seed and the CDAC's capacitors drawn from the kit's MIM matching statistics at seed 1.

### Power

<!-- power begin -->
| Part, tt, 0.0371 V, uW | 50 kS/s, 20 MHz | 100 kS/s, 40 MHz |
|---|---|---|
| analog blocks from the supply | 20.5 | 28.6 |
| reference charge at 1.8 V | 9.9 | 19.7 |
| control logic, OpenSTA with the routed delays, glitches counted | 49.1 | 98.3 |
| total | 79.5 | 146.6 |
| control logic replayed without delays, for comparison, not in the total | 46.8 | 93.6 |
<!-- power end -->

The logic draws no current in ngspice, so its share is OpenSTA's power of the routed netlist with its parasitics at tt, with the switching activity of the same conversion replayed in a gate-level simulation that carries the routed netlist's delays, so that glitches count. The delays are one number an arc and edge at tt, taken at each pin's static slew, and a glitch too short to reach full swing still counts in full, so it is an estimate.

### Noise and input charge

The model splits its error by source: each source runs alone at eight times its value against the noiseless model, and the rise in error power is scaled back, so a small source stands clear of the quantization's own scatter.

<!-- budget begin -->
At the worst model point (ff_hot temp=105, 71.58 dB):

| Source | Input referred, uV rms |
|---|---|
| 12-bit quantization of the codes | 174.9 |
| loop and fine quantization, noiseless | 49.4 |
| sampled kT/C of the array | 20.5 |
| loop filter share 1, kT/C | 8.3 |
| loop filter share 2, kT/C | 4.3 |
| FIA pfet bias node, kT/C held for 4 passes | 47.6 |
| FIA, estimate from .noise | 20.6 |
| comparator, estimate from .noise | 28.1 |
| buffer and far-plate reset, estimate from .noise | 23.5 |
| CDAC mismatch, kit statistics | 35.2 |
| sum in power | 190.7 |
| every source together | 196.5 |

| Charge from one input pin per conversion, full scale | C |
|---|---|
| Maazo, 8 samplings | 1.77e-11 |
| a design that resamples every fine cycle, 32 samplings | 7.1e-11 |
| ratio | 0.25 |
<!-- budget end -->

## Curves

The curves come from the same run, from the model with the parameters measured at the worst SNDR point, and from the FIA trim benches.

![Model spectrum at the worst point](model_spectrum.png)

![Model SNDR against input amplitude](sndr_amplitude.png)

![FIA gain after trim against temperature](fia_gain_temperature.png)

![FIA gain against the length of its pass, before and after the quench](fia_pass_length.png)

## Drawn residue path

The FIA, the loop filter and the buffer are drawn by klayout.db scripts, pass the kit's DRC and Magic's rules, match their schematics in netgen, and are simulated from their extracted netlists in every bench above.

| FIA | Loop filter | Buffer |
|---|---|---|
| ![maazo_fia](maazo_fia.png) | ![maazo_loop_filter](maazo_loop_filter.png) | ![maazo_buffer](maazo_buffer.png) |
