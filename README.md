# Maazo

Maazo is a 12-bit incremental zoom ADC for on-die supply and thermal telemetry, on SKY130 at 1.8 V. It converts a 2.4 Vpp differential input at 50 kS/s from a 20 MHz clock. A conversion takes eight samples of the input. After each sample a 5-bit coarse SAR search leaves a residue on the capacitor DAC (CDAC), and four noise-shaped 6-bit fine SAR conversions read that same held residue. Between fine conversions a dynamic floating inverter amplifier (FIA) puts the fine residue into a passive two-integrator loop filter, and the fine section of the DAC returns to vcm, which regenerates the coarse residue without a new sample. Four fine conversions share one sample, so the input is sampled 8 times a conversion rather than 32.

Every analog block is hand-written SPICE on the kit's devices (nfet_01v8, nfet_01v8_lvt for switches, pfet_01v8 and cap_mim_m3_1). The control logic is SystemVerilog, run inside ngspice through d_cosim and Icarus. A Python model of the conversion takes its parameters from block simulations at the same corner and is compared with the transistors.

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

Every transistor figure below is from the schematic with estimated wire loads, run with `signoff sim` on the bench named in the last column. Nothing is extracted yet, because the residue path is not drawn. Model figures use parameters that the same run measured on the schematic blocks at its own corner. Min and max span the three corners (tt at 1.8 V, ss at 1.62 V, ff at 1.98 V) and -40, 27 and 105 C, unless a row says otherwise. Typ is tt at 27 C, and for the converter rows the 0.0371 V input.

| Parameter | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| Code error, transistors against the model, -0.8123, 0.0371 and 0.9482 V, tt | 0 | 0 | 0 | at most 4 codes | schematic and model, `conversion` |
| Transistor codes at those inputs, tt | 662 | 2111 | 3666 | | schematic, `conversion` (ideal quantizer: 661, 2111, 3666) |
| Over-range +1.3 V, then 0.0371 V, tt | 4095 | 2111 | | next code equal to the model's (2111) | schematic and model, `overrange` (`make overrange`) |
| Code error at 40 MHz (100 kS/s), tt | 0 | 0 | 0 | at most 4 codes, stretch | schematic and model, `conversion` |
| Fine code error, one sample period at +1.1 V | 0 | 1 | 1 | at most 1 fine LSB | schematic and model, `sample_period` |
| Held-residue drift, first to fourth fine conversion | 0.011 | 0.017 | 0.051 | at most 1 mV | schematic, `sample_period` |
| Held-residue drift, 6 mismatch samples at ff, 105 C | 0.028 | | 0.039 | at most 1 mV | schematic, `sample_period` |
| Loop read against the model's recurrence | 1.5 | 1.6 | 7.0 | at most 25 % | schematic and model, `sample_period` |
| FIA gain error after one trim at 27 C | 0 | | 3.7 | at most 8 % | schematic, `fia_trim` |
| Buffer small-signal gain over 0.1 to 0.3 V | 0.981 | 0.997 | 0.997 | at least 0.9 | schematic, `buffer` |
| Buffer loop phase margin | 66.2 | 68.2 | 70.1 | at least 60 degrees | schematic, `buffer` |
| Loop gain A, tt 27 C | | 0.60 | | 0.5 to 1.1 | model, from block benches in `sample_period` |
| Analog supply power, tt, 50 kS/s, uW | 14.6 | 14.6 | 14.7 | | schematic, `conversion` |
| Reference power, charge at 1.8 V, tt, 50 kS/s, uW | 8.1 | 9.1 | 9.1 | | schematic, `conversion` |
| Comparator offset before trim, input referred, 16 samples at tt, mV | -14.6 (3 sigma) | | 18.4 (3 sigma) | stretch, quoted only | schematic, `offset` |

The power row of the specification counts the control logic too, which draws no current in ngspice, so that row stays open until the synthesised logic's share is added. Analog and reference power together are about 23 uW against the 150 uW limit. The fine code error runs the model's fine search on each conversion's measured held residue and held loop read, because a free-running noise-shaped loop turns a tenth of an LSB into whole-code differences; the free-running difference is printed beside it. The loop-read check runs the loop filter's recurrence, with its measured coefficients, on the FIA's measured output after each pass, and compares the second pair's voltage after each read with it. A dead loop reads 100 % there.

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Using it

You need ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and the `signoff` command. The project's sign-off is `signoff run signoff/maazo.toml`; its last line gives the verdict, and only SIGNOFF PASS is signed off.

To convert a DC input on transistors at the typical corner and print the code:

```
make convert VIN=0.0371
```

The run takes about 15 minutes. It prints the transistor code, the model's code from block benches at the same corner, the loop gain A and the analog and reference power.

To run the project's tests:

```
make test
```

`.ci/run` installs what the project uses, builds the logic, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list. On 8 cores it took 28 minutes (1679 s), ending in SIGNOFF OPEN with every open item on the pending list.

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
| `model/maazo/` | the conversion model and the estimate weights |
| `benches/` | ngspice decks and command benches for every row |
| `tests/` | the project's own tests, test inputs and planted faults |
| `doc/` | the design review table and the design failures |
