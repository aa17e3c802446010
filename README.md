# oloroso-twin

oloroso-twin is a two-way time-interleaved 10-bit SAR ADC hard macro for IHP SG13G2 (sg13_lv MOS,
cap_cmim, 1.2 V). Two SAR channels at 25 MS/s each give 50 MS/s. One 400 MHz master clock times
everything. Each channel's sampling edge is retimed to that clock by a transistor flip-flop and then
delayed by a 6-bit current-starved trim, so the skew between the channels comes from transistors
and is removed by setting the trim code. The code is found from output codes alone by the bilateral
digital-mixing skew estimator in `oloroso/`.

```
 clk_in ─► clock buffer ─┬─► retimer A ─► delay trim A (trim_a) ─► bootstrapped switches A ─┐
 400 MHz                 │       ▲ track_a                                                   │ vinp, vinn
                         └─► retimer B ─► delay trim B (trim_b) ─► bootstrapped switches B ─┤
                                 ▲ track_b          sampling_core                            │ top plates
  SAR logic (SystemVerilog, d_cosim) ── pointer, enable, clear ─► comparator + bit latches A/B
        │                                                               │ decisions
        │ reads both sides of every bit latch                DAC drivers ─► capdac A/B (512 units a side)
        └─► dout[9:0], dvalid, dchan                          ▲ vref 0.8 V and a decap per channel
```

We sample on the top plates with monotonic switching, so the comparator sees its input common mode
fall from 0.6 V at decision 1 to about 0.2 V at decision 10. The span is 1.6 Vpp x Ct/(Ct+Cp),
where Cp is the top-plate parasitic, and every conversion figure is printed with its gain.

## Results

All figures below come from one `signoff run signoff/adc.toml` of this design on the schematic
netlists of every block (no layout is drawn yet), with the logic in Icarus through d_cosim. No figure
here comes from the model, which is not built yet.

| Figure | Limit | typ | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|---|
| code error, 11 MHz, 16 codes (LSB rms) | 1.0 typ, 1.5 every corner | 0.376 | 0.316 | 0.303 | 0.583 | adc |
| gain against a 1.6 Vpp span | printed | 0.982 | 0.984 | 0.983 | 0.980 | adc |
| supply and reference power of the transistors (mW) | logic to be added, 4.0 in all | 0.779 | 0.547 | 0.540 | 1.128 | adc |
| trim range either side of code 32 (ps) | at least 60 | 92.3 | 122.4 | 116.6 | 70.4 | trim |
| largest trim step (ps) | at most 5 | 3.28 | 4.33 | 4.31 | 2.49 | trim |
| non-monotonic trim steps | 0 | 0 | 0 | 0 | 0 | trim |
| skew A minus B at code 32 (ps) | printed | -3.05 | -3.44 | -3.84 | -2.90 | trim |
| held-sample THD, 24 MHz, 1.6 Vpp (dBc) | at most -62 at slow | | -86.0 | -85.5 | | thd |
| comparator, 1 mV resolved (ns) | at most 1.0 | 0.422 | 0.673 | 0.702 | 0.282 | comparator |
| comparator supply power at 400 MHz (uW) | printed | 211 | 127 | 117 | 365 | comparator |
| largest terminal-pair voltage, bootstrapped switch, 1.1 V peak (V) | at most 1.6 | 1.494 | 1.484 | 1.541 | 1.494 | soa |

![Codes of the typical adc run against their sine fit](doc/adc_typ.png)

The plot shows the 16 codes of the typical adc run above and their residuals from the sine fit. It
is made by `tools/plot_adc.py` from that run's `codes.txt`.

- The comparator's input-referred offset at 0.6 V common mode is 12.9 mV one sigma over 20 mismatch
  samples at typ (reported, the macro has no offset trim). In the same 20 samples the offset at
  0.2 V common mode differs from that at 0.6 V by 10.8 mV (median) and up to 30 mV. That difference
  is a dead band at mid-scale between decision 1 and the later decisions, about 7 LSB typically, and
  the model's SNDR row must judge it. The comparator's input pairs are the first place to look.
- The ratio of the largest trim step at slow_cold to that at fast is 4.31 / 2.49 = 1.73.
- The THD row and the three trim rows are met on the schematic only. The specification judges
  them on the extracted core, so they stay open until the layout exists.
- The trim bench times the sampling edge from clk_in crossing vdd/2 to the p-side switch gate
  falling through vcm + 0.45 V. Its skew figure is partly set by the bench, because B's edge comes
  one cycle after A's and A's discharge still leaves the shared bias about 1 mV low.
- Scratch mismatch runs of the core (20 seeds at typ, outside signoff) gave 5.4 ps sigma of skew
  between the channels before trim, 16.3 ps at 3 sigma against the 15 ps budget of the plan. At fast
  the trim still reaches 70 ps either side of code 32, which covers 50 ps of injected skew plus 20 ps.

Bench times in that run, on 8 cores with eight simulations at once: adc 36 to 42 minutes a corner,
trim about 11 minutes a corner, thd 13 to 16 minutes, comparator about 4 minutes a run (4 corners,
20 mismatch samples and the planted fault's 4 reruns), soa under 2 minutes. The whole run took
48 minutes (341 CPU-minutes), over the 30 minutes that CI aims at; the adc bench sets that time.

## Interface

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| vref | input | 0.8 V DAC reference, through 5 ohm and 1 nH of bond wire in the benches |
| vinp, vinn | input | 1.6 Vpp differential full scale, common mode 0.6 V, 25 ohm a side in the benches |
| clk_in | input | 400 MHz master clock, rail to rail, 50 ps edges, from 50 ohm |
| rst_n | input | reset, synchronised to the buffered clock inside the logic |
| trim_a[5:0], trim_b[5:0] | input | static edge trim codes, 32 is mid scale (ports ta0..ta5, tb0..tb5) |
| dout[9:0], dvalid, dchan | output | offset-binary code every 20 ns, its strobe and its channel (0 is A) |

## Frame

A channel's frame is 16 clock cycles and channel B runs 8 cycles after A. The cycle numbers below
are rising edges of the clock in A's frame.

| Cycle | Channel A | Channel B |
|---|---|---|
| 0 | sampling edge | no comparison |
| 1 to 3 | decisions 1 to 3 | decisions 8 to 10 |
| 4 to 7 | decisions 4 to 7 | tracking |
| 8 | no comparison | sampling edge |
| 9 to 11 | decisions 8 to 10 | decisions 1 to 3 |
| 12 to 15 | tracking, latches cleared from cycle 13 | decisions 4 to 7 |

Every output of the logic to the analog side changes on a falling clock edge, so it is settled
through the high phase that it serves. A comparator fires on the rising edge when its channel is
enabled, and its decision sets the bit latch that the one-hot pointer selects. That latch drives its
DAC driver directly, so no standard cell sits in the bit loop. The logic reads both sides of every
latch on edge 12, and a bit whose decision came too late (both sides still at reset) counts at half
its weight, which is what the unmoved DAC bit means.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sampling_core | `circuit/sampling_core.sp` | clock buffer, two retimers, two 6-bit delay trims with a shared rppd bias, four bootstrapped switches with switched isolated wells |
| comparator | `circuit/comparator.sp` | two-stage dynamic comparator with NMOS and PMOS input pairs, clock gate, ten bit latches |
| capdac | `circuit/capdac.sp` | 512 unit cap_cmim a side (256 to 1 and a dummy), each unit its own instance with mm_ok=1; written by `tools/gen_capdac.py` |
| dac_driver | `circuit/dac_driver.sp` | bottom-plate inverter between vref and vss, scaled per bit |
| logic_buffer | `circuit/logic_buffer.sp` | two inverters between each logic bridge and its analog pin |
| channel | `circuit/channel.sp` | comparator, two capdacs and 18 drivers |
| oloroso | `circuit/oloroso.sp` | the macro: core, two channels, 39 pF vref decap a channel, the logic through d_cosim |
| logic | `rtl/sar_logic.sv`, `rtl/sar_channel.sv` | frame counter, bit pointers, clears, track requests, code assembly, output register |

The logic runs in ngspice through d_cosim with Icarus. Each bridge's delay is the kit's Liberty
clock-to-output of sg13g2_dfrbp_1 at that corner (0.287 ns typical, 0.429 ns slow, 0.195 ns fast),
with 50 ps edges.

## Skew estimator and trim procedure

`oloroso/skew.py` holds the bilateral digital-mixing estimator (Guo et al., "A 5 GS/s 29 mW
Interleaved SAR ADC With 48.5 dB SNDR Using Digital-Mixing Background Timing-Skew Calibration for
Direct Sampling Applications", IEEE Access, 2020, section III). After each channel's mean is removed,
D = R(Ts+Delta) - R(Ts-Delta) from the two lag-product averages, R'(Ts) is the mean of the two cross
products with a 25-tap differentiator's output, and dT = D / (2 R'(Ts)). A positive dT means channel
B samples late.

- The 25-tap least-squares differentiator has about half the ideal slope at 24 MHz, so R'(Ts) is
  divided by its response weighted by the record's own spectrum.
- Averages are Hann-weighted, so the lag products' 2-omega term dies as 1/n^3 and not 1/n.
- A record is refused for a non-finite value, a code outside 0 to 1023, an odd or short length,
  signal power under 20 dB above the quantization floor, a length below what its dominant frequency
  needs (about 5300 samples at 24 MHz and 25 000 at 11 MHz, -1 dBFS), or a spread of dT above 1 ps
  between the two halves of the record.

`oloroso/trim.py` keeps channel A at code 32 and moves B. It measures its loop gain as a secant
between the present code and one 8 codes away, moves B by 0.6 of -dT over that gain, stops when the
move is under one code, and raises `TrimFailure` on a rail or after two sign changes.
`oloroso/sinefit.py` is the three-parameter sine fit at a known frequency (IEEE 1241) that the adc
bench uses.

## Running it

`signoff` is a tool this project needs: it runs the benches at every corner and judges each figure
against the specification's limits in `signoff/adc.limits.toml`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Set-up, then the whole-macro conversion at typical with the tests:

```
make setup
make test adc
```

`make test` builds the logic, checks that `circuit/capdac.sp` is its generator's output, and runs the
Python and Icarus tests (`python3 -m pytest -q tests`). `make adc` is
`signoff sim signoff/adc.toml adc --corner typ`. `make signoff` runs every check at every corner, as
`.ci/run` does. No package was replaced by another.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not
built yet: the real-number model and its rows (image, SNDR, model agreement), the logic bench, the
OpenROAD flow and with it the power row, the drawn and extracted sampling core, three of the four
planted faults, and the datasheet.

One test case is a listed miss (a strict xfail in `tests/test_trim.py`): with a 2.0 ps step, a
start at -65 ps needs 33 codes above code 32 and only 31 exist, so the procedure stops at the rail
with 3 ps left and reports the failure. The trim on the schematic reaches 70.4 ps either side of code 32 at
fast (its shortest corner), so the design itself covers a 65 ps start.

Design failures met on the way, with their causes and fixes, are kept in `doc/failures/`, and the
review table of the plan is `doc/design_review.rst`.
