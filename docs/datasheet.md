# ABISH datasheet

Fully differential bootstrapped track-and-hold for a 10-bit housekeeping ADC, IHP SG13G2
(sg13_lv MOS, cap_cmim, rppd), 1.08 to 1.32 V, -40 to 125 C, 5 MS/s.

Where the figures come from. Every figure below names its source: **extracted** (the drawn core
extracted from layout/core.py's GDS, the other blocks on their schematics: every channel bench),
**layout** (the extracted core alone), **model** (abish/model.py fitted by the model bench from
block simulations at the same corner, with the core extracted), or a block bench on a schematic.
Unless a line names another run, the run is `.ci/run` on a clean clone of commit 8c2ead4
(2026-12-27, 3252 s wall): `signoff run signoff/abish.toml` (verdict SIGNOFF OPEN: every row met;
of the three planted faults one is a listed miss, signoff/pending) and
`signoff run signoff/abish_core.toml` (verdict SIGNOFF PASS). Every row at every corner,
as that run wrote it, and the model bench's tables are in
[docs/datasheet/figures.md](datasheet/figures.md), made with the plots below by
docs/datasheet.py (the command `make datasheet` runs) from that run's folders.

## What it is

ABISH samples a differential input (battery, rail and die-temperature channels through a
500 ohm source a side) on two 2 pF cap_cmim sampling capacitors with Abo-Gray bootstrapped NMOS
switches and bottom-plate sampling, and holds it in flip-around configuration on a two-stage
Miller OTA with switched-capacitor common-mode feedback: the held output is the sampled input
with unity gain, for the next stage's 1 pF sampling capacitor a side. A beta-multiplier bias
and a transistor-level non-overlapping clock generator, behind a clock-pin receiver with no static
current, are part of the IP; a keeper in the CMFB and an idle detector in the clock generator
keep every node defined when the clock stops. It needs one supply, one clock and no reference: its common-mode levels come from VDD (vcmi = VDD/4 for the bottom
plates, vocm = VDD/2 for the output). A supply-collapse detector in the clock generator holds every
phase off while the supply falls, and the receiver stands a clock on its pin before the supply.
Ports that differ from the architecture's list (Architecture, "Blocks, one file each in cells/"):
the OTA's p1, added for the stage-1 reset (docs/failures.md F15); the CMFB's ibias, the keeper's
bias (F24, F25); the clock generator's first port ck, the receiver's output.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vinp, vinn | in | 0.55 V common mode, 1.0 Vppd differential full scale (0.30 to 0.80 V a side) | driven through the source's 500 ohm a side; each p1d fall draws about 0.1 pC a side (see Interface timing) |
| voutp, voutn | out | common mode vocm = VDD/2 (0.6 V at 1.2 V); held differential = sampled input | load: the next stage's 1 pF a side; valid in hold, see Interface timing |
| clk | in | 0 to at most 1.32 V at any VDD in range (a clock from 1.08 V logic at VDD = 1.32 V, or from 1.32 V logic at VDD = 1.08 V), 5 MHz, 50 % duty, edges 0.5 ns (benches); VIH 0.33 to 0.41 V, VIL 0.25 to 0.30 V over the corners | low: track; high: hold. Receiver abish_rx: no static current with the supply up (leakage only: under 2 nA at tt and ss_cold, up to about 0.2 uA at ff_hot), the charge of each edge (75 to 100 fC at 1.32 V). The pin may be driven (0 to 1.32 V) while VDD is 0 or ramping: with the pin high and VDD = 0 the pin feeds the internal rail vddl 1.2 (ss_cold) to 4.2 uA (ff_hot) through the receiver (benches/blocks/rx_supply.sp, schematic, 2026-12-26). A clock held high longer than the idle time (2.4 to 4.5 us) returns the channel to track |
| vdd | supply | 1.08 to 1.32 V; may fall to 0 at any time with the inputs and the clock applied (see Power events) | one supply for every block; clock logic and bootstrap charging on an internal rail vddl about 4.3 % below VDD; the supply-collapse detector draws 2.8 to 4.4 uA |
| vss | ground | 0 V | substrate ties to vss throughout the drawn core |

## Operating range

| parameter | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| process corners | tt, ss, ff (sg13_lv, the kit's corner libraries); signed off at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C), ff_hot (1.32 V, 125 C), and SFDR also at ff, 1.08 V, 125 C (rows sfdr_ff_low_supply, and sfdr_ff_low_supply_mismatch on 10 mismatch samples); and outside CI at the crossings of the ranges, for the benches that docs/crossings.md lists |
| sample rate | 5 MS/s (clk 5 MHz) |
| input | 1.0 Vppd differential around 0.55 V, source 500 ohm a side; SFDR measured with a tone at 31/64 of the sample rate (2.42 MHz, near Nyquist) |
| output load | 1 pF a side (cap_cmim) |
| device voltage | no gate-source, gate-drain or drain-source voltage above 1.32 V at any corner (row device_voltage) |

## Interface timing

Figures from the `timing` bench of the CI run (whole channel, extracted core, DC +FS input, the
supply 10 mV below and above the corner's) and the phase rows; clk's edges are 0.5 ns, times from their
mid-points.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit (row) |
|---|---|---|---|---|---|---|
| sampling instant: clk's mid-rise to p1's mid-fall (ns) | 0.91 to 0.92 | 1.23 to 1.27 | 1.29 to 1.32 | 0.69 | 0.78 to 0.79 |  |
| its supply sensitivity (ps/mV) | 0.73 | 2.06 | 1.64 | 0.38 | 0.32 | <= 8 (sampling_sensitivity) |
| p1d after p1 (ns) | 0.76 to 0.79 | 1.24 to 1.31 | 1.13 to 1.18 | 0.54 to 0.55 | 0.53 to 0.54 | 0.3 to 1.5 |
| p2 (hold) after p1d (ns) | 2.01 to 2.06 | 3.50 to 3.69 | 3.05 to 3.17 | 1.36 to 1.39 | 1.39 to 1.41 | 1 to 4 |
| output valid: after clk's mid-fall, the held output stays within 0.1 mV until (ns) | 4.71 | 6.93 | 6.40 | 3.61 | 3.80 | >= 1.5 (output_valid) |
| p2's fall after clk's mid-fall (ns) | 4.32 to 4.38 | 6.21 to 6.41 | 5.79 to 5.91 | 3.35 to 3.38 | 3.58 to 3.60 |  |
| p1 (track) after p2 (ns) | 2.00 to 2.05 | 3.43 to 3.62 | 3.06 to 3.18 | 1.37 to 1.40 | 1.43 to 1.45 | 1 to 4 |
| input kickback at p1d's fall, + / - side (pC) | 0.114 / 0.088 | 0.099 / 0.084 | 0.103 / 0.084 | 0.114 / 0.084 | 0.111 / 0.081 |  |
| dip of the input node behind 500 ohm (mV, about 0.5 ns) | 74 | 43 | 44 | 101 | 83 |  |

- Track and hold: clk low is track (p1, p1d high: each Cs holds the input on plate a and vcmi on
  plate x); clk's rise samples (p1 falls first, then p1d: bottom-plate sampling); clk high is
  hold (p2 high: plate a flips onto the output, the OTA holds x at virtual ground). The held
  output settles within the hold (row settling, 0.5 mV at most after a full-scale step, read
  2 ns before the hold ends) and is valid from then until the output-valid time after clk's
  fall: **the next stage samples on clk's falling edge**.
- Start-up: the bias reaches its working current within 5 % 20 us after the supply reaches
  1.08 V on 1 us and 1 ms ramps (row startup). With the clock running from 0.3 us after a 1 us
  supply ramp, every held sample is within 0.5 mV of its settled value from 0.5 us (tt), 0.7 us
  (ss_cold), 0.5 us (ff_cold), 0.9 us (ff_hot) and 1.9 us (ss_hot) after the ramp's end on, and
  within 0.01 mV from 1.1, 1.3, 0.5, 1.5 and 2.7 us (`make wake`, docs/wake.md; the channel
  benches start their records there plus a margin). Allow 2.2 us of running clock after the
  supply is up before the first sample is used.
- Power events: the supply may fall to 0 at any time with the inputs and the clock applied, and
  the clock may run before the supply. While the supply falls through the detector's trip (0.94
  V at ss_cold to 0.65 V at ff_hot, DC) the clock generator holds every phase off, so no
  sampling switch is left on when the logic stops. In the stress bench's power-down (0.5 us from
  clk's fall, +FS held, the clock running, 5 us off, power-up again) and its clock-before-supply
  run (the clock 0..1.32 V and the inputs from t = 0, VDD 0 for 1 us, then a 1 us power-down
  with the clock still at 1.32 V) no device exceeds 1.2899 V (ff_cold; CI run, README). Through
  the power cycle at the five corners and both fall times (docs/power.md, benches/blocks/
  powerdown.sp, schematic with the core extracted, 2026-12-26) the largest device voltage is
  1.2894 V (ff_cold), and after the second ramp every held sample is within 0.5 mV of the settled
  value from 0.1 to 0.3 us (ff, tt), 0.5 us (ss_cold) and 1.9 us (ss_hot), as after the first
  power-up; the first sample after the ramp is the channel's wake-up, up to 486 mV off at ss_cold
  (allow the 2.2 us of running clock above). Not covered: a fall within about 1.5 us of a fast
  power-up's end (the detector's force is armed by a 1.4 us lag); a slow (ms) power-up holds the
  phases off until the trip, as a power-on reset.
- Idle: the clock may stop in either phase for any time. Stopped low, the channel tracks and
  the CMFB's keeper holds the output common mode at vocm. Stopped high, the channel holds for
  the idle time, 3.15 us (tt), 4.47 us (ss_cold), 2.43 us (ff_hot) after clk's last rise (the
  restart bench), then returns to track by itself; the held value is then lost.
- Restart: after a stop of 20 us in track or in hold, with the input changed during the stop,
  the first held sample is within 0.0033 mV (tt), 0.0048 mV (ss_cold), 0.0633 mV (ff_hot) of the
  settled value (row restart, <= 0.5 mV); after 1 ms stops at ff_hot and at fs, 1.32 V, 125 C
  see docs/idle.md (`make idle-long`, outside CI).

## Performance against the specification

Every row of the specification (signoff/abish.limits.toml, an equal copy of the lock), typed from
[docs/datasheet/figures.md](datasheet/figures.md), which also holds the project's own rows (phase
budgets, inner loops, layout rules). Source: see the top of this page.

| row | what | limit | worst | every corner | source | margin |
|---|---|---|---|---|---|---|
| function_tt | the main function at tt: worst abs(held - input) of five DC levels | <= 5 mV | 0.2621 at tt | tt: 0.2621 | extracted | 4.738 |
| function | the same at every corner | <= 5 mV | 0.6712 at ff_hot | tt: 0.2621, ss_cold: 0.1685, ss_hot: 0.5939, ff_cold: 0.2409, ff_hot: 0.6712 | extracted | 4.329 |
| sfdr | SFDR, 31 cycles in a 64-point coherent record, 1.0 Vppd | >= 62 dB | 85.71 at ss_hot | tt: 101.7, ss_cold: 93.53, ss_hot: 85.71, ff_cold: 106.1, ff_hot: 90.85 | extracted | 23.71 |
| settling | held-value error after a full-scale step | <= 0.5 mV | 0.0061 at ss_hot | tt: 0.0022, ss_cold: 0.0039, ss_hot: 0.0061, ff_cold: 0.0026, ff_hot: 0.0019 | extracted | 0.4939 |
| offset | differential output offset with pedestal, untrimmed, 1.08 V, slow, -40 C | 3 sigma within >= -9 and <= 9 mV | mean +0.055, sigma 0.789: -2.312 to +2.421 | ss_cold, 3sigma of 40 samples | extracted (40 seeds) | 6.579 |
| startup | bias current 20 us after the supply reaches 1.08 V, 1 us and 1 ms ramps | <= 5 % | 2.364 at ff_hot tramp=0.001 | tt tramp=1e-06: 0, tt tramp=0.001: 0.8909, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.419, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.364 | schematic (bias block) | 2.636 |
| noise | output noise at 125 C, slow corner: .noise of the hold configuration and kT/C | <= 200 uVrms | 149.1 at ss_hot | ss_hot: 149.1 | model | 50.92 |
| supply_current | supply current at 1.2 V, 27 C | <= 1.2 mA | 0.5379 at tt | tt: 0.5379 | extracted | 0.6621 |
| device_voltage | largest gate-source, gate-drain or drain-source voltage of any device | <= 1.32 V | 1.29 at ff_cold | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | extracted | 0.0301 |
| stability | phase margin of the differential hold loop | >= 60 deg | 70.25 at ff_cold | tt: 72.3, ss_cold: 73.75, ss_hot: 73.61, ff_cold: 70.25, ff_hot: 70.47 | extracted | 10.25 |
| cm_stability | phase margin of the output CM loop | >= 45 deg | 99.16 at ff_cold | tt: 100.4, ss_cold: 101.5, ss_hot: 102.8, ff_cold: 99.16, ff_hot: 102.4 | extracted | 54.16 |
| model_sfdr | model's SFDR against the transistors' at tt | <= 3 dB | 1.163 at tt | tt: 1.163 | model against extracted | 1.837 |
| sfdr_stretch | stretch: SFDR at the worst corner | >= 66 (stretch) dB | 85.71 at ss_hot | tt: 101.7, ss_cold: 93.53, ss_hot: 85.71, ff_cold: 106.1, ff_hot: 90.85 | extracted | 19.71 |
| sndr_model | stretch: SNDR of the model with noise and mismatch, 4096 points | >= 58 (stretch) dB | 67.42 at ss_hot | ss_hot: 67.42 | model | 9.424 |

The project's rows (signoff/abish.toml; the same run): first the two that this release added,
SFDR at fast devices, 1.08 V, 125 C without mismatch and on 10 mismatch samples (the
specification's SFDR at a crossing of its supply and temperature ranges that the five corners
leave out), then those the datasheet quotes; every project row is in
[docs/datasheet/figures.md](datasheet/figures.md):

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| sfdr_ff_low_supply | >= 62 | 75.26 at ff_hot vdd=1.08 | dB | ff_hot vdd=1.08: 75.26 | schematic | 13.26 |
| sfdr_ff_low_supply_mismatch | >= 62 | 73.92 at ff_hot vdd=1.08 sample 3 | dB | ff_hot vdd=1.08 sample 1: 74.97, ff_hot vdd=1.08 sample 2: 75.93, ff_hot vdd=1.08 sample 3: 73.92, ff_hot vdd=1.08 sample 4: 75.49, ff_hot vdd=1.08 sample 5: 75.72, ff_hot vdd=1.08 sample 6: 75.62, ff_hot vdd=1.08 sample 7: 76.04, ff_hot vdd=1.08 sample 8: 75.17, ff_hot vdd=1.08 sample 9: 74.08, ff_hot vdd=1.08 sample 10: 75.7 | schematic | 11.92 |
| device_voltage_budget | <= 1.3 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0101 |
| device_voltage_budget_clocked | <= 1.3 | 1.289 at ff_cold clkup=0 | V | tt clkup=0: 1.177, ss_cold clkup=0: 1.152, ss_hot clkup=0: 1.062, ff_cold clkup=0: 1.289, ff_hot clkup=0: 1.285 | schematic | 0.0108 |
| cm_stability_track | >= 45 | 85.54 at ff_cold trk=1 | deg | tt trk=1: 89.13, ss_cold trk=1: 90.7, ss_hot trk=1: 91.73, ff_cold trk=1: 85.54, ff_hot trk=1: 88.17 | schematic | 40.54 |
| stage1_cm_stability_track | >= 45 | 79.71 at ff_hot trk=1 | deg | tt trk=1: 81.62, ss_cold trk=1: 84.49, ss_hot trk=1: 81.67, ff_cold trk=1: 80.25, ff_hot trk=1: 79.71 | schematic | 34.71 |
| replica_stability_track | >= 45 | 89.83 at ff_cold trk=1 | deg | tt trk=1: 90.75, ss_cold trk=1: 90.77, ss_hot trk=1: 91.84, ff_cold trk=1: 89.83, ff_hot trk=1: 90.42 | schematic | 44.83 |
| output_valid | >= 1.5 | 3.611 at ff_cold | ns | tt: 4.706, ss_cold: 6.929, ss_hot: 6.398, ff_cold: 3.611, ff_hot: 3.799 | schematic | 2.111 |
| sampling_sensitivity | <= 8 | 2.083 at ss_cold | ps/mV | tt: 0.7256, ss_cold: 2.083, ss_hot: 1.605, ff_cold: 0.3964, ff_hot: 0.3135 | schematic | 5.917 |
| swing_function_low_clock | <= 5 | 0.596 at ff_hot vclk=1.08 | mV | ff_hot vclk=1.08: 0.596 | schematic | 4.404 |
| swing_function_high_clock | <= 5 | 0.1278 at ss_cold vclk=1.32 | mV | ss_cold vclk=1.32: 0.1278 | schematic | 4.872 |
| swing_sampling_sensitivity_low_clock | <= 8 | 0.2732 at ff_hot vclk=1.08 | ps/mV | ff_hot vclk=1.08: 0.2732 | schematic | 7.727 |
| swing_sampling_sensitivity_high_clock | <= 8 | 2.169 at ss_cold vclk=1.32 | ps/mV | ss_cold vclk=1.32: 2.169 | schematic | 5.831 |
| noise_fast | <= 200 | 173.8 at ff_hot | uVrms | ff_hot: 173.8 | schematic | 26.2 |
| restart | <= 0.5 | 0.0633 at ff_hot | mV | tt: 0.0033, ss_cold: 0.0048, ff_hot: 0.0633 | schematic | 0.4367 |
| restart_device_voltage | <= 1.3 | 1.285 at ff_hot | V | tt: 1.176, ss_cold: 1.105, ff_hot: 1.285 | schematic | 0.015 |

## Error budget against the model's split

The error budget was set before design (Architecture, "Budgets"). The model bench measures each
term alone on the sine bench's 64-point, 31-cycle record (third harmonic against the tone, with
the terms that add in phase summed linearly and Ron(vin) tracking added in power), the noise as
the sampled charge 2kT/(beta Cs) and the hold phase's output noise from .noise with the loop
closed, and the offset from the kit's mismatch coefficients over each OTA device's sensitivity.

| budget (Architecture, "Budgets") | budget | model at tt | model at ss_hot |
|---|---|---|---|
| **SFDR** (row >= 62 dB at every corner) | 70 dB at the worst corner | 102.89 dB (transistors 101.73) | 86.96 dB (transistors 85.71) |
| OTA gain over the swing (in phase) | <= -76 dBc | -106.7 dBc | -87.3 dBc |
| slewing and settling (in phase) | <= -86 dBc | -180.9 dBc | -156.9 dBc |
| static residual of the sampler: injection, MIM, junctions (in phase) | <= -86 dBc (injection), -90 (MIM and junctions) | -130.8 dBc | -127.6 dBc |
| the channel's static transfer beyond the sampler and the OTA's DC sweep (in phase; not split further) | under the static budget, -86 dBc | -114.5 dBc | -104.6 dBc |
| Ron(vin) tracking (quadrature) | <= -78 dBc | -109.5 dBc | -102.6 dBc |
| split total (in phase linearly, quadrature in power) | -70 dBc | -102.7 dBc | -86.8 dBc |
| **noise** (rows <= 200 uVrms at ss_hot and at ff_hot) | 160 uVrms | 137.0 uVrms | 149.1 uVrms |
| sampled charge on x, 2kT/(beta Cs) | 81 uV | 72.6 uV (Cs 2.012 pF, beta 0.781) | 78.8 uV (Cs 2.213 pF, beta 0.800) |
| hold phase, OTA and switches (.noise, loop closed, 1 kHz to 10 GHz) | 135 uV | 116.2 uV | 126.5 uV |
| **offset** (row 3 sigma within +-9 mV at ss_cold) | abs(mean) + 3 sigma <= 6.5 mV | 1.99 mV | 1.86 mV |
| OTA, sigma at the output | 1.3 mV | 0.657 mV | 0.615 mV |
| S3 injection mismatch, sigma | 0.7 mV | 0.009 mV | 0.008 mV |
| CMFB and S5 feedthrough | 0.5 mV | not modelled | not modelled |
| mean | 0.8 mV | 0.022 mV | 0.012 mV |
| **SNDR** of the model, 4096 points, noise and mismatch (stretch row >= 58 dB at ss_hot) | | 68.22 dB | 67.42 dB |

Bold figures miss their budget. The model's figures are those of the CI run's model bench at tt and
ss_hot. The hold phase's noise at ss_hot meets its budget (126.5 against 135 uV) and the total its
160 uV; at ff_hot (row noise_fast) the total is 173.8 uVrms against 200 (hold phase 148.9 uV,
sampled charge 89.6 uV with the MIM's bcs Cs of 1.813 pF), over both budgets. docs/failures.md
F21, F29, F46 and F47 record the OTA's attempts for noise, for its gain at the swing ends and for
the hold loop's margin; the circuit here has 3 pF of output load a side, every current at two
thirds of its value before F46, XM5 at L = 1.2 um and Rz 1.6 kohm. The OTA gain over the swing,
the largest distortion term at ss_hot, stays within its -76 dBc. The OTA's own DC gain at the
swing ends reads 56.7 dB at ss_hot and 67.7 dB at tt in the hold loop (budget 68 dB), which is
why that term grows from tt to ss_hot. The offset measured on the transistors (40 seeds at
ss_cold) is mean +0.055 mV, sigma 0.789 mV. The same
table at every corner: docs/model.md.

The plan's other budgets, each from the run that measures it:

| budget (Architecture, "Budgets") | budget | figure | source |
|---|---|---|---|
| settling error | 0.1 mV | 0.0061 mV at ss_hot, the worst corner (row 0.5) | step bench, extracted |
| beta x GBW of the hold loop, its time constant | >= 25 MHz, tau <= 6.4 ns | 35.2 MHz, 4.52 ns at tt; 30.5 MHz, 5.21 ns at ss_hot (29.5 MHz, 5.39 ns at ss_cold, the least: docs/model.md) | model bench's hold deck |
| loop phase margin; CM loop | 65 deg; 55 deg | 70.2 deg at ff_cold; 99.2 deg at ff_cold (rows 60, 45); the OTA's stage-1 CM loop 76.9 deg at ff_hot and its replica loop 90.3 deg at ff_cold; in track the CM loop 85.5 deg at ff_cold, the stage-1 CM loop 79.7 deg at ff_hot and the replica loop 89.8 deg at ff_cold (rows 45); at the crossings of docs/crossings.md the hold loop 69.8 deg and more (outside CI) | loop and inner_loops benches, extracted, both phases |
| supply current at 1.2 V | 0.8 mA | 0.538 mA (row 1.2) | sine bench at tt, extracted |
| bias start-up | 0.5 % at 4 us after a 1 us ramp; line sensitivity 10 %/V | not read at 4 us; at 20 us (the row's time) 0 % on the 1 us ramp at every corner; **12.3 %/V** at ss_hot, **11.4 %/V** at ff_hot | startup bench, schematic |
| device voltage | 1.30 V | 1.2899 V at ff_cold (rows device_voltage_budget and device_voltage_budget_clocked, with the power events) | stress bench, extracted |
| OTA DC gain at the swing ends | 68 dB | **56.7 dB** at ss_hot, **67.7 dB** at tt (in the hold loop); 51.5 dB at ff, 1.08 V, 125 C (open loop, a private deck, docs/failures.md F46, F47) | model bench's hold deck |

The model at every corner (`make model-all` on e4f2bc7, the circuit of 8c2ead4, docs/model.md;
outside CI), beside the transistors' SFDR of the CI run (the sine bench at each corner):

| corner | model SFDR (dB) | transistors' SFDR (dB) | noise (uVrms) | offset sigma (mV) | SNDR with noise and mismatch (dB) |
|---|---|---|---|---|---|
| tt | 102.89 | 101.73 | 137.0 | 0.657 | 68.22 |
| ss_cold | 95.47 | 93.53 | 113.4 | 0.650 | 69.85 |
| ss_hot | 86.96 | 85.71 | 149.1 | 0.615 | 67.42 |
| ff_cold | 105.14 | 106.09 | 129.4 | 0.704 | 68.72 |
| ff_hot | 90.91 | 90.85 | 173.8 | 0.677 | 66.13 |

The model agrees with the transistors within 2.0 dB at every corner (1.2 dB at tt, the row; the
largest gap at ss_cold, 95.5 against 93.5 dB). The noise is within 200 uVrms at every corner (the
specification's row at ss_hot, the project's noise_fast at ff_hot, 173.8 uVrms, the largest: the
bcs MIM's smaller Cs raises every kT/C-like term, docs/failures.md F29).

How the model reaches its figures (abish/model.py, each equation with its reference): the
sampling network's lag a + C_eff Ron(vin) from ramps through the sampling instant (Ron from the
current into Cs, and from the triode equation of the switch's measured beta and VT); the
channel's static transfer from a nine-level DC staircase, referred to the sampled value through
the hold loop's equation vout = s + f(vout)/beta, with f the OTA's input over the output swing
from a DC sweep of the held channel; the S3 pedestal from the fast-transition injection
equation (the gate's measured edge rate; -3.95 mV at tt against -5.13 mV in the block bench,
common mode); settling from the slew rate and the loop's unity gain; noise and offset as above.

## Area and current

| quantity | figure | source |
|---|---|---|
| core area (abish_core: four bootstraps, Cs arrays with dummies, S3, S5) | 19682 um2 (147.8 x 134.1 um bounding box) | signoff's figure for the drawn core (`signoff run signoff/abish_core.toml`) |
| whole channel | not drawn: the OTA, CMFB, bias and clock generator stay schematic in this release | |
| supply current at 1.2 V, 27 C (tt) | 0.538 mA | sine bench, mean over the record, extracted |
| supply current, other corners | 0.369 mA (ss_cold), 0.650 mA (ss_hot), 0.500 mA (ff_cold), 0.965 mA (ff_hot, 1.32 V, 125 C), 0.921 mA (ff, 1.08 V, 125 C) | the same bench at each corner; the row holds at tt only |
| the clock pin | no static current: 0.10 to 0.18 uA on average from the clock source (the charge of its edges), leakage held high or low 0.07 nA to 0.15 uA (the former divider: 33 uA held high at 1.32 V) | timing_swing bench (ss_cold with clk at 1.32 V, ff_hot with clk at 1.08 V) |

## Limits of this release

- Power cycle: the first held sample after the supply is back is the channel's wake-up (as after
  any supply ramp), not the settled value (signoff/pending, power_cycle_first_sample). The
  detector's start under mismatch, 1.017 V mean + 3 sigma at ss_cold on 40 seeds, is 63 mV under
  the supply's minimum (over the design check's own 1.0 V; signoff/pending, pok_trip_mismatch).
- Simulation: with a 10 ns largest time step ngspice stops ("timestep too small") at the idle
  detector's flip at ff_cold and ff_hot (at ff_hot also with 5 ns, docs/failures.md F46), and
  with ngspice's default options (trap, reltol 1e-3, abstol 1e-12) at ordinary clock edges; the cause is a Newton iterate turning NaN, not found
  in the circuit (docs/failures.md F40). Every run of this project went through with `.options
  method=gear reltol=1e-4 abstol=1e-13` and a largest step of 1 ns (2 ns for long clock stops):
  use those in a top-level run.
- A clock stopped high is a hold for the idle time only (2.4 to 4.5 us): the channel then returns
  to track and the held value is lost; a next stage must read within the idle time of clk's rise
  when the clock may stop high.
- Device voltage has 10 mV of margin to its 1.30 V design budget at the named corners (1.2899 V at
  ff_cold, `stress`, with the power events); at the crossings ss and fs, 1.32 V, 125 C the stress
  bench reads 1.2868 and 1.2874 V (outside CI, docs/crossings.md).
- The loop and model decks' hold operating point at ff_hot has its output CM 60 mV above the
  channel's transient hold (0.7376 against 0.6772 V), set by cmfb's DC path in those decks, which
  carries the CMFB keeper's leakage in hold (docs/failures.md F36, F43; in signoff/pending); the stability rows there are read on it. The
  decks find the hold state in up to three steps (benches/holdop.py); each says which.
- The noise split misses its budgets at ff_hot (hold phase against 135 uV, total against 160 uV);
  the rows (200 uVrms at ss_hot and ff_hot) are met.
- Only abish_core is drawn; the other blocks are simulated from their schematics with
  estimated wire loads. The clock generator's idle timer (1 Mohm of rppd, 3 pF) adds about
  4000 um2 when drawn.

## Plots

Made by docs/datasheet.py (what `make datasheet` runs) from the folders of the run above; each
plot's title names its netlist and run folder:

- SFDR at every corner (extracted): ![SFDR against corner](datasheet/sfdr_corner.png)
- the transistors' 64-point spectrum at tt (extracted) beside the model's 4096-point one with
  noise and mismatch (model): ![spectra](datasheet/spectrum.png)
- settling after full-scale steps at ss_cold (extracted): ![settling](datasheet/settling.png)
- offset of the 40 mismatch seeds at ss_cold (extracted): ![offset histogram](datasheet/offset_hist.png)
- bias start-up on the 1 us and 1 ms supply ramps (schematic): ![start-up](datasheet/startup.png)
- the drawn core (layout/core.py, rendered by `make layout-png`): ![layout](layout.png)
