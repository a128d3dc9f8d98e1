# ABISH: figures of one signoff run

From the run folders `build/signoff/abish` (signoff verdict OPEN) and `build/signoff/abish_core` (verdict PASS), by docs/datasheet.py; the table is docs/results.py's.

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
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.6712, +0.4906, +0.3304, +0.1792, +0.0318, -0.1155, -0.2665, -0.4266, -0.6075 mV; the model's static chain meets them within 0.09 uV
hold loop: beta 0.7547, unity gain 47.2 MHz, PM 70.5 deg, output CM 0.7375 V (vocm 0.6600); slew 46 V/us, settling tau 3.37 ns, 95.0 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 58.0 dB, 62.3 dB, 58.0 dB
S3 pedestal on x: -4.39 mV from the fast-transition equation (U 3.10 V/ns measured at the gate, C_L 2.40 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -32.50 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -47.19 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 89.6 uV (Cs 1.813 pF, beta 0.755, budget 81); hold phase 148.9 uV (1 kHz..10 GHz, budget 135); total 173.8 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.677 mV sigma at the output (budget 1.3; largest: xm2 0.378, xm1 0.378, xm3a 0.235), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.032 mV (budget 0.8); |mean| + 3 sigma 2.06 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -87.8 dBc, H3 -87.8 dBc (budget -76, in phase)
  slewing and settling: spur -250.0 dBc, H3 -250.0 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -115.1 dBc, H3 -115.1 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -97.0 dBc, H3 -97.0 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -122.0 dBc, H3 -122.0 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -84.9 dBc (budget -70); whole model SFDR 90.91 dB
4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.677 mV, seeds 1/2): SNDR 66.13 dB, SFDR 89.05 dB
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
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.5975, +0.4156, +0.2706, +0.1386, +0.0118, -0.1138, -0.2429, -0.3845, -0.5628 mV; the model's static chain meets them within 0.31 uV
hold loop: beta 0.7997, unity gain 30.5 MHz, PM 73.6 deg, output CM 0.5402 V (vocm 0.5400); slew 28 V/us, settling tau 5.21 ns, 92.2 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 56.7 dB, 61.4 dB, 56.7 dB
S3 pedestal on x: -3.27 mV from the fast-transition equation (U 1.60 V/ns measured at the gate, C_L 2.77 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -37.49 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -49.89 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 78.8 uV (Cs 2.213 pF, beta 0.800, budget 81); hold phase 126.5 uV (1 kHz..10 GHz, budget 135); total 149.1 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.615 mV sigma at the output (budget 1.3; largest: xm1 0.356, xm2 0.356, xm3a 0.202), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.012 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -87.3 dBc, H3 -87.3 dBc (budget -76, in phase)
  slewing and settling: spur -156.9 dBc, H3 -156.9 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -127.6 dBc, H3 -138.0 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -104.6 dBc, H3 -114.4 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -102.6 dBc, H3 -102.6 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -86.8 dBc (budget -70); whole model SFDR 86.96 dB
4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.615 mV, seeds 1/2): SNDR 67.42 dB, SFDR 85.83 dB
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
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2621, +0.1977, +0.1372, +0.0792, +0.0224, -0.0342, -0.0917, -0.1513, -0.2151 mV; the model's static chain meets them within 0.04 uV
hold loop: beta 0.7813, unity gain 35.2 MHz, PM 72.3 deg, output CM 0.5951 V (vocm 0.6000); slew 29 V/us, settling tau 4.52 ns, 94.1 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 67.7 dB, 68.8 dB, 67.7 dB
S3 pedestal on x: -3.98 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.58 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -39.91 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -52.61 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.6 uV (Cs 2.012 pF, beta 0.781, budget 81); hold phase 116.2 uV (1 kHz..10 GHz, budget 135); total 137.0 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.657 mV sigma at the output (budget 1.3; largest: xm1 0.363, xm2 0.363, xm4a 0.237), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.022 mV (budget 0.8); |mean| + 3 sigma 1.99 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -106.7 dBc, H3 -106.7 dBc (budget -76, in phase)
  slewing and settling: spur -180.9 dBc, H3 -180.9 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -130.8 dBc, H3 -159.9 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -114.5 dBc, H3 -114.5 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -109.5 dBc, H3 -109.5 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -102.7 dBc (budget -70); whole model SFDR 102.89 dB
transistors (benches/sine.sp run here): SFDR 101.73 dB, worst spur in bin 29
4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.657 mV, seeds 1/2): SNDR 68.22 dB, SFDR 92.11 dB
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
