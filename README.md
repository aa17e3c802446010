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

The figures below come from the sampling core as drawn and extracted (Magic, capacitance only, each
device's fingers merged into one instance), from its wells view (the same netlist with the isolbox
lines added back at their drawn sizes) where the rows name it, and from the schematic netlists of
every other block, with the logic in Icarus through d_cosim. They were made by `.ci/run` of commit
79b3403 on a clean clone (adc.toml SIGNOFF OPEN, core.toml SIGNOFF PASS). The run of d1d7615 before
it gave the same figures, but ended in an error on the soa row, because the wells view had no
schematic for signoff to name yet. No figure here comes from the model, which is not built yet.

| Figure | Limit | typ | slow | slow_cold | fast | Bench, netlist |
|---|---|---|---|---|---|---|
| code error, 11 MHz, 16 codes (LSB rms) | 1.0 typ, 1.5 every corner | 0.286 | 0.278 | 0.238 | 0.349 | adc, core extracted |
| gain against the applied amplitude, 1 + Cp/Ct | at least 0.97 and at most 1.031 (project rows) | 1.071 | 1.068 | 1.067 | 1.077 | adc |
| the channels' Cp apart, over their mean (%) | at most 2 (project row) | 0.44 | 0.66 | 0.74 | 0.12 | adc |
| largest residual (LSB) | printed | 0.51 | 0.51 | 0.38 | 0.57 | adc |
| sampling-edge spread over the samples, worse channel (ps) | at most 0.3 (project row) | 0.99 | 0.68 | 0.38 | 1.45 | adc |
| transistors' supply and reference power (mW) | logic to be added, 4.0 in all | 1.084 | 0.857 | 0.846 | 1.373 | adc |
| trim range either side of code 32 (ps) | at least 60 | 85.4 | 96.5 | 98.8 | 68.7 | trim, extracted |
| largest trim step (ps) | at most 5 | 2.96 | 3.55 | 3.53 | 2.36 | trim, extracted |
| non-monotonic trim steps | 0 | 0 | 0 | 0 | 0 | trim, extracted |
| edge range, worse channel (ps) | at least 60 | 85.3 | 96.8 | 98.9 | 68.6 | edges (core.toml), extracted |
| held-sample THD, 23.96 MHz, 1.6 Vpp (dBc) | at most -62 at slow | | -76.0 | -74.9 | | thd, extracted |
| the same on the wells view (dBc) | at most -62 (project row) | | -74.9 | -73.0 | | thd_wells, wells view |
| held drift to decision 11 over redundancy, decisions 1 to 7, 24 MHz at -1 dBFS | at most 0.1 (project row) | | 0.018 | 0.018 | | thd_wells, wells view |
| held drift to decision 11, decisions 8 to 10 (LSB) | at most 0.15 (project row) | | 0.021 | 0.022 | | thd_wells, wells view |
| largest terminal-pair voltage, bootstrapped switch, 1.1 V peak (V) | at most 1.6 (project row) | 1.426 | 1.311 | 1.337 | 1.532 | soa, wells view |
| comparator, 1 mV resolved (ns) | at most 1.0 | 0.547 | 0.889 | 0.960 | 0.374 | comparator, schematic |
| comparator noise, estimate with reset kT/C (uV rms) | at most 300 (project row) | 276 | 284 | 236 | 279 | comparator |
| comparator input capacitance a side, clk low (fF) | printed, about 22 for the 3% Cp budget | 42.3 | 41.7 | 42.0 | 42.9 | comparator |
| comparator input capacitance a side, clk high (fF) | printed | 96.5 | 84.9 | 85.2 | 105.2 | comparator |
| comparator supply power at 400 MHz (uW) | printed | 243 | 195 | 194 | 295 | comparator |
| bit latches not holding their decision, two whole conversions | 0 (project row) | 0 | 0 | 0 | 0 | comparator |
| reference error at the decisions (LSB) | at most 0.25 (project row) | 0.072 | 0.030 | 0.033 | 0.098 | settling, schematic with the extracted switch |
| reference error, decisions 8 to 11 (LSB) | at most 0.1 (project row) | 0.0000 | 0.0000 | 0.0001 | 0.0001 | settling |
| DAC error over redundancy, decisions 2 to 7 | at most 0.4 (project row) | 0.0011 | 0.0011 | 0.0010 | 0.0016 | settling |
| DAC error, decisions 8 to 11 (LSB) | at most 0.15 (project row) | 0.0000 | 0.0002 | 0.0002 | 0.0000 | settling |
| decision budget over redundancy | at most 0.9 (project row) | 0.784 | 0.785 | 0.785 | 0.784 | settling |

Mismatch figures, 20 fixed-seed samples at typ, from the same run:

| Figure | Limit | Result | Bench, netlist |
|---|---|---|---|
| comparator offset at decision 11's common mode, one sigma | reported | 5.59 mV over 20 fixed-seed samples, an estimate whose 95% interval is 4.3 to 8.2 mV (chi-square, 19 degrees of freedom, from this figure alone) | comparator, schematic |
| largest offset change over redundancy, decisions 1 to 7 | at most 0.3 (project row) | 0.110 | comparator |
| largest offset change, decisions 8 to 11 | at most 0.1 LSB (project row) | 0.051 LSB | comparator |
| skew A minus B before trim, code 32 | within +-15 ps at 3 sigma (project row) | mean -2.37 ps, sigma 5.92 ps, 3 sigma -20.13 to +15.38 ps (missed) | skew, extracted |
| MSB weight, one sigma | reported | 0.121 units | capdac_weights, schematic with the extracted switch |

- Every shared pin of the core sits on its mirror axis, and each channel reaches it through straps
  of its own, the mirror of the other's. Channel A used to reach every pin through 575 um of 0.3 um
  Metal4, which put 174 and 219 ohm in its inputs and 94 ps between the channels' edges once the
  wires' resistance was extracted. `make rc` (outside CI) now reads 10.5 and 11.4 ohm from each pin
  to each switch in both channels, and moves the channels' edge difference by 0.4 to 0.6 ps
  against the capacitance-only extraction. Resistance still takes 8 to 9% off the trim range,
  leaving 62.6 ps at fast (`doc/sampling_core_layout.rst`,
  `doc/failures/sampling_core_range_with_resistance.rst`).
- Each switch has an always-off copy of its sampling device from the opposite input to its top
  plate, so the input's coupling onto the held plates is common to both sides (8.5 fF differential
  before, 0.1 fF after, extracted). The held drift at 24 MHz fell from 1.30 of redundancy and
  1.74 LSB to 0.018 and 0.022 LSB (`doc/failures/held_input_drift.rst`).
- The span is short of its row. Top-plate sampling makes the gain 1 + Cp/Ct, and Cp is now about
  7% of Ct against 3%. The comparator's inputs hold 42 fF a side with clk low, the feedthrough
  copies and their wiring about 10 fF more, and no comparator sizing tried held both its share and
  the 300 uV noise row (three attempts, `doc/failures/comparator_input_capacitance.rst`). A unit
  of 1.5 to 2.2 um would, and it is not built.
- The comparator's noise estimate now counts the kT/C that reset leaves on its preamp outputs. The
  PMOS pair is 0.13 um long, capacitors on dq and di lengthen the integrations and a wider fold
  raises the gain near 0.6 V (`doc/failures/comparator_reset_noise.rst`). Its noise is 7.7 uV over
  the row at the crossed corner ff_hot_low (`doc/crossed_corners.rst`).
- The soa and thd_wells rows run on the wells view, which `make pex` writes with the isolbox lines
  added back, because signoff extracts no isolbox. With the wells the boosted gate stands only
  about 0.82 V above the input at slow (`doc/failures/thd_bench_gate_level.rst`).
- The settling and capdac_weights benches load each top plate with a comparator core and the
  switch and wiring of the extracted core, where they booked 25 fF
  (`doc/failures/settling_bench_top_load.rst`).
- The skew row is missed on this draw (3 sigma -20.13 to +15.38 ps), where earlier extracted
  netlists gave 3.65, 4.33 and 4.99 ps sigma. Every change of the extracted netlist draws the 20
  samples anew, and the merged fingers share one width offset, which is the more pessimistic. The
  trim covers 50 ps plus this 3 sigma at fast only without the wires' resistance (68.7 ps against
  67.8 ps) (`doc/failures/sampling_core_skew_budget.rst`).
- The edge spread row is missed at every corner (0.38 to 1.45 ps). The clock path's phase holds
  within 0.23 ps, and the rest is the switch turning off later at low inputs
  (`doc/failures/adc_edge_spread.rst`, `doc/failures/retimer_setup_drawn.rst`).
- The trim bench tracks each channel for two cycles, where the frame tracks four. Against a settled
  hand reference it reads the range at slow_cold about 7 ps short and the skew at code 32 2 to 3 ps
  off (`doc/failures/trim_bench_extracted_runtime.rst`).
- Earlier failures of the whole converter (a bit latch that lost its cleared side, the input
  coupling of the first drawn stubs, the comparator at ff_hot_low) are kept in `doc/failures/` and
  `doc/crossed_corners.rst`.

Bench times, minutes a run, from the same clean-clone run on 8 cores with up to eight one-thread
simulations at once, taken from each run folder's first and last file. `make crossed` ran beside it,
one simulation at a time; the run of d1d7615, alone on the machine, gave adc 13.7 to 14.8, trim 5.8
to 6.2 and thd_wells 11.3 to 11.8 minutes:

| Bench | Runs | Minutes a run | Budget of the plan |
|---|---|---|---|
| adc | 4 corners | 14.7 to 15.6 | 15 |
| trim | 4 corners | 6.0 to 6.3 | 6 |
| thd | slow, slow_cold | 6.6 to 6.7 | 6 |
| thd_wells (THD and held drift) | slow, slow_cold | 9.8 to 10.2 | 6 |
| soa | 4 corners | 1.0 | 1 |
| skew | 20 samples at typ | 0.3 | |
| comparator | 4 corners and 20 samples | 8.0 in all | 1 and 0.3 |
| settling | 4 corners | 0.8 to 0.9 | 1 |
| capdac_weights | 20 samples at typ | under 0.1 | |
| edges, the core's DRC, LVS and extraction and its layout fault (core.toml) | 4 corners, once | 1.4 in all | 7 |
| planted comparator fault | typ | 1.2 | 9 |

`.ci/run` printed "26 min 51 s wall, 132.2 CPU-minutes" at its end, the user and system time of
everything it ran. The runs of d1d7615 and of 2324f63 (documents only changed) printed 141.5 and
151.9 CPU-minutes, so a run varies by about 15% on this machine. The core is drawn and extracted once. The extracted core is simulated with each
device's fingers merged into one instance, and the trim and thd benches run at reltol 3e-4
(`doc/failures/adc_bench_runtime.rst`). On this machine a one-thread simulation takes about the
same CPU time with two, four or eight running at once (23.0 to 25.8 user-seconds for four trim
codes at typ, run by hand), so the CPU total hardly depends on the run's parallelism.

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

After reset, the first code of each channel (the first two codes, channel B's and then channel A's)
comes from a conversion that never tracked the input, since track is low through reset, and dvalid
still marks it; discard them.

## Blocks

| Cell | File | Contents |
|---|---|---|
| sampling_core | `circuit/sampling_core.sp` | includes `clock_buffer.sp`, `retimer.sp`, `trim_bias.sp`, `delay_trim.sp` and `boot_switch.sp`: clock buffer, two retimers, two 6-bit delay trims with a shared rppd bias, four bootstrapped switches in isolated wells, each with an always-off copy of its sampling device from the opposite input, and 5.5 pF of vddc decoupling a channel; drawn by `layout/sampling_core.tcl` |
| comparator | `circuit/comparator.sp` | includes `comparator_core.sp` and `bit_latch.sp`: PMOS signal path with a folded NMOS pair for the high common mode, a balanced latch with a differential detector, clock gate, eleven 13-MOS bit latches |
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
sampling core (`layout/build.sh`), extracts it with `signoff extract` and merges each device's
fingers into one instance (`make pex`, the netlist that the adc configuration simulates), and runs
the Python and Icarus tests (`python3 -m pytest -q
tests`). `make adc` is `signoff sim signoff/adc.toml adc --corner typ`. `make signoff` runs every
check of both configurations at every corner, as `.ci/run` does. `make crossed` runs each block's
shortest bench at the crossed corners of `corners/crossings.toml`, outside CI. `make rc` extracts the
core with wire resistance and compares its channels' edges and input resistances, also outside CI
(`doc/sampling_core_layout.rst`), and `make picture` redraws the layout picture. The klayout package
comes from PyPI for the layout scripts; no package was replaced by another.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not
built yet. Built and unmet:

- The span (gain at most 1.031): 1.067 to 1.077, with the comparator's inputs and the feedthrough
  copies holding most of Cp.
- The sampling-edge spread over the samples (project row, 0.3 ps), 0.38 to 1.45 ps.
- The skew row before trim (3 sigma -20.13 ps against 15 ps in the clean-clone run).
- The kit's isolbox has no device kind in signoff, so the extracted core leaves out the wells'
  junctions (a 'tool:' item); the wells view stands in for the rows that they move.
- Extracted with wire resistance (`make rc`, outside CI), the core's trim range is 8 to 9% below
  the capacitance-only figure that CI judges (62.6 ps at fast against the row's 60 ps).
- The switches' top-plate stubs are not shielded. The feedthrough copies alone bring the held
  drift inside its rows.

Not built yet: the real-number model and its rows (image, SNDR, model agreement), the logic bench
and reset test, the OpenROAD flow and with it the power row, two of the four planted faults (the
trim bank and the sequencer), and the datasheet.

One test case is a listed miss (a strict xfail in `tests/test_trim.py`): with a 2.0 ps step, a
start at -65 ps needs 33 codes above code 32 and only 31 exist, so the procedure stops at the rail
with 3 ps left and reports the failure.

Design failures met on the way, with their causes and fixes, are kept in `doc/failures/`, and the
review table of the plan, the first circuit and the drawn core is `doc/design_review.rst`.
