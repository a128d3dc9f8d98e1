# ABISH: figures of one signoff run

From the run folders `build/signoff/abish` (signoff verdict OPEN) and `build/signoff/abish_core` (verdict PASS), by docs/datasheet.py; the table is docs/results.py's.

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| function_tt | <= 5 | 0.2787 at tt | mV | tt: 0.2787 | schematic | 4.721 |
| function | <= 5 | 0.6492 at ff_hot | mV | tt: 0.2787, ss_cold: 0.2283, ss_hot: 0.5526, ff_cold: 0.2522, ff_hot: 0.6492 | schematic | 4.351 |
| sfdr | >= 62 | 85.83 at ss_hot | dB | tt: 99.63, ss_cold: 91.97, ss_hot: 85.83, ff_cold: 105.9, ff_hot: 90.2 | schematic | 23.83 |
| settling | <= 0.5 | 0.0057 at ss_cold | mV | tt: 0.0027, ss_cold: 0.0057, ss_hot: 0.0055, ff_cold: 0.0022, ff_hot: 0.0015 | schematic | 0.4943 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.061, sigma 0.783: -2.289 to +2.411 | mV | ss_cold, 3sigma of 40 samples | schematic | 6.589 |
| startup | <= 5 | 2.364 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.8909, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.419, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.364 | schematic | 2.636 |
| noise | <= 200 | 155.3 at ss_hot | uVrms | ss_hot: 155.3 | schematic | 44.73 |
| supply_current | <= 1.2 | 0.5456 at tt | mA | tt: 0.5456 | schematic | 0.6544 |
| device_voltage | <= 1.32 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0301 |
| stability | >= 60 | 85.7 at ff_hot | deg | tt: 88.01, ss_cold: 91.1, ss_hot: 89.24, ff_cold: 86.11, ff_hot: 85.7 | schematic | 25.7 |
| cm_stability | >= 45 | 106.9 at ff_cold | deg | tt: 108.1, ss_cold: 109.1, ss_hot: 110.4, ff_cold: 106.9, ff_hot: 110.3 | schematic | 61.86 |
| model_sfdr | <= 3 | 1.918 at tt | dB | tt: 1.918 | schematic | 1.082 |
| sfdr_stretch | >= 66 (stretch) | 85.83 at ss_hot | dB | tt: 99.63, ss_cold: 91.97, ss_hot: 85.83, ff_cold: 105.9, ff_hot: 90.2 | schematic | 19.83 |
| sndr_model | >= 58 (stretch) | 67.07 at ss_hot | dB | ss_hot: 67.07 | schematic | 9.074 |
| sfdr_ff_low_supply | >= 62 | 75.36 at ff_hot vdd=1.08 | dB | ff_hot vdd=1.08: 75.36 | schematic | 13.36 |
| sfdr_ff_low_supply_mismatch | >= 62 | 74.3 at ff_hot vdd=1.08 sample 3 | dB | ff_hot vdd=1.08 sample 1: 75.2, ff_hot vdd=1.08 sample 2: 75.98, ff_hot vdd=1.08 sample 3: 74.3, ff_hot vdd=1.08 sample 4: 75.66, ff_hot vdd=1.08 sample 5: 75.89, ff_hot vdd=1.08 sample 6: 75.61, ff_hot vdd=1.08 sample 7: 75.99, ff_hot vdd=1.08 sample 8: 75.01, ff_hot vdd=1.08 sample 9: 74.41, ff_hot vdd=1.08 sample 10: 76.12 | schematic | 12.3 |
| device_voltage_budget | <= 1.3 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0101 |
| device_voltage_budget_clocked | <= 1.3 | 1.289 at ff_cold clkup=0 | V | tt clkup=0: 1.176, ss_cold clkup=0: 1.152, ss_hot clkup=0: 1.062, ff_cold clkup=0: 1.289, ff_hot clkup=0: 1.285 | schematic | 0.0109 |
| cm_stability_track | >= 45 | 95.77 at ff_cold trk=1 | deg | tt trk=1: 98.79, ss_cold trk=1: 99.61, ss_hot trk=1: 101.1, ff_cold trk=1: 95.77, ff_hot trk=1: 98.73 | schematic | 50.77 |
| stage1_cm_stability | >= 45 | 109 at ss_hot | deg | tt: 113.5, ss_cold: 110.6, ss_hot: 109, ff_cold: 115, ff_hot: 112.3 | schematic | 63.99 |
| replica_stability | >= 45 | 91.05 at ff_cold | deg | tt: 91.82, ss_cold: 91.72, ss_hot: 92.91, ff_cold: 91.05, ff_hot: 91.83 | schematic | 46.05 |
| stage1_cm_stability_track | >= 45 | 113 at ff_cold trk=1 | deg | tt trk=1: 116.6, ss_cold trk=1: 115.6, ss_hot trk=1: 119.6, ff_cold trk=1: 113, ff_hot trk=1: 122 | schematic | 67.97 |
| replica_stability_track | >= 45 | 90.65 at ff_cold trk=1 | deg | tt trk=1: 91.45, ss_cold trk=1: 91.36, ss_hot trk=1: 92.46, ff_cold trk=1: 90.65, ff_hot trk=1: 91.23 | schematic | 45.65 |
| startup_working_current | <= 10 | 3.359 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 1.089, tt tramp=0.001: 1.089, ss_cold tramp=1e-06: 0.6001, ss_cold tramp=0.001: 0.6001, ss_hot tramp=1e-06: 0.6081, ss_hot tramp=0.001: 0.6081, ff_cold tramp=1e-06: 1.405, ff_cold tramp=0.001: 1.405, ff_hot tramp=1e-06: 3.359, ff_hot tramp=0.001: 3.359 | schematic | 6.641 |
| vddl_static_drop | >= 30 | 46.63 at ss_cold | mV | tt: 51.76, ss_cold: 46.63, ss_hot: 46.64, ff_cold: 56.94, ff_hot: 57.57 | schematic | 16.63 |
| output_valid | >= 1.5 | 3.614 at ff_cold | ns | tt: 4.706, ss_cold: 6.932, ss_hot: 6.401, ff_cold: 3.614, ff_hot: 3.8 | schematic | 2.114 |
| sampling_sensitivity | <= 8 | 2.064 at ss_cold | ps/mV | tt: 0.7323, ss_cold: 2.064, ss_hot: 1.64, ff_cold: 0.3769, ff_hot: 0.3218 | schematic | 5.936 |
| swing_function_low_clock | <= 5 | 0.5673 at ff_hot vclk=1.08 | mV | ff_hot vclk=1.08: 0.5673 | schematic | 4.433 |
| swing_function_high_clock | <= 5 | 0.1868 at ss_cold vclk=1.32 | mV | ss_cold vclk=1.32: 0.1868 | schematic | 4.813 |
| swing_sampling_sensitivity_low_clock | <= 8 | 0.2673 at ff_hot vclk=1.08 | ps/mV | ff_hot vclk=1.08: 0.2673 | schematic | 7.733 |
| swing_sampling_sensitivity_high_clock | <= 8 | 2.152 at ss_cold vclk=1.32 | ps/mV | ss_cold vclk=1.32: 2.152 | schematic | 5.848 |
| p1d_after_p1 | >= 0.3 | 0.5333 at ff_hot | ns | tt: 0.7643, ss_cold: 1.244, ss_hot: 1.135, ff_cold: 0.5365, ff_hot: 0.5333 | schematic | 0.2333 |
| p1d_after_p1_max | <= 1.5 | 1.306 at ss_cold | ns | tt: 0.7862, ss_cold: 1.306, ss_hot: 1.177, ff_cold: 0.548, ff_hot: 0.5424 | schematic | 0.1942 |
| gap_p1d_p2 | >= 1 | 1.365 at ff_cold | ns | tt: 2.006, ss_cold: 3.501, ss_hot: 3.054, ff_cold: 1.365, ff_hot: 1.394 | schematic | 0.3646 |
| gap_p1d_p2_max | <= 4 | 3.694 at ss_cold | ns | tt: 2.062, ss_cold: 3.694, ss_hot: 3.172, ff_cold: 1.391, ff_hot: 1.414 | schematic | 0.3063 |
| gap_p2_p1 | >= 1 | 1.371 at ff_cold | ns | tt: 1.997, ss_cold: 3.432, ss_hot: 3.054, ff_cold: 1.371, ff_hot: 1.429 | schematic | 0.371 |
| gap_p2_p1_max | <= 4 | 3.623 at ss_cold | ns | tt: 2.053, ss_cold: 3.623, ss_hot: 3.176, ff_cold: 1.398, ff_hot: 1.452 | schematic | 0.3772 |
| gate_edge_fastest | >= 0.2 | 0.249 at ff_cold | ns | tt: 0.3292, ss_cold: 0.4487, ss_hot: 0.452, ff_cold: 0.249, ff_hot: 0.2606 | schematic | 0.04904 |
| gate_edge_slowest | <= 1 | 0.9042 at ss_cold | ns | tt: 0.6419, ss_cold: 0.9042, ss_hot: 0.884, ff_cold: 0.4841, ff_hot: 0.5089 | schematic | 0.09577 |
| noise_fast | <= 200 | 182.3 at ff_hot | uVrms | ff_hot: 182.3 | schematic | 17.74 |
| restart | <= 0.5 | 0.055 at ff_hot | mV | tt: 0.0032, ss_cold: 0.0046, ff_hot: 0.055 | schematic | 0.445 |
| restart_device_voltage | <= 1.3 | 1.285 at ff_hot | V | tt: 1.177, ss_cold: 1.117, ff_hot: 1.285 | schematic | 0.015 |
| core_device_voltage | <= 1.32 | 1.285 at ff_hot | V | tt: 1.169, ss_cold: 1.07, ff_hot: 1.285 | layout | 0.035 |
| lu_b_margin | >= 0 | 11.07 at ff_hot | um | tt: 11.07, ss_cold: 11.07, ff_hot: 11.07 | layout | 11.07 |
| wide_space_margin | >= 0 | 0.06 at ff_hot | um | tt: 0.06, ss_cold: 0.06, ff_hot: 0.06 | layout | 0.06 |

Netlists of build/signoff/abish: extracted abish_core; schematic abish_bias, abish_clkgen, abish_cmfb, abish_ota, abish_rx.
Netlists of build/signoff/abish_core: extracted abish_core; schematic none.

Inputs of `build/signoff/abish` (report.json): 24 of 24 files equal to this tree's.

Inputs of `build/signoff/abish_core` (report.json): 13 of 13 files equal to this tree's.

## The model's split against the error budget

The model bench's table at each corner it ran (benches/model.py; figures from the model, its parameters from block simulations with the core extracted), as written in the run:

### ff_hot

```
model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.295 ns + C_eff 1.603 pF x Ron; Ron(vin) 39.1 ohm at 0.3 V, 44.8 ohm at 0.8 V (measured in circuit); lag over the levels 1.3624..1.3628 ns, fit residual 0.108 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 41.9 ohm (beta 36.74 mA/V2, VT 0.356 V, Vgs 1.006 V); in circuit 39.1 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.1 ohm (beta 37.53 mA/V2, VT 0.401 V, Vgs 1.006 V); in circuit 41.8 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.3 ohm (beta 38.12 mA/V2, VT 0.439 V, Vgs 1.006 V); in circuit 44.8 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0313 mV + 0.999746 vd -0.0005e-3 vd^2 -0.0282e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.6492, +0.4742, +0.3205, +0.1762, +0.0357, -0.1047, -0.2489, -0.4026, -0.5779 mV; the model's static chain meets them within 0.09 uV
hold loop: beta 0.7547, unity gain 33.0 MHz, PM 85.7 deg, output CM 0.7376 V (vocm 0.6600); slew 50 V/us, settling tau 4.82 ns, 95.0 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 58.0 dB, 62.5 dB, 58.0 dB
S3 pedestal on x: -4.39 mV from the fast-transition equation (U 3.10 V/ns measured at the gate, C_L 2.40 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -32.51 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -47.20 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 89.6 uV (Cs 1.813 pF, beta 0.755, budget 81); hold phase 158.7 uV (1 kHz..10 GHz, budget 135); total 182.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.675 mV sigma at the output (budget 1.3; largest: xm1 0.378, xm2 0.378, xm3a 0.235), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.036 mV (budget 0.8); |mean| + 3 sigma 2.06 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -87.3 dBc, H3 -87.3 dBc (budget -76, in phase)
  slewing and settling: spur -188.6 dBc, H3 -188.6 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -115.1 dBc, H3 -115.1 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -96.3 dBc, H3 -96.3 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -122.0 dBc, H3 -122.0 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -84.4 dBc (budget -70); whole model SFDR 90.59 dB
4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.676 mV, seeds 1/2): SNDR 65.71 dB, SFDR 88.71 dB
hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
```

### ss_hot

```
model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.817 ns + C_eff 3.460 pF x Ron; Ron(vin) 63.9 ohm at 0.3 V, 81.0 ohm at 0.8 V (measured in circuit); lag over the levels 2.0659..2.0683 ns, fit residual 0.504 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.4 ohm (beta 44.08 mA/V2, VT 0.538 V, Vgs 0.870 V); in circuit 63.9 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.3 ohm (beta 43.03 mA/V2, VT 0.561 V, Vgs 0.870 V); in circuit 71.9 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.6 ohm (beta 41.87 mA/V2, VT 0.581 V, Vgs 0.870 V); in circuit 81.0 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999928 vd -0.0017e-3 vd^2 +0.0020e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.5548, +0.3844, +0.2504, +0.1293, +0.0131, -0.1024, -0.2217, -0.3538, -0.5226 mV; the model's static chain meets them within 0.29 uV
hold loop: beta 0.8000, unity gain 22.3 MHz, PM 89.2 deg, output CM 0.5401 V (vocm 0.5400); slew 30 V/us, settling tau 7.14 ns, 92.2 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 57.0 dB, 62.0 dB, 57.0 dB
S3 pedestal on x: -3.28 mV from the fast-transition equation (U 1.60 V/ns measured at the gate, C_L 2.77 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -37.56 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -49.98 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 78.8 uV (Cs 2.213 pF, beta 0.800, budget 81); hold phase 133.8 uV (1 kHz..10 GHz, budget 135); total 155.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.613 mV sigma at the output (budget 1.3; largest: xm2 0.356, xm1 0.356, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.85 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -87.1 dBc, H3 -87.1 dBc (budget -76, in phase)
  slewing and settling: spur -126.5 dBc, H3 -126.5 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -127.6 dBc, H3 -138.0 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -105.0 dBc, H3 -120.4 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -102.6 dBc, H3 -102.6 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -86.7 dBc (budget -70); whole model SFDR 86.89 dB
4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.613 mV, seeds 1/2): SNDR 67.07 dB, SFDR 85.73 dB
hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
```

### tt

```
model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.456 ns + C_eff 3.084 pF x Ron; Ron(vin) 40.9 ohm at 0.3 V, 50.6 ohm at 0.8 V (measured in circuit); lag over the levels 1.5961..1.5973 ns, fit residual 0.246 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 43.8 ohm (beta 57.13 mA/V2, VT 0.549 V, Vgs 0.948 V); in circuit 40.9 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 47.8 ohm (beta 56.11 mA/V2, VT 0.575 V, Vgs 0.948 V); in circuit 45.5 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 51.9 ohm (beta 54.92 mA/V2, VT 0.597 V, Vgs 0.948 V); in circuit 50.6 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0236 mV + 0.999938 vd -0.0012e-3 vd^2 -0.0002e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2787, +0.2101, +0.1458, +0.0846, +0.0248, -0.0348, -0.0954, -0.1590, -0.2272 mV; the model's static chain meets them within 0.08 uV
hold loop: beta 0.7814, unity gain 25.7 MHz, PM 88.0 deg, output CM 0.5950 V (vocm 0.6000); slew 31 V/us, settling tau 6.20 ns, 94.1 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 67.2 dB, 68.3 dB, 67.2 dB
S3 pedestal on x: -3.98 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.58 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -39.93 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -52.64 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.6 uV (Cs 2.012 pF, beta 0.781, budget 81); hold phase 122.6 uV (1 kHz..10 GHz, budget 135); total 142.5 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.655 mV sigma at the output (budget 1.3; largest: xm1 0.363, xm2 0.363, xm3a 0.237), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.025 mV (budget 0.8); |mean| + 3 sigma 1.99 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -105.8 dBc, H3 -105.8 dBc (budget -76, in phase)
  slewing and settling: spur -142.6 dBc, H3 -142.6 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -130.8 dBc, H3 -159.9 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -111.7 dBc, H3 -111.7 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -109.5 dBc, H3 -109.5 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -101.4 dBc (budget -70); whole model SFDR 101.55 dB
transistors (benches/sine.sp run here): SFDR 99.63 dB, worst spur in bin 29
4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.655 mV, seeds 1/2): SNDR 67.88 dB, SFDR 91.76 dB
hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
```

## Plots

- [sfdr_corner.png](sfdr_corner.png): SFDR at 5 corners
- [spectrum.png](spectrum.png): transistor spectrum; model spectrum
- [settling.png](settling.png): step output at ss_cold
- [offset_hist.png](offset_hist.png): offset, 40 seeds
- [startup.png](startup.png): start-up at 10 runs (ff_cold, ff_hot, ss_cold, ss_hot, tt)
- [layout.png](../layout.png): the drawn core, docs/layout.png as `make layout-png` last rendered build/layout/abish_core.gds (not checked against this run's GDS)
