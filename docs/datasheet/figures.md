# ABISH: figures of one signoff run

From the run folders `build/signoff/abish` (signoff verdict OPEN) and `build/signoff/abish_core` (verdict PASS), by docs/datasheet.py; the table is docs/results.py's.

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| function_tt | <= 5 | 0.3122 at tt | mV | tt: 0.3122 | schematic | 4.688 |
| function | <= 5 | 0.9502 at ss_hot | mV | tt: 0.3122, ss_cold: 0.2629, ss_hot: 0.9502, ff_cold: 0.2691, ff_hot: 0.8232 | schematic | 4.05 |
| sfdr | >= 62 | 76.12 at ss_hot | dB | tt: 97.96, ss_cold: 91.04, ss_hot: 76.12, ff_cold: 104.4, ff_hot: 83.37 | schematic | 14.12 |
| settling | <= 0.5 | 0.006 at ss_hot | mV | tt: 0.0026, ss_cold: 0.0031, ss_hot: 0.006, ff_cold: 0.0015, ff_hot: 0.0023 | schematic | 0.494 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.067, sigma 0.804: -2.344 to +2.478 | mV | ss_cold, 3sigma of 40 samples | schematic | 6.522 |
| startup | <= 5 | 2.364 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.8909, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.419, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.364 | schematic | 2.636 |
| noise | <= 200 | 156 at ss_hot | uVrms | ss_hot: 156 | schematic | 44 |
| supply_current | <= 1.2 | 0.7533 at tt | mA | tt: 0.7533 | schematic | 0.4467 |
| device_voltage | <= 1.32 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0301 |
| stability | >= 60 | 81.19 at ff_hot | deg | tt: 84.19, ss_cold: 87.29, ss_hot: 85.08, ff_cold: 82.67, ff_hot: 81.19 | schematic | 21.19 |
| cm_stability | >= 45 | 106.2 at ff_cold | deg | tt: 107.7, ss_cold: 108.6, ss_hot: 113.5, ff_cold: 106.2, ff_hot: 115 | schematic | 61.24 |
| model_sfdr | <= 3 | 0.905 at tt | dB | tt: 0.905 | schematic | 2.095 |
| sfdr_stretch | >= 66 (stretch) | 76.12 at ss_hot | dB | tt: 97.96, ss_cold: 91.04, ss_hot: 76.12, ff_cold: 104.4, ff_hot: 83.37 | schematic | 10.12 |
| sndr_model | >= 58 (stretch) | 66.58 at ss_hot | dB | ss_hot: 66.58 | schematic | 8.578 |
| device_voltage_budget | <= 1.3 | 1.29 at ff_cold | V | tt: 1.177, ss_cold: 1.082, ss_hot: 1.061, ff_cold: 1.29, ff_hot: 1.285 | schematic | 0.0101 |
| device_voltage_budget_clocked | <= 1.3 | 1.289 at ff_cold clkup=0 | V | tt clkup=0: 1.177, ss_cold clkup=0: 1.152, ss_hot clkup=0: 1.062, ff_cold clkup=0: 1.289, ff_hot clkup=0: 1.284 | schematic | 0.0108 |
| cm_stability_track | >= 45 | 94.09 at ff_cold trk=1 | deg | tt trk=1: 97.17, ss_cold trk=1: 97.81, ss_hot trk=1: 99.96, ff_cold trk=1: 94.09, ff_hot trk=1: 97.79 | schematic | 49.09 |
| stage1_cm_stability | >= 45 | 91.7 at ss_hot | deg | tt: 108.4, ss_cold: 105.8, ss_hot: 91.7, ff_cold: 111.9, ff_hot: 95.14 | schematic | 46.7 |
| replica_stability | >= 45 | 90.38 at ff_cold | deg | tt: 91.21, ss_cold: 91.31, ss_hot: 93.8, ff_cold: 90.38, ff_hot: 91.12 | schematic | 45.38 |
| stage1_cm_stability_track | >= 45 | 111 at ff_cold trk=1 | deg | tt trk=1: 114.9, ss_cold trk=1: 114.1, ss_hot trk=1: 118.5, ff_cold trk=1: 111, ff_hot trk=1: 120.2 | schematic | 66.01 |
| replica_stability_track | >= 45 | 89.69 at ff_cold trk=1 | deg | tt trk=1: 90.54, ss_cold trk=1: 90.6, ss_hot trk=1: 92.97, ff_cold trk=1: 89.69, ff_hot trk=1: 90.25 | schematic | 44.69 |
| startup_working_current | <= 10 | 3.359 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 1.089, tt tramp=0.001: 1.089, ss_cold tramp=1e-06: 0.6001, ss_cold tramp=0.001: 0.6001, ss_hot tramp=1e-06: 0.6081, ss_hot tramp=0.001: 0.6081, ff_cold tramp=1e-06: 1.405, ff_cold tramp=0.001: 1.405, ff_hot tramp=1e-06: 3.359, ff_hot tramp=0.001: 3.359 | schematic | 6.641 |
| vddl_static_drop | >= 30 | 46.63 at ss_cold | mV | tt: 51.76, ss_cold: 46.63, ss_hot: 46.64, ff_cold: 56.94, ff_hot: 57.57 | schematic | 16.63 |
| output_valid | >= 1.5 | 3.613 at ff_cold | ns | tt: 4.71, ss_cold: 6.933, ss_hot: 6.397, ff_cold: 3.613, ff_hot: 3.802 | schematic | 2.113 |
| sampling_sensitivity | <= 8 | 2.037 at ss_cold | ps/mV | tt: 0.7068, ss_cold: 2.037, ss_hot: 1.548, ff_cold: 0.3285, ff_hot: 0.2944 | schematic | 5.963 |
| swing_function_low_clock | <= 5 | 0.7316 at ff_hot vclk=1.08 | mV | ff_hot vclk=1.08: 0.7316 | schematic | 4.268 |
| swing_function_high_clock | <= 5 | 0.2207 at ss_cold vclk=1.32 | mV | ss_cold vclk=1.32: 0.2207 | schematic | 4.779 |
| swing_sampling_sensitivity_low_clock | <= 8 | 0.2658 at ff_hot vclk=1.08 | ps/mV | ff_hot vclk=1.08: 0.2658 | schematic | 7.734 |
| swing_sampling_sensitivity_high_clock | <= 8 | 2.103 at ss_cold vclk=1.32 | ps/mV | ss_cold vclk=1.32: 2.103 | schematic | 5.897 |
| p1d_after_p1 | >= 0.3 | 0.5323 at ff_hot | ns | tt: 0.7637, ss_cold: 1.244, ss_hot: 1.134, ff_cold: 0.5361, ff_hot: 0.5323 | schematic | 0.2323 |
| p1d_after_p1_max | <= 1.5 | 1.306 at ss_cold | ns | tt: 0.7858, ss_cold: 1.306, ss_hot: 1.177, ff_cold: 0.5477, ff_hot: 0.5414 | schematic | 0.1944 |
| gap_p1d_p2 | >= 1 | 1.365 at ff_cold | ns | tt: 2.006, ss_cold: 3.501, ss_hot: 3.054, ff_cold: 1.365, ff_hot: 1.393 | schematic | 0.3645 |
| gap_p1d_p2_max | <= 4 | 3.693 at ss_cold | ns | tt: 2.062, ss_cold: 3.693, ss_hot: 3.172, ff_cold: 1.39, ff_hot: 1.414 | schematic | 0.3068 |
| gap_p2_p1 | >= 1 | 1.371 at ff_cold | ns | tt: 1.997, ss_cold: 3.43, ss_hot: 3.056, ff_cold: 1.371, ff_hot: 1.428 | schematic | 0.3705 |
| gap_p2_p1_max | <= 4 | 3.623 at ss_cold | ns | tt: 2.052, ss_cold: 3.623, ss_hot: 3.177, ff_cold: 1.397, ff_hot: 1.45 | schematic | 0.3767 |
| gate_edge_fastest | >= 0.2 | 0.25 at ff_cold | ns | tt: 0.3296, ss_cold: 0.4486, ss_hot: 0.4474, ff_cold: 0.25, ff_hot: 0.2607 | schematic | 0.05005 |
| gate_edge_slowest | <= 1 | 0.9034 at ss_cold | ns | tt: 0.6393, ss_cold: 0.9034, ss_hot: 0.8839, ff_cold: 0.4839, ff_hot: 0.5095 | schematic | 0.09657 |
| noise_fast | <= 200 | 184 at ff_hot | uVrms | ff_hot: 184 | schematic | 15.96 |
| restart | <= 0.5 | 0.0573 at ff_hot | mV | tt: 0.0026, ss_cold: 0.0044, ff_hot: 0.0573 | schematic | 0.4427 |
| restart_device_voltage | <= 1.3 | 1.285 at ff_hot | V | tt: 1.177, ss_cold: 1.116, ff_hot: 1.285 | schematic | 0.0152 |
| core_device_voltage | <= 1.32 | 1.285 at ff_hot | V | tt: 1.169, ss_cold: 1.071, ff_hot: 1.285 | layout | 0.0352 |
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
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.8232, +0.5781, +0.3806, +0.2051, +0.0380, -0.1291, -0.3050, -0.5031, -0.7499 mV; the model's static chain meets them within 0.10 uV
hold loop: beta 0.7478, unity gain 40.5 MHz, PM 81.2 deg, output CM 0.7245 V (vocm 0.6600); slew 66 V/us, settling tau 3.93 ns, 95.0 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 54.6 dB, 61.1 dB, 54.6 dB
S3 pedestal on x: -4.35 mV from the fast-transition equation (U 3.10 V/ns measured at the gate, C_L 2.42 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -31.71 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -46.00 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 90.1 uV (Cs 1.813 pF, beta 0.748, budget 81); hold phase 160.5 uV (1 kHz..10 GHz, budget 135); total 184.0 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.689 mV sigma at the output (budget 1.3; largest: xm1 0.381, xm2 0.381, xm3a 0.243), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.11 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -81.0 dBc, H3 -81.0 dBc (budget -76, in phase)
  slewing and settling: spur -229.9 dBc, H3 -229.9 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -115.1 dBc, H3 -115.1 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -92.7 dBc, H3 -92.7 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -122.0 dBc, H3 -122.0 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -78.9 dBc (budget -70); whole model SFDR 83.41 dB
4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.689 mV, seeds 1/2): SNDR 65.56 dB, SFDR 82.55 dB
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
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9552, +0.6013, +0.3730, +0.1859, +0.0132, -0.1581, -0.3423, -0.5682, -0.9179 mV; the model's static chain meets them within 1.19 uV
hold loop: beta 0.7925, unity gain 27.4 MHz, PM 85.1 deg, output CM 0.5376 V (vocm 0.5400); slew 40 V/us, settling tau 5.81 ns, 92.2 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 50.5 dB, 58.8 dB, 50.5 dB
S3 pedestal on x: -3.24 mV from the fast-transition equation (U 1.60 V/ns measured at the gate, C_L 2.79 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -36.26 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -48.23 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 134.4 uV (1 kHz..10 GHz, budget 135); total 156.0 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.87 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -77.5 dBc, H3 -77.5 dBc (budget -76, in phase)
  slewing and settling: spur -154.1 dBc, H3 -154.1 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -127.6 dBc, H3 -138.0 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -96.1 dBc, H3 -96.1 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -102.6 dBc, H3 -102.6 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -76.5 dBc (budget -70); whole model SFDR 76.56 dB
4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.618 mV, seeds 1/2): SNDR 66.58 dB, SFDR 76.21 dB
hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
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
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3122, +0.2329, +0.1607, +0.0924, +0.0258, -0.0406, -0.1085, -0.1801, -0.2595 mV; the model's static chain meets them within 0.02 uV
hold loop: beta 0.7746, unity gain 32.0 MHz, PM 84.2 deg, output CM 0.5938 V (vocm 0.6000); slew 44 V/us, settling tau 4.97 ns, 94.1 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 65.8 dB, 67.4 dB, 65.8 dB
S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.60 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -38.78 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -51.11 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 123.9 uV (1 kHz..10 GHz, budget 135); total 143.8 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm2 0.367, xm1 0.367, xm3a 0.238), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -102.1 dBc, H3 -102.1 dBc (budget -76, in phase)
  slewing and settling: spur -178.8 dBc, H3 -178.8 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -130.8 dBc, H3 -159.9 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -109.8 dBc, H3 -109.8 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -109.5 dBc, H3 -109.5 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -98.7 dBc (budget -70); whole model SFDR 98.86 dB
transistors (benches/sine.sp run here): SFDR 97.96 dB, worst spur in bin 29
4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.79 dB, SFDR 91.69 dB
hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
```

## Plots

- [sfdr_corner.png](sfdr_corner.png): SFDR at 5 corners
- [spectrum.png](spectrum.png): transistor spectrum; model spectrum
- [settling.png](settling.png): step output at ss_cold
- [offset_hist.png](offset_hist.png): offset, 40 seeds
- [startup.png](startup.png): start-up at 10 runs (ff_cold, ff_hot, ss_cold, ss_hot, tt)
- [layout.png](../layout.png): the drawn core, docs/layout.png as `make layout-png` last rendered build/layout/abish_core.gds (not checked against this run's GDS)
