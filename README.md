# oloroso-twin

oloroso-twin is a two-way time-interleaved 10-bit SAR ADC hard macro for IHP SG13G2 (sg13_lv MOS,
cap_cmim, 1.2 V). Two SAR channels at 25 MS/s each give 50 MS/s. One 400 MHz master clock times
everything. Each channel's sampling edge is retimed to that clock by a transistor flip-flop and then
delayed by a 6-bit current-starved trim, so the skew between the channels comes from transistors
and is removed by setting the trim code. The code is found from output codes alone by the bilateral
digital-mixing skew estimator in `oloroso/`.

```
 clk_in ─► clock buffer ─┬─► retimer A ─► delay trim A (trim_a) ─► bootstrapped switches A ─┐
 400 MHz     (vddc)      │       ▲ track_a                                                   │ vinp, vinn
                         └─► retimer B ─► delay trim B (trim_b) ─► bootstrapped switches B ─┤
                                 ▲ track_b      sampling_core, drawn and extracted           │ top plates
  SAR logic (SystemVerilog, d_cosim) ── pointer, enable, clear ─► comparator + 11 bit latches A/B
        │                                                               │ decisions
        │ reads both sides of every bit latch                DAC drivers ─► capdac A/B (512 units a side)
        └─► dout[9:0], dvalid, dchan                          ▲ vref_a, vref_b, a 78 pF decap each
```

We sample on the top plates with monotonic switching, so the comparator sees its input common mode
fall from 0.6 V at decision 1 to about 0.2 V at the last decisions. Ten sub-binary weights (236, 126,
68, 37, 20, 11, 6, 4, 2 and 1 units a side, plus a dummy) and an eleventh decision leave 40, 24, 14,
8, 5, 3 and 2 units of redundancy after decisions 1 to 7, so an early decision that is wrong by less
than that, from the comparator's offset at its common mode or from an unsettled DAC, is corrected by
the later weights. The code is dout = sum of 2·w·d over the ten weights plus the last decision. The
span is 1.6 Vpp x Ct/(Ct+Cp), where Cp is the top-plate parasitic, and every conversion figure is
printed with its gain.

## Results

@@RESULTS@@

## Interface

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V): channels and logic |
| vddc | supply | 1.2 V, same range: the clock path alone (clock buffer, retimers, trims, trim bias, the switches' hold drivers) |
| vref_a, vref_b | input | 0.8 V DAC reference of each channel, each through its own 5 ohm and 1 nH in the benches |
| vinp, vinn | input | 1.6 Vpp differential full scale, common mode 0.6 V, 25 ohm a side in the benches |
| clk_in | input | 400 MHz master clock, rail to rail, 50 ps edges, from 50 ohm |
| rst_n | input | reset, synchronised to the buffered clock inside the logic |
| trim_a[5:0], trim_b[5:0] | input | static edge trim codes, 32 is mid scale (ports ta0..ta5, tb0..tb5) |
| dout[9:0], dvalid, dchan | output | offset-binary code every 20 ns, its strobe and its channel (0 is A) |

In the benches every supply pin comes through 1 nH and 0.5 ohm. The macro holds 205 pF of
decoupling on vdd and 102 pF on vddc.

## Frame

A channel's frame is 16 clock cycles and channel B runs 8 cycles after A. The cycle numbers below
are rising edges of the clock in A's frame.

| Cycle | Channel A | Channel B |
|---|---|---|
| 0 | sampling edge | no comparison |
| 1 to 4 | decisions 1 to 4 | decisions 8 to 11 |
| 5 to 7 | decisions 5 to 7 | tracking |
| 8 | no comparison | sampling edge |
| 9 to 12 | decisions 8 to 11 | decisions 1 to 4 |
| 13 to 15 | tracking | decisions 5 to 7 |

Every output of the logic to the analog side changes on a falling clock edge, so it is settled
through the high phase that it serves. A comparator fires on the rising edge when its channel is
enabled, and its decision sets the bit latch that the one-hot pointer selects. That latch drives its
DAC driver directly, so no standard cell sits in the bit loop. The logic reads both sides of every
latch on the rising edge after decision 11 and clears them on the falling edge after that. A bit
whose decision came too late (both sides still at reset) counts at half its weight, which is what
the unmoved DAC bit means.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sampling_core | `circuit/sampling_core.sp` | includes `clock_buffer.sp`, `retimer.sp`, `trim_bias.sp`, `delay_trim.sp` and `boot_switch.sp`: clock buffer, two retimers, two 6-bit delay trims with a shared rppd bias, four bootstrapped switches in isolated wells; drawn by `layout/sampling_core.tcl` |
| comparator | `circuit/comparator.sp` | PMOS signal path with a folded NMOS pair for the high common mode, a balanced latch with a differential detector, clock gate, eleven 12-MOS bit latches |
| capdac | `circuit/capdac.sp` | 512 unit cap_cmim a side (ten sub-binary weights and a dummy), each unit its own instance with mm_ok=1; written by `tools/gen_capdac.py` |
| dac_driver | `circuit/dac_driver.sp` | bottom-plate inverter between vref and vss, sized per weight |
| logic_buffer | `circuit/logic_buffer.sp` | one inverter between each inverting logic bridge and its analog pin |
| vref_decap | `circuit/vref_decap.sp` | 78 pF of cap_cmim on each reference pin |
| channel | `circuit/channel.sp` | comparator, two capdacs and 20 drivers |
| oloroso | `circuit/oloroso.sp` | the macro: core, two channels, reference and supply decoupling, the logic through d_cosim |
| logic | `rtl/sar_logic.sv`, `rtl/sar_channel.sv` | frame counter, bit pointers, clears, track requests, code assembly, output register |

The logic runs in ngspice through d_cosim with Icarus. Each bridge's delay is the kit's Liberty
clock-to-output of sg13g2_dfrbp_1 at that corner (0.287 ns typical, 0.429 ns slow, 0.195 ns fast),
with 50 ps edges. The logic's supply current is drawn in the adc bench from its 2 mW estimate while
the clock is high, because d_cosim draws none.

The sampling core's layout is described in `doc/sampling_core_layout.rst`.

![Layout of the sampling core](doc/sampling_core_layout.png)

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
- A record is refused for a value that is not a number or not finite, a code outside 0 to 1023, an
  odd or short length, signal power under 20 dB above the quantization floor, a strongest tone that
  holds under a quarter of the record's power, a length below what its dominant frequency needs
  (about 5300 samples at 24 MHz and 25 000 at 11 MHz, -1 dBFS), or a spread of dT above 1 ps
  between the two halves of the record.

`oloroso/trim.py` keeps channel A at code 32 and moves B. It measures its loop gain as a secant
between the present code and one 8 codes away, moves B by 0.6 of -dT over that gain, stops when the
move is under one code, and raises `TrimFailure` on a rail or after two sign changes.
`oloroso/sinefit.py` is the three-parameter sine fit at a known frequency (IEEE 1241) that the adc
bench uses.

## Running it

`signoff` is a tool this project needs: it runs the benches at every corner and judges each figure
against the specification's limits in `signoff/adc.limits.toml` and `signoff/core.limits.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`
the verdict is SIGNOFF OPEN.

Set-up, then the whole-macro conversion at typical with the tests:

```
make setup
make test adc
```

`make test` builds the logic, checks that `circuit/capdac.sp` is its generator's output, draws the
sampling core (`layout/build.sh`), and runs the Python and Icarus tests (`python3 -m pytest -q
tests`). `make adc` is `signoff sim signoff/adc.toml adc --corner typ`. `make signoff` runs every
check of both configurations at every corner, as `.ci/run` does. `make crossed` runs each block's
shortest bench at the crossed corners of `corners/crossings.toml`, outside CI. The klayout package
comes from PyPI for the layout scripts; no package was replaced by another.

## Open items

@@OPEN@@

Design failures met on the way, with their causes and fixes, are kept in `doc/failures/`, and the
review table of the plan and of the first circuit is `doc/design_review.rst`.
