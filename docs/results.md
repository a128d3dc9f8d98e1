# ABISH: results in detail

The CI run that the README names: `.ci/run` on a clean clone of commit 8c2ead4 (2026-12-27,
3252 s wall, 8 cores, exit 0); signoff verdicts SIGNOFF OPEN (abish: every row met; the faults
check open, with its miss on signoff/pending) and SIGNOFF PASS (abish_core). Every row at every
corner, typed by `python3 docs/results.py` from that run's values.csv:

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| function_tt | <= 5 | 0.2621 at tt | mV | tt: 0.2621 | schematic | 4.738 |
| function | <= 5 | 0.6712 at ff_hot | mV | tt: 0.2621, ss_cold: 0.1685, ss_hot: 0.5939, ff_cold: 0.2409, ff_hot: 0.6712 | schematic | 4.329 |
| sfdr | >= 62 | 85.71 at ss_hot | dB | tt: 101.7, ss_cold: 93.53, ss_hot: 85.71, ff_cold: 106.1, ff_hot: 90.85 | schematic | 23.71 |
| settling | <= 0.5 | 0.0061 at ss_hot | mV | tt: 0.0022, ss_cold: 0.0039, ss_hot: 0.0061, ff_cold: 0.0026, ff_hot: 0.0019 | schematic | 0.4939 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.055, sigma 0.789: -2.312 to +2.421 | mV | ss_cold, 3sigma of 40 samples | schematic | 6.579 |
| startup | <= 5 | 2.364 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.8909, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.419, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.364 | schematic | 2.636 |
| noise | <= 200 | 149.1 at ss_hot | uVrms | ss_hot: 149.1 | schematic | 50.92 |
| supply_current | <= 1.2 | 0.5379 at tt | mA | tt: 0.5379 | schematic | 0.6621 |
| device_voltage | <= 1.32 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0301 |
| stability | >= 60 | 70.25 at ff_cold | deg | tt: 72.3, ss_cold: 73.75, ss_hot: 73.61, ff_cold: 70.25, ff_hot: 70.47 | schematic | 10.25 |
| cm_stability | >= 45 | 99.16 at ff_cold | deg | tt: 100.4, ss_cold: 101.5, ss_hot: 102.8, ff_cold: 99.16, ff_hot: 102.4 | schematic | 54.16 |
| model_sfdr | <= 3 | 1.163 at tt | dB | tt: 1.163 | schematic | 1.837 |
| sfdr_stretch | >= 66 (stretch) | 85.71 at ss_hot | dB | tt: 101.7, ss_cold: 93.53, ss_hot: 85.71, ff_cold: 106.1, ff_hot: 90.85 | schematic | 19.71 |
| sndr_model | >= 58 (stretch) | 67.42 at ss_hot | dB | ss_hot: 67.42 | schematic | 9.424 |
| sfdr_ff_low_supply | >= 62 | 75.26 at ff_hot vdd=1.08 | dB | ff_hot vdd=1.08: 75.26 | schematic | 13.26 |
| sfdr_ff_low_supply_mismatch | >= 62 | 73.92 at ff_hot vdd=1.08 sample 3 | dB | ff_hot vdd=1.08 sample 1: 74.97, ff_hot vdd=1.08 sample 2: 75.93, ff_hot vdd=1.08 sample 3: 73.92, ff_hot vdd=1.08 sample 4: 75.49, ff_hot vdd=1.08 sample 5: 75.72, ff_hot vdd=1.08 sample 6: 75.62, ff_hot vdd=1.08 sample 7: 76.04, ff_hot vdd=1.08 sample 8: 75.17, ff_hot vdd=1.08 sample 9: 74.08, ff_hot vdd=1.08 sample 10: 75.7 | schematic | 11.92 |
| device_voltage_budget | <= 1.3 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0101 |
| device_voltage_budget_clocked | <= 1.3 | 1.289 at ff_cold clkup=0 | V | tt clkup=0: 1.177, ss_cold clkup=0: 1.152, ss_hot clkup=0: 1.062, ff_cold clkup=0: 1.289, ff_hot clkup=0: 1.285 | schematic | 0.0108 |
| cm_stability_track | >= 45 | 85.54 at ff_cold trk=1 | deg | tt trk=1: 89.13, ss_cold trk=1: 90.7, ss_hot trk=1: 91.73, ff_cold trk=1: 85.54, ff_hot trk=1: 88.17 | schematic | 40.54 |
| stage1_cm_stability | >= 45 | 76.85 at ff_hot | deg | tt: 81.98, ss_cold: 84.15, ss_hot: 78.8, ff_cold: 82.5, ff_hot: 76.85 | schematic | 31.85 |
| replica_stability | >= 45 | 90.34 at ff_cold | deg | tt: 91.21, ss_cold: 91.19, ss_hot: 92.36, ff_cold: 90.34, ff_hot: 91.12 | schematic | 45.34 |
| stage1_cm_stability_track | >= 45 | 79.71 at ff_hot trk=1 | deg | tt trk=1: 81.62, ss_cold trk=1: 84.49, ss_hot trk=1: 81.67, ff_cold trk=1: 80.25, ff_hot trk=1: 79.71 | schematic | 34.71 |
| replica_stability_track | >= 45 | 89.83 at ff_cold trk=1 | deg | tt trk=1: 90.75, ss_cold trk=1: 90.77, ss_hot trk=1: 91.84, ff_cold trk=1: 89.83, ff_hot trk=1: 90.42 | schematic | 44.83 |
| startup_working_current | <= 10 | 3.359 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 1.089, tt tramp=0.001: 1.089, ss_cold tramp=1e-06: 0.6001, ss_cold tramp=0.001: 0.6001, ss_hot tramp=1e-06: 0.6081, ss_hot tramp=0.001: 0.6081, ff_cold tramp=1e-06: 1.405, ff_cold tramp=0.001: 1.405, ff_hot tramp=1e-06: 3.359, ff_hot tramp=0.001: 3.359 | schematic | 6.641 |
| vddl_static_drop | >= 30 | 46.63 at ss_cold | mV | tt: 51.76, ss_cold: 46.63, ss_hot: 46.64, ff_cold: 56.94, ff_hot: 57.57 | schematic | 16.63 |
| output_valid | >= 1.5 | 3.611 at ff_cold | ns | tt: 4.706, ss_cold: 6.929, ss_hot: 6.398, ff_cold: 3.611, ff_hot: 3.799 | schematic | 2.111 |
| sampling_sensitivity | <= 8 | 2.083 at ss_cold | ps/mV | tt: 0.7256, ss_cold: 2.083, ss_hot: 1.605, ff_cold: 0.3964, ff_hot: 0.3135 | schematic | 5.917 |
| swing_function_low_clock | <= 5 | 0.596 at ff_hot vclk=1.08 | mV | ff_hot vclk=1.08: 0.596 | schematic | 4.404 |
| swing_function_high_clock | <= 5 | 0.1278 at ss_cold vclk=1.32 | mV | ss_cold vclk=1.32: 0.1278 | schematic | 4.872 |
| swing_sampling_sensitivity_low_clock | <= 8 | 0.2732 at ff_hot vclk=1.08 | ps/mV | ff_hot vclk=1.08: 0.2732 | schematic | 7.727 |
| swing_sampling_sensitivity_high_clock | <= 8 | 2.169 at ss_cold vclk=1.32 | ps/mV | ss_cold vclk=1.32: 2.169 | schematic | 5.831 |
| p1d_after_p1 | >= 0.3 | 0.5335 at ff_hot | ns | tt: 0.7643, ss_cold: 1.244, ss_hot: 1.135, ff_cold: 0.5366, ff_hot: 0.5335 | schematic | 0.2335 |
| p1d_after_p1_max | <= 1.5 | 1.306 at ss_cold | ns | tt: 0.7868, ss_cold: 1.306, ss_hot: 1.177, ff_cold: 0.5482, ff_hot: 0.5426 | schematic | 0.1944 |
| gap_p1d_p2 | >= 1 | 1.365 at ff_cold | ns | tt: 2.006, ss_cold: 3.501, ss_hot: 3.054, ff_cold: 1.365, ff_hot: 1.393 | schematic | 0.365 |
| gap_p1d_p2_max | <= 4 | 3.693 at ss_cold | ns | tt: 2.061, ss_cold: 3.693, ss_hot: 3.172, ff_cold: 1.391, ff_hot: 1.414 | schematic | 0.3069 |
| gap_p2_p1 | >= 1 | 1.371 at ff_cold | ns | tt: 1.997, ss_cold: 3.432, ss_hot: 3.055, ff_cold: 1.371, ff_hot: 1.429 | schematic | 0.3713 |
| gap_p2_p1_max | <= 4 | 3.621 at ss_cold | ns | tt: 2.053, ss_cold: 3.621, ss_hot: 3.176, ff_cold: 1.397, ff_hot: 1.451 | schematic | 0.3789 |
| gate_edge_fastest | >= 0.2 | 0.2489 at ff_cold | ns | tt: 0.33, ss_cold: 0.4475, ss_hot: 0.452, ff_cold: 0.2489, ff_hot: 0.26 | schematic | 0.04888 |
| gate_edge_slowest | <= 1 | 0.9031 at ss_cold | ns | tt: 0.6417, ss_cold: 0.9031, ss_hot: 0.8839, ff_cold: 0.4847, ff_hot: 0.5093 | schematic | 0.09693 |
| noise_fast | <= 200 | 173.8 at ff_hot | uVrms | ff_hot: 173.8 | schematic | 26.2 |
| restart | <= 0.5 | 0.0633 at ff_hot | mV | tt: 0.0033, ss_cold: 0.0048, ff_hot: 0.0633 | schematic | 0.4367 |
| restart_device_voltage | <= 1.3 | 1.285 at ff_hot | V | tt: 1.176, ss_cold: 1.105, ff_hot: 1.285 | schematic | 0.015 |
| core_device_voltage | <= 1.32 | 1.285 at ff_hot | V | tt: 1.169, ss_cold: 1.07, ff_hot: 1.285 | layout | 0.035 |
| lu_b_margin | >= 0 | 11.07 at ff_hot | um | tt: 11.07, ss_cold: 11.07, ff_hot: 11.07 | layout | 11.07 |
| wide_space_margin | >= 0 | 0.06 at ff_hot | um | tt: 0.06, ss_cold: 0.06, ff_hot: 0.06 | layout | 0.06 |

Netlists of that run: extracted abish_core; schematic abish_bias, abish_clkgen, abish_cmfb,
abish_ota, abish_rx.

## Run time

CPU-minutes of spec runs by bench, before (the CI run of f7258b4, the release before) and after
(the run above, 8c2ead4), on the same kind of machine; the README gives the same table. Against
the CI run of e60160f (147.6 CPU-minutes, 1570 s) this machine runs the same sine deck about 2.2
times slower (at tt 1005 s in the run of f7258b4, 406 s in that of e60160f, and 909 s here on
e60160f's circuit beside two other runs).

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

signoff's check times and the longest runs of the run of 8c2ead4, as .ci/run printed them:

```
== signoff check times and per-run times (s), from build/signoff/*/
build/signoff/abish: verdict OPEN
  check lock: pass, 0 s
  check logic: n/a, 0 s
  check liberty: n/a, 0 s
  check arcs: n/a, 0 s
  check reference: n/a, 0 s
  check spec: pass, 2824 s
  check rebuilt: n/a, 0 s
  check goals: n/a, 0 s
  check faults: open, 385 s
  run spec/model/tt/command.log: 1068 s
  run spec/sine/ss_cold/run.sp: 659 s
  run spec/sine/ff_hot_vdd_1.08_sample_1/run.sp: 625 s
  run spec/sine/ff_hot_vdd_1.08_sample_3/run.sp: 622 s
  run spec/sine/tt/run.sp: 615 s
  run spec/sine/ff_cold/run.sp: 612 s
  run spec/sine/ff_hot_vdd_1.08_sample_4/run.sp: 607 s
  run spec/sine/ff_hot_vdd_1.08_sample_5/run.sp: 604 s
  run spec/sine/ff_hot_vdd_1.08_sample_2/run.sp: 598 s
  run spec/sine/ss_hot/run.sp: 593 s
  run spec/sine/ff_hot_vdd_1.08/run.sp: 593 s
  run spec/sine/ff_hot_vdd_1.08_sample_6/run.sp: 590 s
  124 runs, 357.7 CPU-minutes in spec runs
  bench sine: 16 runs, 155.9 CPU-minutes
  bench offset: 40 runs, 49.3 CPU-minutes
  bench stress: 10 runs, 37.1 CPU-minutes
  bench model: 3 runs, 30.8 CPU-minutes
  bench restart: 3 runs, 16.8 CPU-minutes
  bench track: 5 runs, 15.7 CPU-minutes
  bench step: 5 runs, 14.5 CPU-minutes
  bench timing: 5 runs, 11.6 CPU-minutes
  bench clkgen: 5 runs, 9.3 CPU-minutes
  bench loop: 10 runs, 6.3 CPU-minutes
  bench timing_swing: 2 runs, 5.5 CPU-minutes
  bench inner_loops: 10 runs, 3.9 CPU-minutes
  bench startup: 10 runs, 1.1 CPU-minutes
build/signoff/abish_core: verdict PASS
  check lock: pass, 0 s
  check drc: pass, 302 s
  check lvs: pass, 2 s
  check pex: pass, 2 s
  check lef: n/a, 0 s
  check spec: pass, 504 s
  check rebuilt: n/a, 0 s
  check goals: n/a, 0 s
  check faults: pass, 6 s
  run spec/core_stress/tt/run.sp: 291 s
  run spec/core_stress/ss_cold/run.sp: 155 s
  run spec/rules/tt/command.log: 151 s
  run spec/core_stress/ff_hot/run.sp: 128 s
  run spec/rules/ff_hot/command.log: 46 s
  run spec/rules/ss_cold/command.log: 26 s
  6 runs, 13.3 CPU-minutes in spec runs
  bench core_stress: 3 runs, 9.6 CPU-minutes
  bench rules: 3 runs, 3.7 CPU-minutes
```

## What this release changed, and the runs that show it

- The loop benches' current ratio: benches/loop.sp (CM and DM loops), benches/inner_loops.py
  (both inner loops) and benches/model/hold.sp compute Tian's ratio as Ti = (1 - i(V))/i(V);
  tests/test_loop_formula.py runs each bench's three lines on a two-pole loop of known margin
  (61.34 deg). The reversed sign that the benches had, and what the loop read on the circuit
  before the OTA change, are docs/failures.md F47.
- The OTA (F47): XM5 at L = 1.2 um, W 48 um (was 2 um, 80 um), its 1/80 copies likewise, and
  Rz 1.6 kohm (was 1.4): the g5 node's capacitance, mostly XM5's gate, fell from 1.16 to 0.41 pF
  at ff_hot, which raises the second pole and the pole Rz*C1. The run above: stability 72.30 deg
  at tt, 73.75 at ss_cold, 73.61 at ss_hot, 70.25 at ff_cold, 70.47 at ff_hot (cm_stability 99.16
  deg and more, the inner loops 76.85 deg and more, both phases); at the crossings of docs/crossings.md 69.8 to 75.5 deg (re-run on this circuit). Beside it,
  against the CI run of f7258b4: noise 149.1 uVrms at ss_hot (155.3) and 173.8 at ff_hot (182.3);
  SFDR 85.71 dB at ss_hot (85.83) and 101.73 dB at tt (99.63); sfdr_ff_low_supply 75.26 dB (75.36)
  and its mismatch samples 73.92 to 76.04 dB (74.30 to 76.13); settling 0.0061 mV at worst
  (0.0057); supply current at tt 0.538 mA (0.546); model_sfdr 1.16 dB (1.92). The hold loop's
  unity gain in the model: 35.2 MHz at tt, 30.5 MHz at ss_hot, 29.5 MHz at ss_cold (docs/model.md),
  all over the plan's 25 MHz.
- The planted Cc fault (tests/faults/ota_cc_cut.patch, regenerated for the moved Rz lines): noise
  at ss_hot 172.0 uVrms with the patch (187.7 before), still under the row's 200 (signoff/pending,
  abish:faults:ota_cc_cut); noise_fast at ff_hot 201.3 uVrms (223.7): caught.
- The timing_swing bench lists function_mv as printed in its unit (as_printed), as the track,
  step and restart benches do theirs: the first CI run of this release (commit 835c5ed) failed
  its spec check on swing_function_high_clock, whose 0.1278 mV at ss_cold with the 1.32 V clock
  (0.1868 before) signoff took for a figure without its prefix; every other row was met there.
- docs/model.md (`make model-all` on e4f2bc7) and docs/crossings.md (the benches with the OTA
  re-run on this circuit; the OTA block bench's voltage-injection margin at ff, 1.08 V, 125 C
  67.4 deg, 56.1 before, no longer a miss; its DC gain at the swing ends 57.9 dB there against
  the plan's 68, as before).

## The release before (CI run of f7258b4)

What that release changed, as its page said ("this release" there is that release). In this
section and every one below, the margins that the loop, inner-loop and model benches printed
were read with the reversed current ratio of docs/failures.md F47 and are not the loops'
margins; the table at the top of this page has the present circuit's:

- SFDR at fast devices, 1.08 V, 125 C (docs/failures.md F46): two rows on the sine bench there,
  sfdr_ff_low_supply without mismatch and sfdr_ff_low_supply_mismatch on 10 mismatch samples,
  every sample to hold (signoff/abish.toml; the five named corners pair ff with 1.32 V only).
  Before the repair (`signoff sim signoff/abish.toml sine --corner ff_hot --at vdd=1.08 --samples
  10`, 2026-12-27, the circuit of e60160f): 63.43 dB without mismatch, 61.12 to 64.73 dB on the
  samples (sample 9 under 62 dB); the spur the third harmonic of the OTA's gain compression at the
  swing ends. The repair: every OTA current at two thirds (XMB0 six fingers in place of four) and
  Rz 1.4 kohm (was 1.0); the run above reads 75.36 dB without mismatch and 74.30 to 76.13 dB on the
  samples. Beside them, against the run before: SFDR at ss_hot 85.83 dB (76.12), function worst
  0.649 mV at ff_hot (0.950 at ss_hot), noise 155.3 and 182.3 uVrms at ss_hot and ff_hot (156.0,
  184.0), supply current at tt 0.546 mA (0.753), model_sfdr 1.92 dB (0.91). The stability rows'
  figures are the loop bench's (benches/loop.sp, unchanged here); a private double-injection deck
  of the OTA alone, with its bias and ideal flip-around caps, reads the hold loop's margin 1.3 to
  2.4 deg above the release before's at the five corners (F46).
- The planted Cc fault: noise at ss_hot 187.7 uVrms with the patch (190.5 before), still under
  the row's 200 (signoff/pending, abish:faults:ota_cc_cut); noise_fast at ff_hot 223.7 uVrms
  (228.9): caught.
- loop_op_ff_hot (signoff/pending): the loop decks' hold point at ff_hot now sits 60 mV above the
  transient hold (39 mV before): the transient hold moved 9 mV towards vocm and the op 13 mV away;
  the gap is the CMFB keeper's leakage in hold through the decks' 10 Mohm DC path on cmfb.
- The restart bench at a 2 ns largest step (was 5 ns): at 5 ns ngspice stopped at the idle
  detector's flip at ff_hot with this circuit (F40's stop; F46).
- Time-outs of the sine (30 min) and model (40 min) benches, against a hang: on this machine the
  model's tt run took 1246 s (585 s in the run before).
- docs/crossings.md re-run on this circuit (`python3 benches/crossings.py --jobs 5`, what `make
  crossings` runs on two jobs; 62 runs, the loop bench's again after the keeper's bias copy,
  widened for a while, was set back to its released width): the OTA block bench's DC gain at the
  swing ends is 57.9 dB at ff, 1.08 V, 125 C (57.4 before) against the plan's 68 dB, and its
  voltage-injection margin there 56.1 deg (54.8); the channel's track bench there reads 1.248 mV
  (2.982 before).
- docs/model.md: `make model-all` on f7258b4.

## Two releases before (CI run of e60160f)

What that release changed, as its page said ("this release" there is that release):

- Power-down with the inputs applied (design review V3; docs/failures.md F27, F38, F44): a
  supply-collapse detector in abish_clkgen holds every phase off while the supply falls, so no
  bootstrap is on when the logic stops, and releases nothing inside a power-up ramp. The stress
  bench's clkup = 1 run has the event (VDD to 0 in 0.5 us from clk's fall, +FS held, the clock
  running, 5 us off, power-up again): rows device_voltage and device_voltage_budget above; without
  the detector it read 1.3947 V at ff_cold (F45). Outside CI, `make power` (docs/power.md: both
  fall times at the five corners): at most 1.2894 V, and after the second ramp every sample within
  0.5 mV from 0.1 to 1.9 us on, as after the first (the first sample after the ramp is the
  wake-up: signoff/pending, power_cycle_first_sample).
- A clock before the supply (V4; F37, F41, F45): abish_rx's pass device is gated by g, which an
  NMOS diode lifts from the pin while the supply is down. The stress bench's clkup = 0 run has the
  clock (0..1.32 V) and the inputs from t = 0 with VDD at 0 for 1 us, and a 1 us power-down with
  the clock still at 1.32 V: row device_voltage_budget_clocked above (with the release's receiver
  1.3254 V on XMPS at ff_cold). The pin feeds vddl 1.2 to 4.2 uA while high with VDD = 0
  (benches/blocks/rx_supply.sp, `signoff sim benches/rx.toml rx_supply --corner C`); VIH/VIL
  within 0.6 mV of the release's; the receiver's rising delay fell (sampling sensitivity at
  ss_cold in the table above).
- The loop decks' operating point (V2; F36, F43): benches/holdop.py runs the loop, inner-loop
  and model hold decks in up to three steps (Newton; Newton from the end of a 15 us power-up of
  the deck's own circuit with every node set; the settled fallback); each log names the step.
  The DC paths have one value for the operating point and another (ac=) for ac and noise: S4's
  Cb, which gate leakage had held at 0.50 V in place of 1.01 V at ss_hot through the released
  1 Gohm path, now sits at its level, so S4 conducts as in the channel. The hold margin at ss_hot
  and the model's noise moved with it (stability, noise and noise_fast above; the release before:
  74.76 deg, 176.3 and 190.3 uVrms). The planted Cc fault then no longer fails the noise row at
  ss_hot (190.5 uVrms): a listed miss (signoff/pending), with a second entry against noise_fast
  (228.9 uVrms at ff_hot). `make model-all` ran at all five corners (docs/model.md; its ss_cold
  run stopped at the bench's 15 minutes and was run again with `signoff sim` after F43's fix).
- Stress bench: 1 ns largest step (was 0.5 ns), the stops in the clkup = 1 run only; CPU time in
  the table above.
- Not done: the simulation step (V6, F40; signoff/pending, sim_step).

## Three releases before (CI run of 9d400f1)

What that release changed, as its page said ("this release" there is that release):

- Records start at the channel's wake-up plus a margin (design review V1). `make wake`
  (docs/wake.md, benches/wake.sp: every hold after the supply ramp, -FS held from t = 0, the
  circuit of this release) puts the first hold within 0.01 mV of the settled value 1.1 us (tt),
  1.3 us (ss_cold), 2.7 us (ss_hot), 0.5 us (ff_cold) and 1.5 us (ff_hot) after the ramp's end.
  sine, track, step, timing and timing_swing therefore start 1.4 us earlier (first reading at
  hold 12 or 13), the offset bench reads holds 5 and 6 (was 9 to 12), the clock generator's block
  bench runs 4 us (was 6). Each changed bench at its worst corner, before against after
  (`signoff sim signoff/abish.toml BENCH --corner C`, schematic with the core extracted,
  2026-12-26, on the circuit of this release): track at ss_hot 0.9463 against 0.9507 mV (the
  first level's reading moved 0.0044 mV; bar 0.01 mV); sine at ss_hot 75.979 against 76.011 dB
  (bar 0.1 dB); step at ss_hot 0.0061 against 0.0060 mV; timing at ss_cold sampling sensitivity
  3.415 against 3.384 ps/mV, output valid 6.934 against 6.934 ns, p1 -> p1d 1.304 against 1.304
  ns; timing at ff_cold gate edge 0.2494 against 0.2500 ns; timing_swing at ss_cold (vclk 1.32 V)
  0.2213 against 0.2213 mV and 3.469 against 3.473 ps/mV; clkgen at ss_hot 46.71 against 46.71
  mV; offset at ss_cold, three seeds read from one run of the old deck: holds 5 and 6 against
  holds 9 to 12 -1.0211 / -1.0185, +0.0755 / +0.0786, -0.5061 / -0.5048 mV (bar 0.02 mV a seed).
  A larger step was tried and not kept: track at ss_hot took 169, 160 and 159 s at 1, 2 and 5 ns
  (the step is set by the edges, not the bound).
- The loop decks reach the hold state at every corner (V2): the settled transient fallback
  (docs/failures.md F36); the pending row loop_op_ss_cold is closed; each deck prints its output
  CM (op_out_cm_v) and the sine bench the transient hold's (hold_cm_v): see the CI run's logs.
  A helper ran the model bench at all five corners on this circuit with the fallback (signoff
  sim, 2026-12-26; F36's table): noise 144.2 (tt), 118.8 (ss_cold), 176.3 (ss_hot), 136.8
  (ff_cold), 190.3 uVrms (ff_hot). docs/model.md is still `make model-all` of the release before
  (it stops at ss_cold); it was not re-run on this release's final circuit.
- Power events (V3, V4) and the simulation step (V6): open; the attempts and why they were taken
  out are docs/failures.md F37 to F42.

## From the releases before

The paragraphs below come from the README of an earlier release and name its CI run (commit
10d0354) unless they name another; they were not re-run on this release's cells (the clock
receiver and generator changed since, docs/failures.md F44, F45, and the OTA's currents, F46),
except where a line says so.

### Idle, restart and the pins

- The clock may stop in either phase for any time. Stopped low, the channel tracks: the CMFB's
  keeper (cells/abish_cmfb.sp) holds the output common mode at vocm. Stopped high, the hold lasts
  the idle time, 3.15 us at tt, 4.47 us at ss_cold, 2.43 us at ff_hot (`restart` bench: the
  clock's last rise to p2's fall; tt, ss_cold, ff_hot), after which the clock generator's idle
  detector (an rppd/MIM timer reset while the clock is low) returns the channel to track: a hold
  never outlasts that time, and a next stage that may meet a stopped clock reads within it.
- Restart (row `restart`, <= 0.5 mV): the clock stopped 20 us in track and 20 us in hold with
  full-scale inputs that change during the stop; the first held sample after each restart against
  the fifth: 0.0027 mV at tt, 0.0046 mV at ss_cold, 0.0595 mV at ff_hot (the worse of the two
  stops; in track 0.0013, 0.0036 and 0.0595 mV, in hold 0.0027, 0.0046 and 0.0558 mV). The same
  bench's largest device voltage (row restart_device_voltage, <= 1.30 V): 1.175 V at tt, 1.116 V
  at ss_cold, 1.283 V at ff_hot.
- Device voltage over power-up with clk held high and with the clock running, full-scale samples
  alternating in sign, and a stop in each phase after the clock has run (`stress`,
  benches/stress_drive.sp): 1.288 V at ff_cold (Vds of the clock generator's XMDAN at the clock's
  fall after the stop in hold) and 1.283 V at ff_hot (an extracted device of the core), the same
  within 0.5 mV after a power-up with the clock running (rows device_voltage 1.32 V and
  device_voltage_budget, device_voltage_budget_clocked 1.30 V); the drawn core alone 1.283 V at
  ff_hot (core_stress).
- Clock pin (cells/abish_rx.sp): no static current. VIH 0.33 to 0.41 V and VIL 0.25 to 0.30 V over
  the five corners (block bench benches/blocks/rx.sp, a slow ramp of the pin, run once while the
  receiver was designed, 2026-12-26), so a clock from any logic swinging below 0.2 V and above
  0.45 V is taken, at any VDD in range. In the `timing_swing` bench: with clk swinging 1.08 V at
  VDD = 1.32 V (ff_hot) the held output is 0.73 mV from its input and the sampling instant moves
  0.27 ps/mV; with clk swinging 1.32 V at VDD = 1.08 V (ss_cold) 0.22 mV and 3.47 ps/mV (rows
  swing_function_* <= 5 mV, swing_sampling_sensitivity_* <= 8 ps/mV). The pin draws 0.10 to 0.18
  uA on average (its edges' charge, partly returned at each fall), 133 to 151 uA at the edges'
  peak, and 0.0003 nA (ss_cold) to 147 nA (ff_hot, leakage back into a pin 0.24 V below the
  receiver's rail) held high, 0.07 to 10 nA held low; the former divider drew 33 uA held high at
  1.32 V. The sampling instant now passes the receiver: clk's mid-rise to p1's mid-fall 0.74
  (ff_cold) to 1.50 (ss_cold) ns, moving 0.32 (ff_hot) to 3.41 (ss_cold) ps per mV of VDD (row
  sampling_sensitivity, <= 8; 0.12 to 0.86 with the former divider, docs/failures.md F34).
- Loops in track (project rows `cm_stability_track`, `stage1_cm_stability_track`,
  `replica_stability_track`, each >= 45 deg at every corner, the loop benches with clk held low):
  in the table. In track no differential loop is closed (S3 holds x).
- Noise at every corner: the model reads 176.3 uVrms at ss_hot (row noise) and 190.3 uVrms at
  ff_hot (row noise_fast), 144.2 at tt (this run); at ff_cold and ss_cold see docs/model.md (`make
  model-all`; the model bench stops at ss_cold, docs/failures.md F36).


Interface timing (the `timing` bench, whole channel with the extracted core, DC +FS input):
- sampling instant: p1's mid-fall 0.74 ns (ff_cold) to 1.50 ns (ss_cold) after clk's mid-rise
  (0.49 to 0.83 ns before the clock receiver); it moves by 0.32 to 3.41 ps per mV of VDD (row
  sampling_sensitivity, at most 8 ps/mV);
- output valid: the held differential output stays within 0.1 mV of its value at clk's mid-fall
  until 3.63 ns (ff_cold) to 6.93 ns (ss_cold) after it (row output_valid, at least 1.5 ns);
  then S4's turn-off, with p2 falling 3.37 to 6.40 ns after clk's mid-fall, moves it (the
  receiver's delay on clk's fall, 1.25 to 2 ns, widened the window). The next stage samples on
  clk's falling edge. The bench reads the +FS level; the turn-off's disturbance is largest at
  full scale;
- the phase budgets (rows p1d_after_p1 to gate_edge_slowest) are met at every corner; from
  their figures and clk's 100 ns halves, track (p1 high) lasts about 96 ns and hold (p2 high)
  about 99 ns at tt;
- input kickback: at each p1d fall the input switch draws 0.099 to 0.113 pC from the + source
  and 0.081 to 0.088 pC from the - source (0.80 / 0.30 V behind 500 ohm), and the input node
  dips by 42 mV (ss_cold) to 101 mV (ff_cold) for about 0.5 ns. Before XM9 was narrowed
  (docs/failures.md F18) these were 0.54 to 0.73 pC and 233 to 460 mV.


Worst device voltage: 1.2879 V at ff_cold (Vds of the clock generator's XMDAN, `stress`, at the
clock's fall after the stop in hold), 12 mV under the 1.30 V design budget (rows device_voltage,
device_voltage_budget, device_voltage_budget_clocked) and 32 mV under the 1.32 V limit; 1.2828
V at ff_hot (Vgd/Vgs of an extracted device of the core); the core alone reads 1.283 V at
ff_hot (`core_stress`). The release's 1.3148 V on the CMFB's refresh switches after a stopped
clock (docs/failures.md F24) is gone: the keeper holds the output common mode while the clock
is stopped. The channel's planted fault (the OTA's summing nodes swapped,
tests/faults/swapped_summing_nodes.patch) fails function_tt: caught (check faults: pass). The
model's planted fault (the OTA's Miller capacitors cut from 42.4 to 30 um square, 2.7 to 1.35
pF, tests/faults/ota_cc_cut.patch; the OTA stays schematic, so the model bench characterises the
patched netlist) fails the noise row at ss_hot: caught (check faults: pass). The core's planted
layout fault (a Via4 left out under each Cb, tests/faults/layout_missing_cb_via.patch, drawn by
`make layout` in the fault's copy) fails LVS: caught (check faults: pass).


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
- the clock stopped for 1 ms in track and in hold, at ff_hot and at fs, 1.32 V, 125 C (`make
  idle-long`, docs/idle.md): the first sample after each restart within 0.119 mV (ff_hot) and
  0.145 mV (fs) of the settled value, the largest device voltage 1.2828 and 1.2855 V, the idle
  time 2.43 and 2.37 us (before the OTA's tail mirror was widened, the hold stop at fs had run the
  outputs to the rail: 1.321 V, docs/failures.md F35);
- the stress bench at ss, sf and fs, 1.32 V, 125 C (`signoff sim benches/crossings.toml stress`,
  then a section of docs/crossings.md): 1.2853, 1.2832 and 1.2855 V at most, under the 1.30 V
  budget (1.3095 V at fs before the OTA's tail mirror was widened, docs/failures.md F35); on
  f7258b4's circuit, in docs/crossings.md's table, 1.2868, 1.2848 and 1.2874 V;
- the model at every corner: `make model-all` (docs/model.md): noise 144.2 (tt), 176.3 (ss_hot),
  136.8 (ff_cold), 190.3 uVrms (ff_hot), model SFDR within 0.8 dB of the CI run's transistors at
  tt and 0.1 to 0.7 dB at ss_hot, ff_cold and ff_hot, SNDR 65.3 to 68.2 dB; the bench stops at
  ss_cold (docs/failures.md F36), where a helper's run on the OTA of F29, before the keeper, read
  118.3 uVrms;
- supply ripple: `make ripple`, 10 mV of 1 MHz ripple on VDD: SFDR 78.3 dB at ss_cold and 87.0 dB
  at tt (91.5 and 98.1 dB without ripple in the CI run; 70.3 and 81.6 dB on the release's circuit)
  (docs/ripple.md); the row's 62 dB is met;
- the restart bench at ss_hot (outside its corners, before F35's change, 2026-12-26): first
  samples after the stops 0.001 and 0.0018 mV off, wake-up 1.9 us after the supply ramp, idle time
  not printed then;
- earlier records not re-run on this release's circuit, each named with the commit it ran on:
  settling over 8 mismatch seeds at ss_cold
  (0.0024 to 0.0039 mV, 2026-12-25); the transistors' SFDR at reltol 1e-5 (100.00 dB at tt,
  docs/failures.md F23); extracted against schematic run time (sine 1.23, offset 1.18).


Budgets of the plan that are missed (no limit row; the rows they feed are met):
- noise split at ss_hot (the model bench of the CI run): hold phase 157.6 uV against 135, total
  176.3 uV against 160 (row 200); at ff_hot 167.6 and 190.3 uV (row noise_fast 200); at tt 124.4
  and 144.2 uV, within both (docs/failures.md F21, F29);
- OTA gain over the swing: 50.7 dB at the swing ends at ss_hot and 65.9 dB at tt in the hold
  loop (model bench) against 68 dB; its distortion term, -77.8 dBc at ss_hot, meets its -76 dBc;
- bias line sensitivity 12.3 %/V at ss_hot and 11.4 %/V at ff_hot against 10 %/V (startup
  bench of the CI run, printed beside its row);
- OTA slew about 43 V/us differential at tt and ss_hot in the model bench's hold deck (30 V/us at
  ss_cold in a helper's run on the OTA of F29) against 40 V/us a side; the settling row reads
  0.0061 mV at worst;
- CMFB switch Ron near 0.55 V at ss_cold far above 20 kohm (docs/failures.md F2): the CMFB
  converges more slowly, the settling row is met;
- sampling sensitivity 3.41 ps/mV at ss_cold against the receiver's own aim of 3 (row 8), and
  the restart bench's run time, 2.8 to 3.1 min a corner with four runs sharing the machine, against its 2 min budget (its 20 us stops
  at a 5 ns step, docs/failures.md F28).


Switches (block bench benches/blocks/switch_ron.sp, on vddl as the clock generator makes it,
not an ideal VDD - 40 mV): at the crossings (docs/crossings.md) the bootstrapped switch reads
25.6 to 58.5 ohm over 0.3 to 0.8 V (spread 2.9 to 11.5 ohm), S4 at most 61.3 ohm, S3 79.7 to
233 ohm, S5 at most 1.64 kohm, and the sampling time constant 1.22 to 1.58 ns; at ss_hot, the
Ron budget's corner, the bootstrapped switch reads at most 61.6 ohm (`signoff sim`, 2026-12-25).


signoff's notes on that run, beside the verdict: the two stretch rows met (sfdr_stretch 75.979
dB at ss_hot, sndr_model 65.625 dB), the rows' reasons (which corner the specification sets or
the project chose), the cells simulated from their schematics, the project's own commands
(model, inner_loops, rules), and that the loop bench's operating point converged only by
ngspice's transient fallback (at ss_cold, hold: docs/failures.md F36, in signoff/pending); for
the core: wire resistance extracted only where asked, density and antenna rules not run,
core_stress's kit devices that are in no layout, mismatch not simulated.


