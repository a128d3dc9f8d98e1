# The error and noise model at every corner

Made by `make model-all` on 6a73e60 with local changes:
`signoff sim signoff/abish.toml model --corner C` for each corner (benches/model.py; the core
extracted, the other blocks schematic; figures from the model). Each run's notes and figures, as printed:

## tt

```
# model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.470 ns + C_eff 2.691 pF x Ron; Ron(vin) 40.7 ohm at 0.3 V, 50.3 ohm at 0.8 V (measured in circuit); lag over the levels 1.5922..1.5930 ns, fit residual 0.035 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 43.6 ohm (beta 57.10 mA/V2, VT 0.549 V, Vgs 0.950 V); in circuit 40.7 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 47.5 ohm (beta 56.10 mA/V2, VT 0.575 V, Vgs 0.950 V); in circuit 45.2 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 51.6 ohm (beta 54.93 mA/V2, VT 0.597 V, Vgs 0.950 V); in circuit 50.3 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0229 mV + 0.999931 vd -0.0015e-3 vd^2 +0.0036e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3201, +0.2396, +0.1658, +0.0955, +0.0265, -0.0424, -0.1125, -0.1858, -0.2661 mV; the model's static chain meets them within 0.02 uV
# hold loop: beta 0.7748, unity gain 31.5 MHz, PM 82.4 deg, output CM 0.5931 V (vocm 0.6000); slew 48 V/us, settling tau 5.05 ns, 94.4 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 66.0 dB, 67.5 dB, 66.0 dB
# S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.60 V/ns measured at the gate, C_L 2.60 pF), -5.13 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -38.85 mV (slow transition, U 0.98 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.19 mV (slow transition, U 0.98 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 138.2 uV (1 kHz..10 GHz, budget 135); total 156.3 uV (budget 160, limit 200 at ss_hot)
# offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm2 0.366, xm1 0.366, xm3a 0.237), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -102.3 dBc, H3 -102.3 dBc (budget -76, in phase)
#   slewing and settling: spur -180.1 dBc, H3 -180.1 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -128.3 dBc, H3 -132.9 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -112.1 dBc, H3 -112.1 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -111.1 dBc, H3 -111.1 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -99.4 dBc (budget -70); whole model SFDR 99.88 dB
model_sfdr64_db = 99.880
# transistors (benches/sine.sp run here): SFDR 98.76 dB, worst spur in bin 29
transistor_sfdr_db = 98.759
sfdr_gap_db = 1.121
# 4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.07 dB, SFDR 90.96 dB
noise_uvrms = 156.267
hold_noise_uvrms = 138.214
ktc_noise_uvrms = 72.912
offset_sigma_mv = 0.6610
sndr_db = 67.072
```

## ss_cold

```
# model of corner ss_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.915 ns + C_eff 3.200 pF x Ron; Ron(vin) 60.6 ohm at 0.3 V, 83.8 ohm at 0.8 V (measured in circuit); lag over the levels 2.1436..2.1468 ns, fit residual 0.327 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 65.5 ohm (beta 61.46 mA/V2, VT 0.620 V, Vgs 0.869 V); in circuit 60.6 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 74.8 ohm (beta 57.32 mA/V2, VT 0.635 V, Vgs 0.869 V); in circuit 71.3 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 84.8 ohm (beta 53.55 mA/V2, VT 0.649 V, Vgs 0.869 V); in circuit 83.8 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0111 mV + 0.999937 vd -0.0012e-3 vd^2 +0.0042e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2655, +0.1980, +0.1339, +0.0732, +0.0139, -0.0451, -0.1058, -0.1677, -0.2342 mV; the model's static chain meets them within 0.38 uV
# hold loop: beta 0.7952, unity gain 27.0 MHz, PM 85.1 deg, output CM 0.5365 V (vocm 0.5400); slew 33 V/us, settling tau 5.89 ns, 92.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 66.5 dB, 68.0 dB, 66.5 dB
# S3 pedestal on x: -3.39 mV from the fast-transition equation (U 1.73 V/ns measured at the gate, C_L 2.78 pF), -3.49 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -40.60 mV (slow transition, U 0.51 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.81 mV (slow transition, U 0.51 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 60.5 uV (Cs 2.212 pF, beta 0.795, budget 81); hold phase 112.8 uV (1 kHz..10 GHz, budget 135); total 128.0 uV (budget 160, limit 200 at ss_hot)
# offset: OTA 0.653 mV sigma at the output (budget 1.3; largest: xm1 0.357, xm2 0.357, xm4a 0.241), S3 injection 0.007 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.014 mV (budget 0.8); |mean| + 3 sigma 1.97 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -103.8 dBc, H3 -103.8 dBc (budget -76, in phase)
#   slewing and settling: spur -147.0 dBc, H3 -147.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.3 dBc, H3 -131.7 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -113.0 dBc, H3 -123.5 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -99.3 dBc, H3 -99.3 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -97.6 dBc (budget -70); whole model SFDR 98.22 dB
model_sfdr64_db = 98.217
# 4096-point model record with noise and mismatch (Ron sigma 0.95 % a side, offset sigma 0.653 mV, seeds 1/2): SNDR 68.81 dB, SFDR 92.70 dB
# hold_offset.sp: its operating point converged only by ngspice's transient fallback (sources ramped in a transient; ngspice said it finished successfully)
noise_uvrms = 127.971
hold_noise_uvrms = 112.765
ktc_noise_uvrms = 60.503
offset_sigma_mv = 0.6529
sndr_db = 68.809
```

## ss_hot

```
# model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.835 ns + C_eff 3.108 pF x Ron; Ron(vin) 63.6 ohm at 0.3 V, 80.4 ohm at 0.8 V (measured in circuit); lag over the levels 2.0572..2.0590 ns, fit residual 0.181 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.0 ohm (beta 44.10 mA/V2, VT 0.538 V, Vgs 0.872 V); in circuit 63.6 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 74.8 ohm (beta 43.07 mA/V2, VT 0.561 V, Vgs 0.872 V); in circuit 71.5 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.0 ohm (beta 41.92 mA/V2, VT 0.581 V, Vgs 0.872 V); in circuit 80.4 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0122 mV + 0.999924 vd -0.0018e-3 vd^2 +0.0038e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9640, +0.6095, +0.3832, +0.1921, +0.0121, -0.1677, -0.3585, -0.5842, -0.9362 mV; the model's static chain meets them within 1.43 uV
# hold loop: beta 0.7928, unity gain 27.1 MHz, PM 73.9 deg, output CM 0.5296 V (vocm 0.5400); slew 46 V/us, settling tau 5.87 ns, 92.8 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 51.2 dB, 58.9 dB, 51.2 dB
# S3 pedestal on x: -3.25 mV from the fast-transition equation (U 1.64 V/ns measured at the gate, C_L 2.79 pF), -3.50 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -36.34 mV (slow transition, U 0.58 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -48.33 mV (slow transition, U 0.58 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 170.4 uV (1 kHz..10 GHz, budget 135); total 187.9 uV (budget 160, limit 200 at ss_hot)
# offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.202), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.012 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -78.9 dBc, H3 -78.9 dBc (budget -76, in phase)
#   slewing and settling: spur -158.1 dBc, H3 -158.1 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -127.1 dBc, H3 -132.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -91.1 dBc, H3 -91.1 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -103.9 dBc, H3 -103.9 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -77.0 dBc (budget -70); whole model SFDR 77.03 dB
model_sfdr64_db = 77.029
# 4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.617 mV, seeds 1/2): SNDR 65.14 dB, SFDR 76.55 dB
noise_uvrms = 187.919
hold_noise_uvrms = 170.433
ktc_noise_uvrms = 79.159
offset_sigma_mv = 0.6174
sndr_db = 65.137
```

## ff_cold

```
# model of corner ff_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.247 ns + C_eff 2.224 pF x Ron; Ron(vin) 30.7 ohm at 0.3 V, 36.9 ohm at 0.8 V (measured in circuit); lag over the levels 1.3214..1.3218 ns, fit residual 0.040 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 32.9 ohm (beta 59.79 mA/V2, VT 0.509 V, Vgs 1.017 V); in circuit 30.7 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 35.5 ohm (beta 59.53 mA/V2, VT 0.544 V, Vgs 1.017 V); in circuit 33.7 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 38.1 ohm (beta 58.97 mA/V2, VT 0.572 V, Vgs 1.017 V); in circuit 36.9 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0331 mV + 0.999928 vd -0.0015e-3 vd^2 +0.0045e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2782, +0.2155, +0.1551, +0.0974, +0.0405, -0.0163, -0.0738, -0.1338, -0.1957 mV; the model's static chain meets them within 0.14 uV
# hold loop: beta 0.7502, unity gain 37.1 MHz, PM 81.6 deg, output CM 0.6542 V (vocm 0.6600); slew 50 V/us, settling tau 4.29 ns, 95.4 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 69.8 dB, 70.7 dB, 69.8 dB
# S3 pedestal on x: -4.68 mV from the fast-transition equation (U 3.63 V/ns measured at the gate, C_L 2.41 pF), -8.22 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -39.06 mV (slow transition, U 1.58 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -52.08 mV (slow transition, U 1.58 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 68.8 uV (Cs 1.812 pF, beta 0.750, budget 81); hold phase 130.3 uV (1 kHz..10 GHz, budget 135); total 147.4 uV (budget 160, limit 200 at ss_hot)
# offset: OTA 0.712 mV sigma at the output (budget 1.3; largest: xm2 0.379, xm1 0.379, xm3a 0.273), S3 injection 0.012 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.041 mV (budget 0.8); |mean| + 3 sigma 2.18 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -109.9 dBc, H3 -109.9 dBc (budget -76, in phase)
#   slewing and settling: spur -207.3 dBc, H3 -207.3 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -128.7 dBc, H3 -131.1 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -112.9 dBc, H3 -112.9 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -117.9 dBc, H3 -117.9 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -104.6 dBc (budget -70); whole model SFDR 105.53 dB
model_sfdr64_db = 105.531
# 4096-point model record with noise and mismatch (Ron sigma 0.47 % a side, offset sigma 0.712 mV, seeds 1/2): SNDR 67.58 dB, SFDR 91.47 dB
noise_uvrms = 147.400
hold_noise_uvrms = 130.347
ktc_noise_uvrms = 68.821
offset_sigma_mv = 0.7119
sndr_db = 67.582
```

## ff_hot

```
# model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.311 ns + C_eff 1.188 pF x Ron; Ron(vin) 39.0 ohm at 0.3 V, 44.6 ohm at 0.8 V (measured in circuit); lag over the levels 1.3606..1.3608 ns, fit residual 0.057 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 41.7 ohm (beta 36.64 mA/V2, VT 0.354 V, Vgs 1.009 V); in circuit 39.0 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 43.9 ohm (beta 37.44 mA/V2, VT 0.400 V, Vgs 1.009 V); in circuit 41.6 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.0 ohm (beta 38.04 mA/V2, VT 0.438 V, Vgs 1.009 V); in circuit 44.6 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0313 mV + 0.999740 vd -0.0011e-3 vd^2 -0.0274e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.8200, +0.5846, +0.3889, +0.2110, +0.0402, -0.1307, -0.3088, -0.5052, -0.7433 mV; the model's static chain meets them within 0.18 uV
# hold loop: beta 0.7476, unity gain 39.9 MHz, PM 79.2 deg, output CM 0.6332 V (vocm 0.6600); slew 74 V/us, settling tau 3.99 ns, 95.4 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 57.6 dB, 60.8 dB, 57.6 dB
# S3 pedestal on x: -4.35 mV from the fast-transition equation (U 3.15 V/ns measured at the gate, C_L 2.43 pF), -8.54 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -31.66 mV (slow transition, U 1.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -45.96 mV (slow transition, U 1.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 90.1 uV (Cs 1.813 pF, beta 0.748, budget 81); hold phase 180.2 uV (1 kHz..10 GHz, budget 135); total 201.5 uV (budget 160, limit 200 at ss_hot)
# offset: OTA 0.692 mV sigma at the output (budget 1.3; largest: xm2 0.381, xm1 0.381, xm3a 0.244), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.040 mV (budget 0.8); |mean| + 3 sigma 2.12 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -88.7 dBc, H3 -88.7 dBc (budget -76, in phase)
#   slewing and settling: spur -231.8 dBc, H3 -231.8 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -115.3 dBc, H3 -115.3 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -94.9 dBc, H3 -94.9 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -124.3 dBc, H3 -124.3 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -85.0 dBc (budget -70); whole model SFDR 85.00 dB
model_sfdr64_db = 85.004
# 4096-point model record with noise and mismatch (Ron sigma 0.36 % a side, offset sigma 0.692 mV, seeds 1/2): SNDR 64.81 dB, SFDR 83.77 dB
noise_uvrms = 201.467
hold_noise_uvrms = 180.212
ktc_noise_uvrms = 90.068
offset_sigma_mv = 0.6922
sndr_db = 64.808
```
