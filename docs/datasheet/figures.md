# ABISH: figures of one signoff run

From the run folders `build/signoff/abish` (signoff verdict PASS) and `build/signoff/abish_core` (verdict PASS), by docs/datasheet.py; the table is docs/results.py's.

| row | limit | worst figure | unit | every corner | netlist | worst margin |
|---|---|---|---|---|---|---|
| function_tt | <= 5 | 0.3127 at tt | mV | tt: 0.3127 | schematic | 4.687 |
| function | <= 5 | 0.9463 at ss_hot | mV | tt: 0.3127, ss_cold: 0.2633, ss_hot: 0.9463, ff_cold: 0.2686, ff_hot: 0.8238 | schematic | 4.054 |
| sfdr | >= 62 | 75.98 at ss_hot | dB | tt: 98.14, ss_cold: 91.52, ss_hot: 75.98, ff_cold: 104.7, ff_hot: 83.31 | schematic | 13.98 |
| settling | <= 0.5 | 0.0061 at ss_hot | mV | tt: 0.0026, ss_cold: 0.0031, ss_hot: 0.0061, ff_cold: 0.0028, ff_hot: 0.0023 | schematic | 0.4939 |
| offset | 3 sigma within >= -9 and <= 9 | mean +0.126, sigma 0.696: -1.962 to +2.213 | mV | ss_cold, 3sigma of 40 samples | schematic | 6.787 |
| startup | <= 5 | 2.364 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 0, tt tramp=0.001: 0.8909, ss_cold tramp=1e-06: 0, ss_cold tramp=0.001: 0, ss_hot tramp=1e-06: 0, ss_hot tramp=0.001: 0, ff_cold tramp=1e-06: 0, ff_cold tramp=0.001: 1.419, ff_hot tramp=1e-06: 0, ff_hot tramp=0.001: 2.364 | schematic | 2.636 |
| noise | <= 200 | 176.3 at ss_hot | uVrms | ss_hot: 176.3 | schematic | 23.66 |
| supply_current | <= 1.2 | 0.7501 at tt | mA | tt: 0.7501 | schematic | 0.4499 |
| device_voltage | <= 1.32 | 1.288 at ff_cold | V | tt: 1.175, ss_cold: 1.075, ss_hot: 1.058, ff_cold: 1.288, ff_hot: 1.283 | schematic | 0.0321 |
| stability | >= 60 | 74.76 at ss_hot | deg | tt: 83.88, ss_cold: 84.91, ss_hot: 74.76, ff_cold: 82.31, ff_hot: 77.81 | schematic | 14.76 |
| cm_stability | >= 45 | 106.3 at ff_cold | deg | tt: 107.8, ss_cold: 108.6, ss_hot: 113.8, ff_cold: 106.3, ff_hot: 118.2 | schematic | 61.3 |
| model_sfdr | <= 3 | 0.818 at tt | dB | tt: 0.818 | schematic | 2.182 |
| sfdr_stretch | >= 66 (stretch) | 75.98 at ss_hot | dB | tt: 98.14, ss_cold: 91.52, ss_hot: 75.98, ff_cold: 104.7, ff_hot: 83.31 | schematic | 9.979 |
| sndr_model | >= 58 (stretch) | 65.62 at ss_hot | dB | ss_hot: 65.62 | schematic | 7.625 |
| device_voltage_budget | <= 1.3 | 1.288 at ff_cold | V | tt: 1.175, ss_cold: 1.075, ss_hot: 1.058, ff_cold: 1.288, ff_hot: 1.283 | schematic | 0.0121 |
| device_voltage_budget_clocked | <= 1.3 | 1.288 at ff_cold clkup=0 | V | tt clkup=0: 1.175, ss_cold clkup=0: 1.076, ss_hot clkup=0: 1.058, ff_cold clkup=0: 1.288, ff_hot clkup=0: 1.283 | schematic | 0.0121 |
| cm_stability_track | >= 45 | 94.08 at ff_cold trk=1 | deg | tt trk=1: 97.16, ss_cold trk=1: 97.8, ss_hot trk=1: 99.95, ff_cold trk=1: 94.08, ff_hot trk=1: 97.79 | schematic | 49.08 |
| stage1_cm_stability | >= 45 | 84.18 at ff_hot | deg | tt: 107.9, ss_cold: 110, ss_hot: 90.22, ff_cold: 111.5, ff_hot: 84.18 | schematic | 39.18 |
| replica_stability | >= 45 | 90.38 at ff_cold | deg | tt: 91.21, ss_cold: 91.3, ss_hot: 93.78, ff_cold: 90.38, ff_hot: 91.1 | schematic | 45.38 |
| stage1_cm_stability_track | >= 45 | 111 at ff_cold trk=1 | deg | tt trk=1: 114.9, ss_cold trk=1: 114.1, ss_hot trk=1: 118.5, ff_cold trk=1: 111, ff_hot trk=1: 120.2 | schematic | 66.01 |
| replica_stability_track | >= 45 | 89.69 at ff_cold trk=1 | deg | tt trk=1: 90.54, ss_cold trk=1: 90.6, ss_hot trk=1: 92.97, ff_cold trk=1: 89.69, ff_hot trk=1: 90.25 | schematic | 44.69 |
| startup_working_current | <= 10 | 3.359 at ff_hot tramp=0.001 | % | tt tramp=1e-06: 1.089, tt tramp=0.001: 1.089, ss_cold tramp=1e-06: 0.6001, ss_cold tramp=0.001: 0.6001, ss_hot tramp=1e-06: 0.6081, ss_hot tramp=0.001: 0.6081, ff_cold tramp=1e-06: 1.405, ff_cold tramp=0.001: 1.405, ff_hot tramp=1e-06: 3.359, ff_hot tramp=0.001: 3.359 | schematic | 6.641 |
| vddl_static_drop | >= 30 | 46.71 at ss_hot | mV | tt: 51.98, ss_cold: 46.76, ss_hot: 46.71, ff_cold: 57.3, ff_hot: 57.78 | schematic | 16.71 |
| output_valid | >= 1.5 | 3.632 at ff_cold | ns | tt: 4.706, ss_cold: 6.934, ss_hot: 6.363, ff_cold: 3.632, ff_hot: 3.789 | schematic | 2.132 |
| sampling_sensitivity | <= 8 | 3.415 at ss_cold | ps/mV | tt: 0.8479, ss_cold: 3.415, ss_hot: 1.762, ff_cold: 0.383, ff_hot: 0.3237 | schematic | 4.585 |
| swing_function_low_clock | <= 5 | 0.7322 at ff_hot vclk=1.08 | mV | ff_hot vclk=1.08: 0.7322 | schematic | 4.268 |
| swing_function_high_clock | <= 5 | 0.2213 at ss_cold vclk=1.32 | mV | ss_cold vclk=1.32: 0.2213 | schematic | 4.779 |
| swing_sampling_sensitivity_low_clock | <= 8 | 0.2725 at ff_hot vclk=1.08 | ps/mV | ff_hot vclk=1.08: 0.2725 | schematic | 7.728 |
| swing_sampling_sensitivity_high_clock | <= 8 | 3.469 at ss_cold vclk=1.32 | ps/mV | ss_cold vclk=1.32: 3.469 | schematic | 4.531 |
| p1d_after_p1 | >= 0.3 | 0.5321 at ff_hot | ns | tt: 0.7634, ss_cold: 1.242, ss_hot: 1.133, ff_cold: 0.5357, ff_hot: 0.5321 | schematic | 0.2321 |
| p1d_after_p1_max | <= 1.5 | 1.304 at ss_cold | ns | tt: 0.7851, ss_cold: 1.304, ss_hot: 1.175, ff_cold: 0.5474, ff_hot: 0.5412 | schematic | 0.1962 |
| gap_p1d_p2 | >= 1 | 1.358 at ff_cold | ns | tt: 1.999, ss_cold: 3.495, ss_hot: 3.046, ff_cold: 1.358, ff_hot: 1.385 | schematic | 0.3576 |
| gap_p1d_p2_max | <= 4 | 3.688 at ss_cold | ns | tt: 2.054, ss_cold: 3.688, ss_hot: 3.165, ff_cold: 1.383, ff_hot: 1.405 | schematic | 0.3119 |
| gap_p2_p1 | >= 1 | 1.366 at ff_cold | ns | tt: 1.992, ss_cold: 3.432, ss_hot: 3.052, ff_cold: 1.366, ff_hot: 1.422 | schematic | 0.366 |
| gap_p2_p1_max | <= 4 | 3.62 at ss_cold | ns | tt: 2.049, ss_cold: 3.62, ss_hot: 3.172, ff_cold: 1.393, ff_hot: 1.444 | schematic | 0.38 |
| gate_edge_fastest | >= 0.2 | 0.2494 at ff_cold | ns | tt: 0.3295, ss_cold: 0.4507, ss_hot: 0.4481, ff_cold: 0.2494, ff_hot: 0.2606 | schematic | 0.04944 |
| gate_edge_slowest | <= 1 | 0.9069 at ss_cold | ns | tt: 0.6437, ss_cold: 0.9069, ss_hot: 0.8861, ff_cold: 0.4849, ff_hot: 0.5108 | schematic | 0.0931 |
| noise_fast | <= 200 | 190.3 at ff_hot | uVrms | ff_hot: 190.3 | schematic | 9.707 |
| restart | <= 0.5 | 0.0595 at ff_hot | mV | tt: 0.0027, ss_cold: 0.0046, ff_hot: 0.0595 | schematic | 0.4405 |
| restart_device_voltage | <= 1.3 | 1.283 at ff_hot | V | tt: 1.175, ss_cold: 1.116, ff_hot: 1.283 | schematic | 0.0172 |
| core_device_voltage | <= 1.32 | 1.283 at ff_hot | V | tt: 1.167, ss_cold: 1.07, ff_hot: 1.283 | layout | 0.0372 |
| lu_b_margin | >= 0 | 11.07 at ff_hot | um | tt: 11.07, ss_cold: 11.07, ff_hot: 11.07 | layout | 11.07 |
| wide_space_margin | >= 0 | 0.06 at ff_hot | um | tt: 0.06, ss_cold: 0.06, ff_hot: 0.06 | layout | 0.06 |

Netlists of build/signoff/abish: extracted abish_core; schematic abish_bias, abish_clkgen, abish_cmfb, abish_ota, abish_rx.
Netlists of build/signoff/abish_core: extracted abish_core; schematic none.

Inputs of `build/signoff/abish` (report.json): 24 of 25 files equal to this tree's; different here: build/layout/abish_core.gds.

Inputs of `build/signoff/abish_core` (report.json): 12 of 13 files equal to this tree's; different here: build/layout/abish_core.gds.

## The model's split against the error budget

The model bench's table at each corner it ran (benches/model.py; figures from the model, its parameters from block simulations with the core extracted), as written in the run:

### ff_hot

```
model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.315 ns + C_eff 1.140 pF x Ron; Ron(vin) 39.3 ohm at 0.3 V, 45.0 ohm at 0.8 V (measured in circuit); lag over the levels 1.3626..1.3628 ns, fit residual 0.029 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 42.0 ohm (beta 36.82 mA/V2, VT 0.357 V, Vgs 1.003 V); in circuit 39.3 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.2 ohm (beta 37.61 mA/V2, VT 0.402 V, Vgs 1.003 V); in circuit 42.0 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.5 ohm (beta 38.19 mA/V2, VT 0.440 V, Vgs 1.003 V); in circuit 45.0 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0312 mV + 0.999746 vd -0.0005e-3 vd^2 -0.0306e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.8238, +0.5784, +0.3808, +0.2052, +0.0380, -0.1293, -0.3053, -0.5036, -0.7506 mV; the model's static chain meets them within 0.10 uV
hold loop: beta 0.7482, unity gain 40.6 MHz, PM 77.8 deg, output CM 0.7252 V (vocm 0.6600); slew 68 V/us, settling tau 3.92 ns, 95.0 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 54.8 dB, 61.2 dB, 54.8 dB
S3 pedestal on x: -4.35 mV from the fast-transition equation (U 3.11 V/ns measured at the gate, C_L 2.42 pF), -8.57 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -31.80 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -46.09 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 90.0 uV (Cs 1.813 pF, beta 0.748, budget 81); hold phase 167.6 uV (1 kHz..10 GHz, budget 135); total 190.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.687 mV sigma at the output (budget 1.3; largest: xm2 0.381, xm1 0.381, xm4a 0.241), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.10 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -81.3 dBc, H3 -81.3 dBc (budget -76, in phase)
  slewing and settling: spur -231.0 dBc, H3 -231.0 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -114.4 dBc, H3 -114.4 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -94.0 dBc, H3 -94.0 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -125.4 dBc, H3 -125.4 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -79.4 dBc (budget -70); whole model SFDR 83.39 dB
4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.687 mV, seeds 1/2): SNDR 65.27 dB, SFDR 82.39 dB
```

### ss_hot

```
model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.847 ns + C_eff 3.008 pF x Ron; Ron(vin) 64.2 ohm at 0.3 V, 81.3 ohm at 0.8 V (measured in circuit); lag over the levels 2.0643..2.0662 ns, fit residual 0.215 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.6 ohm (beta 44.06 mA/V2, VT 0.538 V, Vgs 0.869 V); in circuit 64.2 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.5 ohm (beta 43.00 mA/V2, VT 0.561 V, Vgs 0.869 V); in circuit 72.2 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.9 ohm (beta 41.84 mA/V2, VT 0.581 V, Vgs 0.869 V); in circuit 81.3 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999927 vd -0.0018e-3 vd^2 +0.0025e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9463, +0.5987, +0.3725, +0.1858, +0.0132, -0.1582, -0.3425, -0.5685, -0.9182 mV; the model's static chain meets them within 1.15 uV
hold loop: beta 0.7927, unity gain 27.6 MHz, PM 74.8 deg, output CM 0.5376 V (vocm 0.5400); slew 43 V/us, settling tau 5.76 ns, 92.1 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 50.7 dB, 59.0 dB, 50.7 dB
S3 pedestal on x: -3.25 mV from the fast-transition equation (U 1.61 V/ns measured at the gate, C_L 2.79 pF), -3.48 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -36.28 mV (slow transition, U 0.56 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -48.26 mV (slow transition, U 0.56 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 157.6 uV (1 kHz..10 GHz, budget 135); total 176.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -77.8 dBc, H3 -77.8 dBc (budget -76, in phase)
  slewing and settling: spur -156.9 dBc, H3 -156.9 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -126.9 dBc, H3 -136.0 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -95.0 dBc, H3 -95.0 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -103.9 dBc, H3 -103.9 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -76.6 dBc (budget -70); whole model SFDR 76.71 dB
4096-point model record with noise and mismatch (Ron sigma 0.72 % a side, offset sigma 0.617 mV, seeds 1/2): SNDR 65.62 dB, SFDR 76.28 dB
```

### tt

```
model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
sampling: lag a 1.476 ns + C_eff 2.628 pF x Ron; Ron(vin) 41.1 ohm at 0.3 V, 50.9 ohm at 0.8 V (measured in circuit); lag over the levels 1.5960..1.5968 ns, fit residual 0.029 ps
input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.0 ohm (beta 57.16 mA/V2, VT 0.549 V, Vgs 0.946 V); in circuit 41.1 ohm
input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 48.0 ohm (beta 56.11 mA/V2, VT 0.575 V, Vgs 0.946 V); in circuit 45.7 ohm
input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 52.1 ohm (beta 54.90 mA/V2, VT 0.597 V, Vgs 0.946 V); in circuit 50.9 ohm
the sampler's static transfer (sampling bench) G(vd) = +0.0236 mV + 0.999937 vd -0.0011e-3 vd^2 +0.0006e-3 vd^3
the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3127, +0.2333, +0.1610, +0.0926, +0.0258, -0.0408, -0.1088, -0.1806, -0.2600 mV; the model's static chain meets them within 0.02 uV
hold loop: beta 0.7746, unity gain 32.0 MHz, PM 83.9 deg, output CM 0.5938 V (vocm 0.6000); slew 44 V/us, settling tau 4.97 ns, 94.0 ns to the read
OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 65.9 dB, 67.5 dB, 65.9 dB
S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.56 V/ns measured at the gate, C_L 2.60 pF), -5.11 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
input switch pedestal on plate a at 0.30 V: -38.80 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
input switch pedestal on plate a at 0.80 V: -51.11 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 124.4 uV (1 kHz..10 GHz, budget 135); total 144.2 uV (budget 160, limit 200 at ss_hot and ff_hot)
offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm2 0.367, xm1 0.367, xm3a 0.238), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
  OTA gain over the swing: spur -102.2 dBc, H3 -102.2 dBc (budget -76, in phase)
  slewing and settling: spur -178.6 dBc, H3 -178.6 dBc (budget -86, in phase)
  static residual of the sampler (injection, MIM, junctions): spur -131.6 dBc, H3 -148.7 dBc (budget -86, in phase)
  the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -109.6 dBc, H3 -109.6 dBc (budget -86, in phase)
  Ron(vin) tracking (sampling phase): spur -110.6 dBc, H3 -110.6 dBc (budget -78, quadrature)
  split total (in-phase third harmonics linearly, then the quadrature term in power): -98.8 dBc (budget -70); whole model SFDR 98.96 dB
transistors (benches/sine.sp run here): SFDR 98.14 dB, worst spur in bin 29
4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.77 dB, SFDR 91.66 dB
```

## Plots

- [sfdr_corner.png](sfdr_corner.png): SFDR at 5 corners
- [spectrum.png](spectrum.png): transistor spectrum; model spectrum
- [settling.png](settling.png): step output at ss_cold
- [offset_hist.png](offset_hist.png): offset, 40 seeds
- [startup.png](startup.png): start-up at 10 runs (ff_cold, ff_hot, ss_cold, ss_hot, tt)
- [layout.png](../layout.png): the drawn core, docs/layout.png as `make layout-png` last rendered build/layout/abish_core.gds (not checked against this run's GDS)
