# The error and noise model at every corner

Made by `make model-all` on 84dbf41 with local changes:
`signoff sim signoff/abish.toml model --corner C` for each corner (benches/model.py; the core
extracted, the other blocks schematic; figures from the model). Each run's notes and figures, as printed:

## tt

```
# model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.475 ns + C_eff 2.655 pF x Ron; Ron(vin) 40.9 ohm at 0.3 V, 50.6 ohm at 0.8 V (measured in circuit); lag over the levels 1.5960..1.5967 ns, fit residual 0.026 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 43.8 ohm (beta 57.13 mA/V2, VT 0.549 V, Vgs 0.948 V); in circuit 40.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 47.8 ohm (beta 56.11 mA/V2, VT 0.575 V, Vgs 0.948 V); in circuit 45.5 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 51.9 ohm (beta 54.92 mA/V2, VT 0.597 V, Vgs 0.948 V); in circuit 50.6 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0236 mV + 0.999938 vd -0.0011e-3 vd^2 -0.0002e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3122, +0.2329, +0.1607, +0.0924, +0.0258, -0.0406, -0.1085, -0.1801, -0.2595 mV; the model's static chain meets them within 0.02 uV
# hold loop: beta 0.7746, unity gain 32.0 MHz, PM 83.9 deg, output CM 0.5939 V (vocm 0.6000); slew 44 V/us, settling tau 4.97 ns, 94.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 65.9 dB, 67.5 dB, 65.9 dB
# S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.60 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -38.80 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.12 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 124.4 uV (1 kHz..10 GHz, budget 135); total 144.2 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm1 0.367, xm2 0.367, xm4a 0.238), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -102.2 dBc, H3 -102.2 dBc (budget -76, in phase)
#   slewing and settling: spur -178.7 dBc, H3 -178.7 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -131.4 dBc, H3 -158.9 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -109.6 dBc, H3 -109.6 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -111.1 dBc, H3 -111.1 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -98.8 dBc (budget -70); whole model SFDR 98.96 dB
model_sfdr64_db = 98.956
# transistors (benches/sine.sp run here): SFDR 98.31 dB, worst spur in bin 29
transistor_sfdr_db = 98.313
sfdr_gap_db = 0.643
# 4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.77 dB, SFDR 91.66 dB
# hold.sp: its operating point converged only by ngspice's transient fallback, run 1 ms (optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said it finished successfully)
# hold_offset.sp: its operating point converged only by ngspice's transient fallback, run 1 ms (optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said it finished successfully)
noise_uvrms = 144.192
hold_noise_uvrms = 124.395
ktc_noise_uvrms = 72.919
offset_sigma_mv = 0.6611
sndr_db = 67.769
```

## ss_cold

```
# model of corner ss_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.929 ns + C_eff 3.136 pF x Ron; Ron(vin) 60.8 ohm at 0.3 V, 84.1 ohm at 0.8 V (measured in circuit); lag over the levels 2.1532..2.1564 ns, fit residual 0.269 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 65.7 ohm (beta 61.40 mA/V2, VT 0.620 V, Vgs 0.868 V); in circuit 60.8 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.0 ohm (beta 57.25 mA/V2, VT 0.635 V, Vgs 0.868 V); in circuit 71.6 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 85.1 ohm (beta 53.48 mA/V2, VT 0.648 V, Vgs 0.868 V); in circuit 84.1 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0116 mV + 0.999941 vd -0.0009e-3 vd^2 +0.0026e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2629, +0.1955, +0.1320, +0.0721, +0.0142, -0.0429, -0.1012, -0.1629, -0.2303 mV; the model's static chain meets them within 0.07 uV
# hold loop: beta 0.7953, unity gain 27.5 MHz, PM 87.2 deg, output CM 0.5366 V (vocm 0.5400); slew 15 V/us, settling tau 5.79 ns, 91.7 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 66.5 dB, 67.9 dB, 66.5 dB
# S3 pedestal on x: -3.39 mV from the fast-transition equation (U 1.70 V/ns measured at the gate, C_L 2.78 pF), -3.46 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -40.59 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.81 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 60.5 uV (Cs 2.212 pF, beta 0.795, budget 81); hold phase 101.8 uV (1 kHz..10 GHz, budget 135); total 118.4 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.651 mV sigma at the output (budget 1.3; largest: xm1 0.357, xm2 0.357, xm4a 0.241), S3 injection 0.007 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.014 mV (budget 0.8); |mean| + 3 sigma 1.97 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -103.7 dBc, H3 -103.7 dBc (budget -76, in phase)
#   slewing and settling: spur -122.0 dBc, H3 -122.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -132.6 dBc, H3 -135.6 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -111.9 dBc, H3 -111.9 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -99.4 dBc, H3 -99.4 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -96.7 dBc (budget -70); whole model SFDR 97.16 dB
model_sfdr64_db = 97.158
# 4096-point model record with noise and mismatch (Ron sigma 0.95 % a side, offset sigma 0.651 mV, seeds 1/2): SNDR 69.48 dB, SFDR 93.38 dB
# hold.sp: its operating point converged only by ngspice's transient fallback, run 1 ms (optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said it finished successfully)
# hold_offset.sp: its operating point converged only by ngspice's transient fallback, run 1 ms (optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said it finished successfully)
noise_uvrms = 118.384
hold_noise_uvrms = 101.759
ktc_noise_uvrms = 60.497
offset_sigma_mv = 0.6509
sndr_db = 69.480
```

## ss_hot

```
# model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.844 ns + C_eff 3.073 pF x Ron; Ron(vin) 63.9 ohm at 0.3 V, 81.0 ohm at 0.8 V (measured in circuit); lag over the levels 2.0652..2.0671 ns, fit residual 0.178 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.3 ohm (beta 44.08 mA/V2, VT 0.538 V, Vgs 0.870 V); in circuit 63.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.2 ohm (beta 43.03 mA/V2, VT 0.561 V, Vgs 0.870 V); in circuit 71.9 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.5 ohm (beta 41.87 mA/V2, VT 0.581 V, Vgs 0.870 V); in circuit 81.0 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999928 vd -0.0016e-3 vd^2 +0.0020e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9544, +0.6011, +0.3730, +0.1859, +0.0132, -0.1581, -0.3423, -0.5682, -0.9179 mV; the model's static chain meets them within 1.18 uV
# hold loop: beta 0.7927, unity gain 27.6 MHz, PM 74.8 deg, output CM 0.5377 V (vocm 0.5400); slew 42 V/us, settling tau 5.76 ns, 92.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 50.7 dB, 59.0 dB, 50.7 dB
# S3 pedestal on x: -3.25 mV from the fast-transition equation (U 1.61 V/ns measured at the gate, C_L 2.79 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -36.30 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -48.28 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 157.4 uV (1 kHz..10 GHz, budget 135); total 176.2 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -77.8 dBc, H3 -77.8 dBc (budget -76, in phase)
#   slewing and settling: spur -156.3 dBc, H3 -156.3 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -127.8 dBc, H3 -138.2 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -93.9 dBc, H3 -93.9 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -103.8 dBc, H3 -103.8 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -76.5 dBc (budget -70); whole model SFDR 76.57 dB
model_sfdr64_db = 76.566
# 4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.617 mV, seeds 1/2): SNDR 65.62 dB, SFDR 76.17 dB
# hold.sp: its operating point converged only by ngspice's transient fallback, run 1 ms (optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said it finished successfully)
# hold_offset.sp: its operating point converged only by ngspice's transient fallback, run 1 ms (optran 1 1 1 400n 1m 0, settled: benches/loop.sp, docs/failures.md F36; ngspice said it finished successfully)
noise_uvrms = 176.180
hold_noise_uvrms = 157.394
ktc_noise_uvrms = 79.162
offset_sigma_mv = 0.6170
sndr_db = 65.624
```

## ff_cold

```
the model bench failed (signoff sim exit 1); see build/model/ff_cold.log
row sndr_model, not measured: 1 of 1 runs gave no value: at ff_cold, the command of bench model exited with 1: model: hold.sp: ngspice said 'Error:' (see hold.log); see build/model/ff_cold/spec/model/ff_cold/command.log
row noise_fast, not measured: 1 of 1 runs gave no value: at ff_cold, the command of bench model exited with 1: model: hold.sp: ngspice said 'Error:' (see hold.log); see build/model/ff_cold/spec/model/ff_cold/command.log
Not a sign-off. Schematic of abish_ota, abish_cmfb, abish_bias, abish_clkgen, abish_rx; runs in build/model/ff_cold/spec
```

## ff_hot

```
# model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.315 ns + C_eff 1.140 pF x Ron; Ron(vin) 39.1 ohm at 0.3 V, 44.8 ohm at 0.8 V (measured in circuit); lag over the levels 1.3624..1.3625 ns, fit residual 0.032 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 41.9 ohm (beta 36.73 mA/V2, VT 0.356 V, Vgs 1.006 V); in circuit 39.1 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.0 ohm (beta 37.52 mA/V2, VT 0.401 V, Vgs 1.006 V); in circuit 41.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.3 ohm (beta 38.12 mA/V2, VT 0.439 V, Vgs 1.006 V); in circuit 44.8 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0313 mV + 0.999746 vd -0.0006e-3 vd^2 -0.0286e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.8231, +0.5781, +0.3806, +0.2051, +0.0380, -0.1291, -0.3050, -0.5031, -0.7499 mV; the model's static chain meets them within 0.09 uV
# hold loop: beta 0.7482, unity gain 40.6 MHz, PM 77.8 deg, output CM 0.7252 V (vocm 0.6600); slew 68 V/us, settling tau 3.92 ns, 95.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 54.8 dB, 61.2 dB, 54.8 dB
# S3 pedestal on x: -4.35 mV from the fast-transition equation (U 3.11 V/ns measured at the gate, C_L 2.42 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -31.75 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -46.06 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 90.0 uV (Cs 1.813 pF, beta 0.748, budget 81); hold phase 167.6 uV (1 kHz..10 GHz, budget 135); total 190.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.687 mV sigma at the output (budget 1.3; largest: xm2 0.381, xm1 0.381, xm3a 0.241), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.10 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -81.3 dBc, H3 -81.3 dBc (budget -76, in phase)
#   slewing and settling: spur -231.1 dBc, H3 -231.1 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -114.9 dBc, H3 -114.9 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -94.0 dBc, H3 -94.0 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -125.5 dBc, H3 -125.5 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -79.4 dBc (budget -70); whole model SFDR 83.40 dB
model_sfdr64_db = 83.405
# 4096-point model record with noise and mismatch (Ron sigma 0.36 % a side, offset sigma 0.687 mV, seeds 1/2): SNDR 65.28 dB, SFDR 82.52 dB
noise_uvrms = 190.269
hold_noise_uvrms = 167.621
ktc_noise_uvrms = 90.029
offset_sigma_mv = 0.6870
sndr_db = 65.277
```
