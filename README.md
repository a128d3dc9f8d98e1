# ABISH: fully differential bootstrapped track-and-hold, IHP SG13G2

ABISH is the track-and-hold in front of the 10-bit housekeeping ADC of a power-management chip:
it samples battery, rail and die-temperature channels at 5 MS/s with 62 dB SFDR, from a 1.08 to
1.32 V core supply over -40 to 125 C, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). Its input
is a 1.0 Vppd differential signal around 0.55 V through 500 ohm per side; its output is the held
differential voltage, loaded by the next stage's 1 pF per side. The sampling switches are
Abo-Gray bootstrapped NMOS switches with their protection devices, so that no gate-source,
gate-drain or drain-source voltage exceeds 1.32 V at any corner.

State: first cut. The whole channel is transistors and works at every corner on the schematic;
the Python model, the drawn core and the datasheet are not built yet (signoff/pending).

## Block diagram

```
            500 R   +-------------- abish_core ---------------+
 vinp o----/\/\---->| bootstrap -- a+ --||Cs-- x+ --+          |     +-------+
                    |  (p1d)       |           (p1)  S3->vcmi |---->|inn    |
                    |   bootstrap S4 (p2) <--- voutp          |     |  OTA  |--+--> voutp --|| 1 pF
 vinn o----/\/\---->| bootstrap -- a- --||Cs-- x- --+          |---->|inp    |--+--> voutn --|| 1 pF
                    |  (p1d)       |           (p1)  S3->vcmi |     +-------+
                    |   bootstrap S4 (p2) <--- voutn          |         ^ cmfb
                    |   S5 (p1): voutp <-> voutn              |   abish_cmfb (p1, p2)
                    +--------------------------------------------+
 clk o--> abish_clkgen --> p1, p1d, p2, complements, vddl   abish_bias --> ibias, vcmi, vocm
```

Track (clk low; p1, p1d high): each Cs holds the input on plate a and vcmi = VDD/4 on plate x.
p1 falls first, so S3 fixes the charge on x before the input switch opens (bottom-plate
sampling); p1d falls later. Hold (p2 high): S4, a second bootstrapped switch, flips plate a
onto the OTA output, and the OTA drives x to virtual ground: the output is the sampled input.
The clock logic and bootstrap charging run from vddl, a local rail 4 % below VDD.

| cell | file | job |
|---|---|---|
| abish_th | cells/abish_th.sp | channel top, included by every deck |
| abish_core | cells/abish_core.sp | four bootstrapped switches (cells/abish_bootstrap.sp), Cs = 4 x 0.5 pF MIM units a side, S3, S5 |
| abish_ota | cells/abish_ota.sp | two-stage Miller OTA, PMOS input pair, nulling resistors, vbcm replica |
| abish_cmfb | cells/abish_cmfb.sp | switched-capacitor common-mode feedback |
| abish_bias | cells/abish_bias.sp | beta multiplier on rppd with static start-up; vcmi, vocm |
| abish_clkgen | cells/abish_clkgen.sp | non-overlapping phases p1, p1d, p2 and complements; vddl |

## Results

Every figure below is from the schematic (no layout is drawn yet) and from one run: `.ci/run`
on a clean clone, 2026-12-25, of the circuits and benches of the commit that wrote this table,
which ran `signoff run signoff/abish.toml` (verdict SIGNOFF OPEN: only the model's two rows are
open). Its report is build/signoff/abish/spec/table.md and values.csv.

| row | limit | worst figure | unit | every corner | from |
|---|---|---|---|---|---|
| function_tt | <= 5 | 0.1308 at tt | mV | tt: 0.1308 | schematic |
| function | <= 5 | 0.7132 at ss_hot | mV | tt: 0.1308, ss_cold: 0.4414, ss_hot: 0.7132, ff_cold: 0.2999, ff_hot: 0.2852 | schematic |
| sfdr | >= 62 | 79.98 at ff_cold | dB | tt: 100.7, ss_cold: 87.11, ss_hot: 80.97, ff_cold: 79.98, ff_hot: 90.31 | schematic |
| settling | <= 0.5 | 0.0448 at ss_cold | mV | tt: 0.0075, ss_cold: 0.0448, ss_hot: 0.0188, ff_cold: 0.0012, ff_hot: 0.002 | schematic |
| offset | 3 sigma within +-9 | mean -0.05, sigma 0.69: -2.11 to +2.02 (mean -+ 3 sigma) | mV | ss_cold, 40 seeds (seed spread -1.63 to +1.24) | schematic |
| startup | <= 5 | 2.418 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.9092, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.446, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.418 | schematic |
| supply_current | <= 1.2 | 0.6804 at tt | mA | tt: 0.6804 | schematic |
| device_voltage | <= 1.32 | 1.3 at ff_hot | V | tt: 1.183, ss_cold: 1.071, ss_hot: 1.076, ff_cold: 1.296, ff_hot: 1.3 | schematic |
| stability | >= 60 | 96.27 at ff_hot | deg | tt: 106.2, ss_cold: 109.3, ss_hot: 108.9, ff_cold: 103.6, ff_hot: 96.27 | schematic |
| cm_stability | >= 45 | 124 at ff_cold | deg | tt: 126.3, ss_cold: 127.2, ss_hot: 132.1, ff_cold: 124, ff_hot: 143.8 | schematic |
| sfdr_stretch | >= 66 (stretch) | 79.98 at ff_cold | dB | tt: 100.7, ss_cold: 87.11, ss_hot: 80.97, ff_cold: 79.98, ff_hot: 90.31 | schematic |
| startup_working_current | <= 10 (project row) | 3.142 at ff_hot tramp=1e-06 | % | tt tramp=1e-06: 0.9028, tt tramp=0.001: 0.9028, ss_cold tramp=1e-06: 0.4378, ss_cold tramp=0.001: 0.4378, ss_hot tramp=1e-06: 0.293, ss_hot tramp=0.001: 0.293, ff_cold tramp=1e-06: 1.29, ff_cold tramp=0.001: 1.289, ff_hot tramp=1e-06: 3.142, ff_hot tramp=0.001: 3.142 | schematic |
| vddl_static_drop | >= 30 (project row) | 46.69 at ss_hot | mV | tt: 51.97, ss_cold: 46.76, ss_hot: 46.69, ff_cold: 57.29, ff_hot: 57.47 | schematic |
| noise | <= 200 at ss_hot | not measured: the model bench is not built | uVrms | | signoff/pending |
| model_sfdr | <= 3 at tt | not measured: the model bench is not built | dB | | signoff/pending |
| sndr_model | >= 58 (stretch) | not measured: the model bench is not built | dB | | signoff/pending |

Worst device voltage (abish.stress on the same run): 1.3005 V, Vgs of the clock input's keeper
xdut.xclk.xmkp at ff_hot; 1.2955 V, Vgd of the delay inverter xdut.xcore.xs4n.xmd1n in an S4
bootstrap at ff_cold. The planted fault (OTA summing nodes swapped) fails function_tt: caught.

Budgets of the plan that the same run or a block bench shows missed (no limit row):
- bias line sensitivity 12.6 %/V at ss_hot and 11.6 %/V at ff_hot against 10 %/V (startup
  bench, printed beside its row);
- clock generator alone (its bench in signoff run, with the loads estimated before the channel
  was assembled: 60 fF on p1): p1 to p1d 1.75 ns at ss_cold against 1.5 ns; fastest edge 0.07 to
  0.15 ns against 0.2 ns, because the p1 drivers are sized for the channel's 0.5 pF; vddl 63 to
  64 mV below VDD at 1.32 V while running, against 60 mV;
- OTA slew 41 V/us differential (about 20 V/us a side) at ss_cold against 40 V/us a side, and DC
  gain 62.9 dB at ff_hot and 65.6 dB at ss_hot against 68 dB (OTA block bench, first cut, before
  the CMFB switches were resized);
- CMFB switch Ron near 0.55 V at ss_cold far above 20 kohm (docs/failures.md F2).

Switches, block bench benches/blocks/switch_ron.sp (`signoff sim` on a private configuration
listing abish_core; vddl = VDD - 40 mV): bootstrapped switch Ron 46 to 58 ohm at ss_cold and 54
to 63 ohm at ss_hot over 0.3 to 0.8 V (spread 12 and 10 ohm); S4 at most 61 and 66 ohm; S3 233
and 205 ohm; S5 at most 1.65 and 1.35 kohm; sampling time constant 1.58 and 1.54 ns.

Run time (the same CI run, 8 cores): 1103 s wall in all; spec check 996 s (80 runs, 127
CPU-minutes), fault 100 s. One sine run 266 to 308 s (budget 360); track 120 to 126 s and an
offset seed up to 124 s, over their 90 s budget with eight runs sharing the machine.

## Commands

Two commands, each of which first sets up a fresh machine (`make setup`: Debian and Python
packages; ngspice, the kit under $PDK_ROOT and `signoff` come with the machine and are checked):

    make channel

runs the main job, the whole channel at typical: the sine bench prints its SFDR and supply
current, then its 64 held samples.

    make test

passes the tests: the pytest cases of the product code, then `signoff run` on every
configuration in signoff/, then the list of what is not met or not built yet (signoff/pending).
`.ci/run` calls it and prints the wall time and the run times.

The project needs `signoff`, the sign-off command installed on the machine: it runs the benches
at every corner and holds each figure to the specification. Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list; that is where this first cut stands.

## Layout of the repository

- cells/: one hand-written SPICE subcircuit a block; sizes carry their reasons beside them.
- benches/: the channel's ngspice decks (track, sine, step, offset, startup, stress, loop) and
  benches/fixture.sp (supply ramp, source impedance, clock resistor, next-stage loads);
  benches/blocks/: the block benches used while designing each block.
- abish/: product code called by the benches' post scripts (FFT, settling, offset, device
  stress, waveform readers); tests/: their pytest cases, inputs in tests/cases/ (written by
  tests/cases/make_cases.py), the planted fault in tests/faults/.
- signoff/: abish.limits.toml (an equal copy of the locked limits), abish.toml (benches,
  cells, the fault, the project's own row), pending (what is not met or not built).
- docs/failures.md: each design failure met, its cause and fix; docs/review.md: the review
  table.
