# ABISH: figures of one signoff run

From the run folders `build/signoff/abish` (signoff verdict PASS) and `build/signoff/abish_core` (verdict PASS), by docs/datasheet.py; the table is docs/results.py's.

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| function_tt | <= 5 | 0.3201 at tt | mV | tt: 0.3201 | schematic | 4.68 |
| function | <= 5 | 0.9617 at ss_hot | mV | tt: 0.3201, ss_cold: 0.2655, ss_hot: 0.9617, ff_cold: 0.2783, ff_hot: 0.8201 | schematic | 4.038 |
| sfdr | >= 62 | 76.69 at ss_hot | dB | tt: 98.76, ss_cold: 94.61, ss_hot: 76.69, ff_cold: 105.2, ff_hot: 85.02 | schematic | 14.69 |
| settling | <= 0.5 | 0.034 at ss_hot | mV | tt: 0.0007, ss_cold: 0.0013, ss_hot: 0.034, ff_cold: 0.0007, ff_hot: 0.0007 | schematic | 0.466 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.053, sigma 0.695: -2.031 to +2.136 | mV | ss_cold, 3sigma of 40 samples | schematic | 6.864 |
| startup | <= 5 | 2.418 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.9092, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.446, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.418 | schematic | 2.582 |
| noise | <= 200 | 187.9 at ss_hot | uVrms | ss_hot: 187.9 | schematic | 12.08 |
| supply_current | <= 1.2 | 0.7439 at tt | mA | tt: 0.7439 | schematic | 0.4561 |
| device_voltage | <= 1.32 | 1.315 at ff_hot | V | tt: 1.179, ss_cold: 1.072, ss_hot: 1.102, ff_cold: 1.292, ff_hot: 1.315 | schematic | 0.0052 |
| stability | >= 60 | 73.95 at ss_hot | deg | tt: 82.42, ss_cold: 85.06, ss_hot: 73.95, ff_cold: 81.61, ff_hot: 79.19 | schematic | 13.95 |
| cm_stability | >= 45 | 107.7 at ff_cold | deg | tt: 109.3, ss_cold: 109.9, ss_hot: 124.8, ff_cold: 107.7, ff_hot: 115.3 | schematic | 62.67 |
| model_sfdr | <= 3 | 1.13 at tt | dB | tt: 1.13 | schematic | 1.87 |
| sfdr_stretch | >= 66 (stretch) | 76.69 at ss_hot | dB | tt: 98.76, ss_cold: 94.61, ss_hot: 76.69, ff_cold: 105.2, ff_hot: 85.02 | schematic | 10.69 |
| sndr_model | >= 58 (stretch) | 65.14 at ss_hot | dB | ss_hot: 65.14 | schematic | 7.137 |
| stage1_cm_stability | >= 45 | 61.69 at ss_hot | deg | tt: 102.5, ss_cold: 101.9, ss_hot: 61.69, ff_cold: 108.8, ff_hot: 88.47 | schematic | 16.69 |
| replica_stability | >= 45 | 90.38 at ff_cold | deg | tt: 91.21, ss_cold: 91.3, ss_hot: 93.37, ff_cold: 90.38, ff_hot: 91.11 | schematic | 45.38 |
| startup_working_current | <= 10 | 3.142 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0.9028, tt tramp=0.001: 0.9028, ss_cold tramp=1e-06: 0.4378, ss_cold tramp=0.001: 0.4378, ss_hot tramp=1e-06: 0.293, ss_hot tramp=0.001: 0.293, ff_cold tramp=1e-06: 1.289, ff_cold tramp=0.001: 1.289, ff_hot tramp=1e-06: 3.142, ff_hot tramp=0.001: 3.142 | schematic | 6.858 |
| vddl_static_drop | >= 30 | 46.69 at ss_hot | mV | tt: 51.97, ss_cold: 46.76, ss_hot: 46.69, ff_cold: 57.29, ff_hot: 57.57 | schematic | 16.69 |
| output_valid | >= 1.5 | 2.44 at ff_cold | ns | tt: 3.262, ss_cold: 5.036, ss_hot: 4.46, ff_cold: 2.44, ff_hot: 2.45 | schematic | 0.9401 |
| sampling_sensitivity | <= 8 | 0.8554 at ss_cold | ps/mV | tt: 0.3707, ss_cold: 0.8554, ss_hot: 0.619, ff_cold: 0.1692, ff_hot: 0.1176 | schematic | 7.145 |
| p1d_after_p1 | >= 0.3 | 0.5269 at ff_hot | ns | tt: 0.755, ss_cold: 1.223, ss_hot: 1.119, ff_cold: 0.5293, ff_hot: 0.5269 | schematic | 0.2269 |
| p1d_after_p1_max | <= 1.5 | 1.284 at ss_cold | ns | tt: 0.7771, ss_cold: 1.284, ss_hot: 1.161, ff_cold: 0.5406, ff_hot: 0.5357 | schematic | 0.2165 |
| gap_p1d_p2 | >= 1 | 1.346 at ff_cold | ns | tt: 1.979, ss_cold: 3.442, ss_hot: 3.013, ff_cold: 1.346, ff_hot: 1.375 | schematic | 0.3457 |
| gap_p1d_p2_max | <= 4 | 3.631 at ss_cold | ns | tt: 2.033, ss_cold: 3.631, ss_hot: 3.129, ff_cold: 1.371, ff_hot: 1.395 | schematic | 0.3693 |
| gap_p2_p1 | >= 1 | 1.251 at ff_cold | ns | tt: 1.835, ss_cold: 3.18, ss_hot: 2.808, ff_cold: 1.251, ff_hot: 1.293 | schematic | 0.2508 |
| gap_p2_p1_max | <= 4 | 3.354 at ss_cold | ns | tt: 1.885, ss_cold: 3.354, ss_hot: 2.92, ff_cold: 1.275, ff_hot: 1.312 | schematic | 0.6457 |
| gate_edge_fastest | >= 0.2 | 0.2482 at ff_cold | ns | tt: 0.3282, ss_cold: 0.4476, ss_hot: 0.4485, ff_cold: 0.2482, ff_hot: 0.2593 | schematic | 0.04819 |
| gate_edge_slowest | <= 1 | 0.9012 at ss_cold | ns | tt: 0.6392, ss_cold: 0.9012, ss_hot: 0.881, ff_cold: 0.4824, ff_hot: 0.5077 | schematic | 0.09883 |
| core_device_voltage | <= 1.32 | 1.29 at ff_hot | V | tt: 1.173, ss_cold: 1.071, ff_hot: 1.29 | layout | 0.0299 |
| lu_b_margin | >= 0 | 11.07 at ff_hot | um | tt: 11.07, ss_cold: 11.07, ff_hot: 11.07 | layout | 11.07 |
| wide_space_margin | >= 0 | 0.06 at ff_hot | um | tt: 0.06, ss_cold: 0.06, ff_hot: 0.06 | layout | 0.06 |

Netlists of build/signoff/abish: extracted abish_core; schematic abish_bias, abish_clkgen, abish_cmfb, abish_ota.
Netlists of build/signoff/abish_core: extracted abish_core; schematic none.

Inputs of `build/signoff/abish` (report.json): 20 of 21 files equal to this tree's; different here: build/layout/abish_core.gds.

Inputs of `build/signoff/abish_core` (report.json): 10 of 11 files equal to this tree's; different here: build/layout/abish_core.gds.

## The model's split against the error budget

The model bench's table at each corner it ran (benches/model.py; figures from the model, its parameters from block simulations with the core extracted), as written in the run:

### ss_hot

```
model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.836 ns + C_eff 3.096 pF x Ron; Ron(vin) 63.6 ohm at 0.3 V, 80.5 ohm at 0.8 V (measured in circuit); lag over the levels 2.0574..2.0593 ns, fit residual 0.208 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.0 ohm (beta 44.10 mA/V2, VT 0.538 V, Vgs 0.872 V); in circuit 63.6 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 74.8 ohm (beta 43.07 mA/V2, VT 0.561 V, Vgs 0.872 V); in circuit 71.5 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.0 ohm (beta 41.92 mA/V2, VT 0.581 V, Vgs 0.872 V); in circuit 80.5 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0123 mV + 0.999924 vd -0.0021e-3 vd^2 +0.0038e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9640, +0.6095, +0.3832, +0.1921, +0.0121, -0.1677, -0.3585, -0.5842, -0.9362 mV; the model's static chain meets them within 1.43 uV
hold loop: beta 0.7928, unity gain 27.1 MHz, PM 73.9 deg, output CM 0.5296 V (vocm 0.5400); slew 46 V/us, settling tau 5.87 ns, 92.8 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 51.2 dB, 58.9 dB, 51.2 dB
S3 pedestal on x: -3.25 mV from the fast-transition equation (U 1.64 V/ns measured at the gate, C_L 2.79 pF), -3.50 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -36.34 mV (slow transition, U 0.58 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -48.33 mV (slow transition, U 0.58 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 170.4 uV (1 kHz..10 GHz, budget 135); total 187.9 uV (budget 160, limit 200 at ss_hot)
offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.202), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.012 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -78.9 dBc, H3 -78.9 dBc (budget -76, in phase)
  slewing and settling: spur -158.1 dBc, H3 -158.1 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -125.5 dBc, H3 -132.5 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -91.1 dBc, H3 -91.1 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -104.0 dBc, H3 -104.0 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -77.0 dBc (budget -70); whole model SFDR 77.03 dB
4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.617 mV, seeds 1/2): SNDR 65.14 dB, SFDR 76.55 dB
```

### tt

```
model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.470 ns + C_eff 2.708 pF x Ron; Ron(vin) 40.7 ohm at 0.3 V, 50.3 ohm at 0.8 V (measured in circuit); lag over the levels 1.5924..1.5931 ns, fit residual 0.030 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 43.6 ohm (beta 57.10 mA/V2, VT 0.549 V, Vgs 0.950 V); in circuit 40.7 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 47.5 ohm (beta 56.10 mA/V2, VT 0.575 V, Vgs 0.950 V); in circuit 45.3 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 51.6 ohm (beta 54.93 mA/V2, VT 0.597 V, Vgs 0.950 V); in circuit 50.3 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0230 mV + 0.999931 vd -0.0018e-3 vd^2 +0.0030e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3201, +0.2396, +0.1658, +0.0955, +0.0265, -0.0424, -0.1125, -0.1858, -0.2661 mV; the model's static chain meets them within 0.02 uV
hold loop: beta 0.7748, unity gain 31.5 MHz, PM 82.4 deg, output CM 0.5931 V (vocm 0.6000); slew 48 V/us, settling tau 5.05 ns, 94.4 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 66.0 dB, 67.5 dB, 66.0 dB
S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.60 V/ns measured at the gate, C_L 2.60 pF), -5.13 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -38.85 mV (slow transition, U 0.98 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -51.19 mV (slow transition, U 0.98 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 138.2 uV (1 kHz..10 GHz, budget 135); total 156.3 uV (budget 160, limit 200 at ss_hot)
offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm2 0.366, xm1 0.366, xm3a 0.237), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -102.3 dBc, H3 -102.3 dBc (budget -76, in phase)
  slewing and settling: spur -180.1 dBc, H3 -180.1 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -127.0 dBc, H3 -134.6 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -112.2 dBc, H3 -112.2 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -111.2 dBc, H3 -111.2 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -99.5 dBc (budget -70); whole model SFDR 99.89 dB
transistors (benches/sine.sp run here): SFDR 98.76 dB, worst spur in bin 29
4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.07 dB, SFDR 90.96 dB
```

## Plots

- [sfdr_corner.png](sfdr_corner.png): SFDR at 5 corners
- [spectrum.png](spectrum.png): transistor spectrum; model spectrum
- [settling.png](settling.png): step output at ss_cold
- [offset_hist.png](offset_hist.png): offset, 40 seeds
- [startup.png](startup.png): start-up at 10 runs (ff_cold, ff_hot, ss_cold, ss_hot, tt)
- [layout.png](../layout.png): the drawn core, docs/layout.png as `make layout-png` last rendered build/layout/abish_core.gds (not checked against this run's GDS)
