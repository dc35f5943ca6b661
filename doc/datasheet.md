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

Drive the input through at most 500 ohm: each sampling charges 32 unit capacitors (about 4.3 pF a side) in the six track clocks. Hold rst_n low for a few clocks after power-up (the benches hold it for four). While it is low the logic holds track, precharges the boosters and the FIA's reservoir and clears the loop filter, so the first conversion after its release starts from a known state. Conversions then run back to back, and valid is high for one clock as each new code appears, 400 clocks apart.

### Trimming the FIA

The FIA's gain sets the loop gain, so trim it once at 27 C and 1.8 V. Choose the trim code whose FIA gain into the loop filter is nearest 8. In the benches that search is a bisection over the eight codes on the FIA and loop-filter bench, at 27 C and 1.8 V for the corner's process, and the code is then held at every temperature and supply. After that one trim the gain stays within 8 % of its 27 C value over supply and temperature. The comparator's offset is not trimmed: it is quoted below before trim, and it only moves the code's offset, not its linearity.

## Electrical characteristics

Each figure names its bench, and says whether it comes from the model, from transistors with the residue path extracted, or from the extracted layout alone. In `signoff/maazo.toml` the FIA, loop filter and buffer are simulated from their extracted layout and the CDAC, boosters, comparator and phase gates from their schematics with estimated wire loads. The model takes its parameters from block benches that the same run makes at the same corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the comparator, FIA and buffer is an estimate from `.noise` at one operating point of each, integrated over the window in which the block integrates or tracks.

<!-- electrical begin -->
<!-- electrical end -->

The SNDR row converts a -1 dBFS sine at bin 203 of 2048 conversions (4.96 kHz) with a rectangular window, each conversion taking its eight samples at the circuit's own sampling instants, with every noise source drawn at a fixed seed and the CDAC's capacitors drawn from the kit's MIM matching statistics at seed 1.

### Power

<!-- power begin -->
<!-- power end -->

The logic draws no current in ngspice, so its share is OpenSTA's power of the routed netlist with its parasitics at tt, with the switching activity of the same conversion replayed in a gate-level simulation. It is an estimate.

### Noise and input charge

The model splits its error by source: each source runs alone at eight times its value against the noiseless model, and the rise in error power is scaled back, so a small source stands clear of the quantization's own scatter.

<!-- budget begin -->
<!-- budget end -->

## Curves

The curves come from the same run, from the model with the parameters measured at the worst SNDR point, and from the FIA trim benches.

![Model spectrum at the worst point](model_spectrum.png)

![Model SNDR against input amplitude](sndr_amplitude.png)

![FIA gain after trim against temperature](fia_gain_temperature.png)

## Drawn residue path

The FIA, the loop filter and the buffer are drawn by klayout.db scripts, pass the kit's DRC and Magic's rules, match their schematics in netgen, and are simulated from their extracted netlists in every bench above.

| FIA | Loop filter | Buffer |
|---|---|---|
| ![maazo_fia](maazo_fia.png) | ![maazo_loop_filter](maazo_loop_filter.png) | ![maazo_buffer](maazo_buffer.png) |
