# ABISH: fully differential bootstrapped track-and-hold, IHP SG13G2

ABISH is the track-and-hold in front of the 10-bit housekeeping ADC of a power-management chip:
it samples battery, rail and die-temperature channels at 5 MS/s with 62 dB SFDR, from a 1.08 to
1.32 V core supply over -40 to 125 C, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). Its input
is a 1.0 Vppd differential signal around 0.55 V through 500 ohm per side; its output is the held
differential voltage, loaded by the next stage's 1 pF per side, valid on clk's falling edge. The
sampling switches are Abo-Gray bootstrapped NMOS switches with their protection devices, so that
no gate-source, gate-drain or drain-source voltage exceeds 1.32 V at any corner.

State: every row of the specification is met at the five named corners with the core drawn and
extracted (layout/core.py; the other blocks on their schematics), and SFDR also at fast devices,
1.08 V, 125 C on 10 mismatch samples; the Python error and noise model (abish/model.py) makes the
noise rows. The clock may stop in either phase for any time, the
supply may fall to 0 with the inputs and the clock applied, and the clock may run before the
supply. The datasheet is docs/datasheet.md, every corner's figure docs/results.md. Not built yet
(signoff/pending): the input mux, its sequencer logic and the second sample rate.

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
                    +-----------------------------------------------+   abish_cmfb (p1, p2; keeper in track)
 clk o--> abish_rx --ck--> abish_clkgen (idle, supply-collapse) --> p1, p1d, p2, complements, vddl
                                                abish_bias --> ibias, vcmi, vocm
```

Track (clk low): each Cs holds the input on plate a and vcmi on plate x; p1 falls before p1d
(bottom-plate sampling). Hold (p2): S4 flips plate a onto the OTA output and the OTA drives x to
virtual ground. A clock held high past the idle time (2.4 to 4.5 us) returns the channel to track;
a collapsing supply holds every phase off. Clock logic and bootstrap charging run from vddl,
about 4.3 % below VDD.

| cell (cells/) | ports | job |
|---|---|---|
| abish_th | vinp vinn voutp voutn clk vdd vss | channel top; wire-load estimates between blocks |
| abish_core | vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss | four bootstraps (abish_bootstrap), Cs 4 x 0.5 pF a side, S3, S5; drawn by layout/core.py |
| abish_ota | inp inn outp outn cmfb vbcm ibias p1 vdd vss | two-stage Miller OTA, stage-1 reset on p1 |
| abish_cmfb | outp outn cmfb vocm vbcm ibias p1 p1b p2 p2b vdd vss | SC common-mode feedback, keeper for a stopped clock |
| abish_bias | ibias vcmi vocm vdd vss | beta multiplier, vcmi, vocm |
| abish_rx | pin ck vddl vdd vss | clock receiver onto vddl, no static current, safe before the supply |
| abish_clkgen | ck p1 p1b p1d p1db p2 p2b vddl vdd vss | phases, vddl, idle and supply-collapse detectors |

Ports beyond the architecture's list: docs/datasheet.md ("What it is").

## Results

Every figure in this section comes from one run: `.ci/run` on a clean clone of commit 8c2ead4
(2026-12-27, 3252 s wall, 8 cores, exit 0), which ran `signoff run signoff/abish.toml` (verdict
SIGNOFF OPEN: every row met at its corners; of the three planted faults, one is a listed miss, see
Open items) and `signoff run signoff/abish_core.toml` (verdict SIGNOFF PASS). The table is typed
from their values.csv by `python3 docs/results.py --short` (docs/results.md has every corner's
figure). The loop benches read Tian's current ratio as (1 - i)/i, each bench's lines run on a
loop of known margin by tests/test_loop_formula.py (docs/failures.md F47). The commits after
8c2ead4 change documents, signoff/pending, comments of benches/loop.sp and, in eaedeca, the code
of tests/test_loop_formula.py (its assertions unchanged; pytest passes).

Source: every row simulates the drawn core extracted and the other blocks on their schematics
(signoff's "schematic") but the last three (abish_core's: the extracted core alone, "layout");
noise, noise_fast, model_sfdr and sndr_model come from the model. Rows below sndr_model are the
project's own; sfdr_ff_low_supply and its mismatch row hold the specification's SFDR at fast
devices, 1.08 V, 125 C (the mismatch row on 10 samples, its worst shown).

| row | limit | worst figure | unit | worst margin |
|---|---|---|---|---|
| function_tt | <= 5 | 0.2621 at tt | mV | 4.738 |
| function | <= 5 | 0.6712 at ff_hot | mV | 4.329 |
| sfdr | >= 62 | 85.71 at ss_hot | dB | 23.71 |
| settling | <= 0.5 | 0.0061 at ss_hot | mV | 0.4939 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.055, sigma 0.789: -2.312 to +2.421 | mV | 6.579 |
| startup | <= 5 | 2.364 at ff_hot tramp=0.001 | % | 2.636 |
| noise | <= 200 | 149.1 at ss_hot | uVrms | 50.92 |
| supply_current | <= 1.2 | 0.5379 at tt | mA | 0.6621 |
| device_voltage | <= 1.32 | 1.29 at ff_cold | V | 0.0301 |
| stability | >= 60 | 70.25 at ff_cold | deg | 10.25 |
| cm_stability | >= 45 | 99.16 at ff_cold | deg | 54.16 |
| model_sfdr | <= 3 | 1.163 at tt | dB | 1.837 |
| sfdr_stretch | >= 66 (stretch) | 85.71 at ss_hot | dB | 19.71 |
| sndr_model | >= 58 (stretch) | 67.42 at ss_hot | dB | 9.424 |
| sfdr_ff_low_supply | >= 62 | 75.26 at ff_hot vdd=1.08 | dB | 13.26 |
| sfdr_ff_low_supply_mismatch | >= 62 | 73.92 at ff_hot vdd=1.08 sample 3 | dB | 11.92 |
| device_voltage_budget | <= 1.3 | 1.29 at ff_cold | V | 0.0101 |
| device_voltage_budget_clocked | <= 1.3 | 1.289 at ff_cold clkup=0 | V | 0.0108 |
| cm_stability_track | >= 45 | 85.54 at ff_cold trk=1 | deg | 40.54 |
| stage1_cm_stability | >= 45 | 76.85 at ff_hot | deg | 31.85 |
| replica_stability | >= 45 | 90.34 at ff_cold | deg | 45.34 |
| stage1_cm_stability_track | >= 45 | 79.71 at ff_hot trk=1 | deg | 34.71 |
| replica_stability_track | >= 45 | 89.83 at ff_cold trk=1 | deg | 44.83 |
| startup_working_current | <= 10 | 3.359 at ff_hot tramp=0.001 | % | 6.641 |
| vddl_static_drop | >= 30 | 46.63 at ss_cold | mV | 16.63 |
| output_valid | >= 1.5 | 3.611 at ff_cold | ns | 2.111 |
| sampling_sensitivity | <= 8 | 2.083 at ss_cold | ps/mV | 5.917 |
| swing_function_low_clock | <= 5 | 0.596 at ff_hot vclk=1.08 | mV | 4.404 |
| swing_function_high_clock | <= 5 | 0.1278 at ss_cold vclk=1.32 | mV | 4.872 |
| swing_sampling_sensitivity_low_clock | <= 8 | 0.2732 at ff_hot vclk=1.08 | ps/mV | 7.727 |
| swing_sampling_sensitivity_high_clock | <= 8 | 2.169 at ss_cold vclk=1.32 | ps/mV | 5.831 |
| p1d_after_p1 | >= 0.3 | 0.5335 at ff_hot | ns | 0.2335 |
| p1d_after_p1_max | <= 1.5 | 1.306 at ss_cold | ns | 0.1944 |
| gap_p1d_p2 | >= 1 | 1.365 at ff_cold | ns | 0.365 |
| gap_p1d_p2_max | <= 4 | 3.693 at ss_cold | ns | 0.3069 |
| gap_p2_p1 | >= 1 | 1.371 at ff_cold | ns | 0.3713 |
| gap_p2_p1_max | <= 4 | 3.621 at ss_cold | ns | 0.3789 |
| gate_edge_fastest | >= 0.2 | 0.2489 at ff_cold | ns | 0.04888 |
| gate_edge_slowest | <= 1 | 0.9031 at ss_cold | ns | 0.09693 |
| noise_fast | <= 200 | 173.8 at ff_hot | uVrms | 26.2 |
| restart | <= 0.5 | 0.0633 at ff_hot | mV | 0.4367 |
| restart_device_voltage | <= 1.3 | 1.285 at ff_hot | V | 0.015 |
| core_device_voltage | <= 1.32 | 1.285 at ff_hot | V | 0.035 |
| lu_b_margin | >= 0 | 11.07 at ff_hot | um | 11.07 |
| wide_space_margin | >= 0 | 0.06 at ff_hot | um | 0.06 |

Run time, CPU-minutes of spec runs by bench (.ci/run's count). Before: the CI run of f7258b4;
after: the run above, on the same kind of machine (no other job ran beside it).

| bench | runs | CPU-minutes before | CPU-minutes after |
|---|---|---|---|
| sine | 16 | 202.6 (the five corners 82.8, ff at 1.08 V and its 10 samples 119.8) | 155.9 (51.0, 104.9) |
| offset | 40 | 68.7 | 49.3 |
| stress | 10 | 42.1 | 37.1 |
| model | 3 | 35.4 | 30.8 |
| restart | 3 | 16.8 | 16.8 |
| track | 5 | 25.8 | 15.7 |
| step | 5 | 23.7 | 14.5 |
| timing | 5 | 11.6 | 11.6 |
| clkgen | 5 | 9.7 | 9.3 |
| loop | 10 | 4.8 | 6.3 |
| timing_swing | 2 | 5.9 | 5.5 |
| inner_loops | 10 | 5.5 | 3.9 |
| startup | 10 | 1.1 | 1.1 |
| all spec runs of abish | 124 | 453.8 | 357.7 |

Both are far over the review's 25 minutes and 150 CPU-minutes and the architecture's 200
(signoff/pending, ci_time); docs/results.md has the details.

## Pins

| pin | level | notes |
|---|---|---|
| vinp, vinn | 0.30 to 0.80 V a side (1.0 Vppd differential around 0.55 V), through the source's 500 ohm | each p1d fall draws about 0.1 pC a side |
| voutp, voutn | common mode VDD/2; held differential = sampled input | 1 pF a side (the next stage); valid from the end of the hold until the output-valid time after clk's fall |
| clk | 0 to 1.32 V at any VDD, also while VDD is 0; VIH 0.33 to 0.41 V, VIL 0.25 to 0.30 V | low = track, high = hold; 5 MHz; no static current with the supply up (1.2 to 4.2 uA into the chip while high with VDD = 0); held high past the idle time, the channel returns to track |
| vdd | 1.08 to 1.32 V | one supply; may fall to 0 with the inputs and clock applied (a detector holds the phases off) |
| vss | 0 V | |

Levels, timing and the power events in full: docs/datasheet.md ("Pins", "Interface timing").

## Open items

signoff/pending lists each, with its reason; CI prints it.
- Not built (the specification's later work): the input mux with its zero channel, the
  sequencer logic abish_seq with its bench and flow, the second sample rate.
- abish:faults:ota_cc_cut: the planted Cc fault no longer fails the noise row at ss_hot (172.0
  against 200 uVrms) now that the hold decks hold S4's Cb at its level (docs/failures.md F43); it
  fails noise_fast at ff_hot (201.3 uVrms). This row makes abish's verdict SIGNOFF OPEN.
- sim_step (V6): with a 10 ns largest step (5 ns at ff_hot's idle flip, F46), or ngspice's
  default options, ngspice can stop ("timestep too small": a Newton iterate turning NaN; F40).
  Every CI run uses `.options method=gear reltol=1e-4 abstol=1e-13` and 1 ns (2 ns for long
  clock stops).
- loop_op_ff_hot (V2): at ff_hot the loop decks' hold point has its output CM 60 mV above the
  transient hold (the stability rows there, 70.5 and 102.4 deg, are read on it): cmfb's DC path
  in those decks carries the CMFB keeper's leakage in hold (F36, F43).
- power_cycle_first_sample, pok_trip_mismatch (V3): the first sample after a power cycle is the
  channel's wake-up; the detector's trip under mismatch sits 63 mV under 1.08 V (F44).
- ci_time: CI took 3252 s and 357.7 CPU-minutes of spec runs against the review's 25 min and 150
  (the architecture's cap 200), on a machine about 2.2 times slower than that of the run of
  e60160f (1570 s, 147.6), with 11 more sine runs for the SFDR rows at ff, 1.08 V, 125 C.
- With later work, no pending row: the held common mode's drift over a long hold (V5) and the
  SFDR margin (V7).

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
(signoff/pending). `.ci/run` calls it and prints the wall time and the run times by bench.

The project needs `signoff`, the sign-off command installed on the machine: it runs the benches
at every corner, the drawn core's DRC, LVS and extraction, and the planted faults, and holds each
figure to the specification. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list; it is not signed off.

Outside CI (each writes its page under docs/): `make wake` (docs/wake.md), `make power` (the
power cycle, docs/power.md), `make model-all` (docs/model.md), `make idle-long` (docs/idle.md),
`make crossings`, `make ripple`, `make datasheet` (docs/datasheet/), `make layout-png`.

## Repository

cells/ (one hand-written SPICE subcircuit a block), layout/ (core.py draws abish_core with
klayout.db and the kit's PCells; rules.py measures LU.b and the wide-metal spacing), benches/
(the channel's ngspice decks, benches/fixture.sp and stress_drive.sp, the model bench and its
block decks, block benches in benches/blocks/, configurations outside CI), abish/ (product code:
FFT, settling, offset, device stress, clock-phase timing, waveform readers, the error and noise
model), tests/ (pytest cases, inputs in tests/cases/, planted faults in tests/faults/), signoff/
(the locked limits' copies, the configurations, pending), docs/ (datasheet.md, results.md,
failures.md, review.md and the pages made outside CI).
