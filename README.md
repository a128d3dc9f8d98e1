# ABISH: fully differential bootstrapped track-and-hold, IHP SG13G2

ABISH is the track-and-hold in front of the 10-bit housekeeping ADC of a power-management chip:
it samples battery, rail and die-temperature channels at 5 MS/s with 62 dB SFDR, from a 1.08 to
1.32 V core supply over -40 to 125 C, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). Its input
is a 1.0 Vppd differential signal around 0.55 V through 500 ohm per side; its output is the held
differential voltage, loaded by the next stage's 1 pF per side, valid on clk's falling edge. The
sampling switches are Abo-Gray bootstrapped NMOS switches with their protection devices, so that
no gate-source, gate-drain or drain-source voltage exceeds 1.32 V at any corner.

State: the corners are closed (the five named corners and the crossings, docs/crossings.md) and
the core is drawn (layout/core.py): every channel row below is simulated with the drawn core
extracted, the other blocks on their schematics. The Python error and noise model
(abish/model.py) is fitted by the model bench (benches/model.py) from block simulations at the
corner, the core extracted; it makes the noise row, the model's agreement with the transistors
and the SNDR stretch row.

## Block diagram

```
            500 R   +-------------- abish_core (drawn) -------------+
 vinp o----/\/\---->| bootstrap -- a+ --||Cs-- x+ --+                |     +---------+
                    |  (p1d)       |           (p1)  S3->vcmi       |---->|inn      |
                    |   bootstrap S4 (p2) <--- voutp                |     |  OTA    |--+--> voutp --|| 1 pF
 vinn o----/\/\---->| bootstrap -- a- --||Cs-- x- --+                |---->|inp (p1: |--+--> voutn --|| 1 pF
                    |  (p1d)       |           (p1)  S3->vcmi       |     |  reset) |
                    |   bootstrap S4 (p2) <--- voutn                |     +---------+
                    |   S5 (p1): voutp <-> voutn                    |         ^ cmfb
                    +-----------------------------------------------+   abish_cmfb (p1, p2)
 clk o--> abish_clkgen --> p1, p1d, p2, complements, vddl      abish_bias --> ibias, vcmi, vocm
```

Track (clk low; p1, p1d high): each Cs holds the input on plate a and vcmi = VDD/4 on plate x;
the OTA's stage-1 outputs are shorted (XMRS), so the OTA keeps no memory of the last hold.
p1 falls first, so S3 fixes the charge on x before the input switch opens (bottom-plate
sampling); p1d falls later. Hold (p2 high): S4, a second bootstrapped switch, flips plate a
onto the OTA output, and the OTA drives x to virtual ground: the output is the sampled input.
The clock logic and bootstrap charging run from vddl, a local rail about 4.3 % below VDD.

| cell | file | ports | job |
|---|---|---|---|
| abish_th | cells/abish_th.sp | vinp vinn voutp voutn clk vdd vss | channel top, included by every deck; wire-load estimates on the nets between blocks |
| abish_core | cells/abish_core.sp | vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss | four bootstrapped switches (cells/abish_bootstrap.sp), Cs = 4 x 0.5 pF MIM units a side, S3, S5; drawn by layout/core.py |
| abish_ota | cells/abish_ota.sp | inp inn outp outn cmfb vbcm ibias p1 vdd vss | two-stage Miller OTA, PMOS input pair, nulling resistors, vbcm replica, stage-1 reset on p1 |
| abish_cmfb | cells/abish_cmfb.sp | outp outn cmfb vocm vbcm p1 p1b p2 p2b vdd vss | switched-capacitor common-mode feedback |
| abish_bias | cells/abish_bias.sp | ibias vcmi vocm vdd vss | beta multiplier on rppd with static start-up; vcmi, vocm |
| abish_clkgen | cells/abish_clkgen.sp | clk p1 p1b p1d p1db p2 p2b vddl vdd vss | non-overlapping phases and complements; vddl |

The OTA's ports differ from the architecture's list (Architecture, "Blocks, one file each in
cells/") by p1, added for the stage-1 reset (docs/failures.md F15).

## Results

Every figure in this section comes from one run unless it names another: `.ci/run` on a clean
clone of commit 2426dcc (2026-12-25), which ran `signoff run signoff/abish.toml` (verdict SIGNOFF OPEN: only
the model's two rows are open) and `signoff run signoff/abish_core.toml` (verdict SIGNOFF PASS). Its
reports are build/signoff/abish/ and build/signoff/abish_core/ (spec/table.md, values.csv);
the table is typed from them by `python3 docs/results.py`.

Source: in the abish rows, the drawn core is simulated extracted (signoff's `netlists/` folder
of the run holds abish_core's extracted netlist) and the other blocks on their schematics;
signoff's values.csv calls such a row "schematic", since some of its cells are. The abish_core
rows ("layout") are the extracted core alone, driven by the channel's other blocks. The rows
below `sndr_model` are the project's own (signoff/abish.toml, signoff/abish_core.toml); the
worst margin is the distance to the limit at the worst corner, positive when met.

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| function_tt | <= 5 | 0.1899 at tt | mV | tt: 0.1899 | schematic | 4.81 |
| function | <= 5 | 0.6356 at ff_hot | mV | tt: 0.1899, ss_cold: 0.1292, ss_hot: 0.6301, ff_cold: 0.1782, ff_hot: 0.6356 | schematic | 4.364 |
| sfdr | >= 62 | 86.76 at ss_hot | dB | tt: 104.2, ss_cold: 95.27, ss_hot: 86.76, ff_cold: 108.4, ff_hot: 94.72 | schematic | 24.76 |
| settling | <= 0.5 | 0.007 at ss_hot | mV | tt: 0.001, ss_cold: 0.0027, ss_hot: 0.007, ff_cold: 0.0006, ff_hot: 0.0004 | schematic | 0.493 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.056, sigma 0.679: -1.980 to +2.092 | mV | ss_cold, 3sigma of 40 samples | schematic | 6.908 |
| startup | <= 5 | 2.418 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.9092, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.446, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.418 | schematic | 2.582 |
| noise | <= 200 | no value in this run | uVrms | | | |
| supply_current | <= 1.2 | 0.6766 at tt | mA | tt: 0.6766 | schematic | 0.5234 |
| device_voltage | <= 1.32 | 1.292 at ff_cold | V | tt: 1.179, ss_cold: 1.072, ss_hot: 1.067, ff_cold: 1.292, ff_hot: 1.29 | schematic | 0.0279 |
| stability | >= 60 | 96.85 at ff_hot | deg | tt: 106.3, ss_cold: 103.5, ss_hot: 109.2, ff_cold: 103.8, ff_hot: 96.85 | schematic | 36.85 |
| cm_stability | >= 45 | 125 at ff_cold | deg | tt: 127.2, ss_cold: 129.7, ss_hot: 132.9, ff_cold: 125, ff_hot: 144.6 | schematic | 79.97 |
| model_sfdr | <= 3 | no value in this run | dB | | | |
| sfdr_stretch | >= 66 (stretch) | 86.76 at ss_hot | dB | tt: 104.2, ss_cold: 95.27, ss_hot: 86.76, ff_cold: 108.4, ff_hot: 94.72 | schematic | 20.76 |
| sndr_model | >= 58 (stretch) | no value in this run | dB | | | |
| stage1_cm_stability | >= 45 | 115 at ss_hot | deg | tt: 116.7, ss_cold: 117, ss_hot: 115, ff_cold: 117.5, ff_hot: 126.4 | schematic | 70 |
| replica_stability | >= 45 | 88.79 at ff_cold | deg | tt: 89.83, ss_cold: 90.66, ss_hot: 90.77, ff_cold: 88.79, ff_hot: 88.93 | schematic | 43.79 |
| startup_working_current | <= 10 | 3.142 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0.9028, tt tramp=0.001: 0.9028, ss_cold tramp=1e-06: 0.4378, ss_cold tramp=0.001: 0.4378, ss_hot tramp=1e-06: 0.293, ss_hot tramp=0.001: 0.293, ff_cold tramp=1e-06: 1.289, ff_cold tramp=0.001: 1.289, ff_hot tramp=1e-06: 3.142, ff_hot tramp=0.001: 3.142 | schematic | 6.858 |
| vddl_static_drop | >= 30 | 46.69 at ss_hot | mV | tt: 51.97, ss_cold: 46.76, ss_hot: 46.69, ff_cold: 57.29, ff_hot: 57.57 | schematic | 16.69 |
| output_valid | >= 1.5 | 2.427 at ff_cold | ns | tt: 3.233, ss_cold: 4.98, ss_hot: 4.404, ff_cold: 2.427, ff_hot: 2.428 | schematic | 0.9266 |
| sampling_sensitivity | <= 8 | 0.8312 at ss_cold | ps/mV | tt: 0.3447, ss_cold: 0.8312, ss_hot: 0.619, ff_cold: 0.1542, ff_hot: 0.1012 | schematic | 7.169 |
| p1d_after_p1 | >= 0.3 | 0.5273 at ff_hot | ns | tt: 0.7552, ss_cold: 1.223, ss_hot: 1.12, ff_cold: 0.5293, ff_hot: 0.5273 | schematic | 0.2273 |
| p1d_after_p1_max | <= 1.5 | 1.283 at ss_cold | ns | tt: 0.7768, ss_cold: 1.283, ss_hot: 1.161, ff_cold: 0.5407, ff_hot: 0.5362 | schematic | 0.2166 |
| gap_p1d_p2 | >= 1 | 1.346 at ff_cold | ns | tt: 1.979, ss_cold: 3.442, ss_hot: 3.013, ff_cold: 1.346, ff_hot: 1.376 | schematic | 0.3461 |
| gap_p1d_p2_max | <= 4 | 3.631 at ss_cold | ns | tt: 2.033, ss_cold: 3.631, ss_hot: 3.129, ff_cold: 1.371, ff_hot: 1.395 | schematic | 0.3688 |
| gap_p2_p1 | >= 1 | 1.25 at ff_cold | ns | tt: 1.835, ss_cold: 3.18, ss_hot: 2.806, ff_cold: 1.25, ff_hot: 1.293 | schematic | 0.2503 |
| gap_p2_p1_max | <= 4 | 3.353 at ss_cold | ns | tt: 1.885, ss_cold: 3.353, ss_hot: 2.916, ff_cold: 1.274, ff_hot: 1.312 | schematic | 0.6467 |
| gate_edge_fastest | >= 0.2 | 0.2472 at ff_cold | ns | tt: 0.3316, ss_cold: 0.4474, ss_hot: 0.4487, ff_cold: 0.2472, ff_hot: 0.2588 | schematic | 0.04718 |
| gate_edge_slowest | <= 1 | 0.8995 at ss_cold | ns | tt: 0.6385, ss_cold: 0.8995, ss_hot: 0.8787, ff_cold: 0.4816, ff_hot: 0.5066 | schematic | 0.1005 |
| core_device_voltage | <= 1.32 | 1.29 at ff_hot | V | tt: 1.173, ss_cold: 1.07, ff_hot: 1.29 | layout | 0.0295 |
| lu_b_margin | >= 0 | 11.07 at ff_hot | um | tt: 11.07, ss_cold: 11.07, ff_hot: 11.07 | layout | 11.07 |
| wide_space_margin | >= 0 | 0.06 at ff_hot | um | tt: 0.06, ss_cold: 0.06, ff_hot: 0.06 | layout | 0.06 |

Netlists of build/signoff/abish: extracted abish_core; schematic abish_bias, abish_clkgen, abish_cmfb, abish_ota.
Netlists of build/signoff/abish_core: extracted abish_core; schematic none.

Interface timing (the `timing` bench, whole channel with the extracted core, DC +FS input):
- sampling instant: p1's mid-fall 0.49 ns (ff_cold) to 0.82 ns (ss_cold) after clk's mid-rise;
  it moves by 0.10 to 0.83 ps per mV of VDD (row sampling_sensitivity, at most 8 ps/mV);
- output valid: the held differential output stays within 0.1 mV of its value at clk's mid-fall
  until 2.43 ns (ff_cold, ff_hot) to 4.98 ns (ss_cold) after it (row output_valid, at least 1.5
  ns); then S4's turn-off, with p2 falling 2.19 to 4.34 ns after clk's mid-fall, moves it. The
  next stage samples on clk's falling edge. The bench reads the +FS level; the turn-off's
  disturbance is largest at full scale;
- the phase budgets (rows p1d_after_p1 to gate_edge_slowest) are met at every corner; from
  their figures and clk's 100 ns halves, track (p1 high) lasts about 96 ns and hold (p2 high)
  about 99 ns at tt;
- input kickback: at each p1d fall the input switch draws 0.098 to 0.113 pC from the + source
  and 0.081 to 0.088 pC from the - source (0.80 / 0.30 V behind 500 ohm), and the input node
  dips by 43 mV (ss_cold) to 103 mV (ff_cold) for about 0.5 ns. Before XM9 was narrowed
  (docs/failures.md F18) these were 0.54 to 0.73 pC and 233 to 460 mV.
- vddl sags by 101 to 161 mV at each clk edge while the bootstraps recharge Cb from it; its
  1 kohm x 10 pF rail filter has a 10 ns time constant against 100 ns between edges.

Worst device voltage: 1.2921 V (|Vgs| of xdut.xclk.xmyn, the clock generator's y inverter, at
ff_cold, `stress`); in the core 1.2905 V (|Vgd| and |Vgs| of two extracted devices of an S4
bootstrap at ff_hot, `stress` and `core_stress`), against 1.32 V. The channel's planted fault
(the OTA's summing nodes swapped, tests/faults/swapped_summing_nodes.patch) fails function_tt:
caught (check faults: pass). The core's planted layout fault (a Via4 left out under each Cb,
tests/faults/layout_missing_cb_via.patch, drawn by `make layout` in the fault's copy) fails LVS:
caught (check faults: pass).

Drawn core: DRC 0 errors, LVS match, extraction (signoff's drc, lvs, pex checks in the same run);
area 19682 um2 (signoff's figure; the script's bounding box is 147.8 x 134.1 um); layout/rules.py
on the GDS: every N+ area within 8.93 um of a substrate tie (LU.b margin 11.07 um against 20 um),
the closest line beside a wide line 0.06 um over its rule.

![abish_core as drawn by layout/core.py](docs/layout.png)

The core: one bootstrap cell drawn once and placed four times (input switches outside, S4
switches inside, the N pair mirrored about the centre line), each under its own 30 x 30 um Cb
with a P+ guard ring; the 2 x 4 Cs units common-centroid (ABBA / BAAB) in a ring of dummy units,
x on TopMetal2 and plate a on Metal3/Metal4 beneath; S3 beside the array centre with S5 below
it; substrate ties along every row. Extracted, x carries 57.2 fF (xp) and 56.8 fF (xn) to
ground and 17 fF between them (summed from the extracted netlist, once, while drawing).

Outside CI, recorded (failures too):
- crossings: 55 runs of the block benches and of the channel's track, step, stress and timing
  benches at the crossings of the specification's ranges; all met but the OTA's DC gain budget
  at fast, hot, 1.08 V (60.3 dB against 68 dB at the swing ends; not a row), docs/crossings.md;
- settling over mismatch: `signoff sim signoff/abish.toml step --corner ss_cold --samples 8`,
  extracted core: 0.0024 to 0.0039 mV, all 8 seeds met (0.76 to 0.83 mV, all failed, before the
  OTA's stage-1 reset, docs/failures.md F15);
- supply ripple: `make ripple`, 10 mV of 1 MHz ripple on VDD: SFDR 70.3 dB at ss_cold and 81.7
  dB at tt (95.3 and 104.2 dB without ripple in the CI run), docs/ripple.md: the row's 62 dB is
  met, the plan's 70 dB design budget only just;
- extracted against schematic run time: `signoff sim` of sine at tt and of the offset bench at
  ss_cold (nominal), one thread each, extracted and `--schematic` side by side (2026-12-25):
  sine 286 s against 233 s (1.23), offset 93 s against 79 s (1.18).

Budgets of the plan that are missed (no limit row; the rows they feed are met):
- bias line sensitivity 12.6 %/V at ss_hot and 11.6 %/V at ff_hot against 10 %/V (startup
  bench of the CI run, printed beside its row);
- OTA DC gain at the swing ends 60.3 dB at the fast, hot, 1.08 V crossing and 62.9 dB at ff_hot
  against 68 dB (benches/blocks/ota_ac.sp; docs/crossings.md and the first cut's block run): the
  SFDR row, which this budget serves, reads 86.8 dB at its worst corner; OTA slew 41 V/us
  differential (about 20 V/us a side) at ss_cold against 40 V/us a side (first cut's block run);
- CMFB switch Ron near 0.55 V at ss_cold far above 20 kohm (docs/failures.md F2): the CMFB
  converges more slowly, the settling row is met;
- bootstrap device voltage in its block bench (ideal 50 ohm clock) 1.307 to 1.312 V against the
  1.30 V it was sized to (cells/abish_bootstrap.sp); in the channel the core stays at 1.2905 V.

Switches (block bench benches/blocks/switch_ron.sp, on vddl as the clock generator makes it,
not an ideal VDD - 40 mV): at the crossings (docs/crossings.md) the bootstrapped switch reads
25.6 to 58.5 ohm over 0.3 to 0.8 V (spread 2.9 to 11.5 ohm), S4 at most 61.3 ohm, S3 79.7 to
233 ohm, S5 at most 1.64 kohm, and the sampling time constant 1.22 to 1.58 ns; at ss_hot, the
Ron budget's corner, the bootstrapped switch reads at most 61.6 ohm (`signoff sim`, 2026-12-25).

Run time (the same CI run, 8 cores): 1514 s wall in all; abish's spec check 1395 s
(85 runs, 156.1 CPU-minutes), abish_core's whole run beside it (check spec 248
s, DRC 19 s, LVS 12 s, extraction 12 s). One sine run 312 to 388 s, over its 360 s budget at
ss_cold and ff_cold with eight runs sharing the machine (a lone sine run at tt took 286 s,
above); an offset seed 140 to 155 s, over its 90 s budget on the extracted core; a core_stress
run 63 to 123 s. The planted faults took 96 s (channel) and 2 s (core).

signoff's notes on that run, beside the verdict: the `loop` bench's operating point converged
only by ngspice's transient fallback ("a node may float or be unsettled"); its phase margins
are the table's stability rows, and the operating point was not examined further here.

## Commands

Two commands, each of which first sets up a fresh machine (`make setup`: Debian and Python
packages; ngspice, KLayout's Python module, the kit under $PDK_ROOT and `signoff` come with the
machine and are checked):

    make channel

runs the main job, the whole channel at typical (drawing the core first, `make layout`): the sine
bench prints its SFDR and supply current, then its 64 held samples.

    make test

passes the tests: the pytest cases of the product code and the layout rules, the drawn core
(`make layout`), then `signoff run` on both configurations in signoff/ side by side (abish, the
channel; abish_core, the drawn core), then the list of what is not met or not built yet
(signoff/pending). `.ci/run` calls it and prints the wall time and the run times.

The project needs `signoff`, the sign-off command installed on the machine: it runs the benches
at every corner, the drawn core's DRC, LVS and extraction, and the planted faults, and holds each
figure to the specification. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's
ranges, docs/crossings.md), `make ripple` (the sine record with 10 mV of 1 MHz ripple on VDD,
docs/ripple.md), `make model-all` (the model bench at all five corners, docs/model.md),
`make datasheet` (the datasheet's plots and figures, docs/datasheet/, from the folders of the
last `make signoff` or `make test`), `make layout-png` (docs/layout.png).

## Layout of the repository

- cells/: one hand-written SPICE subcircuit a block; sizes carry their reasons beside them.
- layout/: core.py draws abish_core (klayout.db and the kit's PCells), rules.py measures LU.b
  and the wide-metal spacing on it, png.py renders docs/layout.png.
- benches/: the channel's ngspice decks (track, sine, step, offset, startup, stress, loop,
  timing, core_stress, ripple), benches/fixture.sp (supply ramp, source impedance, clock
  resistor, next-stage loads), benches/inner_loops.py (the OTA's inner loops);
  benches/blocks/: the block benches; benches/crossings.toml and ripple.toml: configurations
  outside CI; benches/model.py, the model bench (a command bench), with its block simulations
  in benches/model_blocks.py and their decks in benches/model/.
- abish/: product code called by the benches' post scripts (FFT, settling, offset, device
  stress, clock-phase timing, waveform readers) and the error and noise model (model.py); tests/: their pytest cases, inputs in
  tests/cases/ (written by tests/cases/make_cases.py), the planted faults in tests/faults/.
- signoff/: abish.limits.toml and abish_core.limits.toml (equal copies of the locked limits),
  abish.toml and abish_core.toml (benches, cells, faults, the project's own rows), pending.
- docs/: failures.md (each design failure met, its cause and fix), review.md (the review
  table), crossings.md, ripple.md, results.py (types the results table), layout.png.
