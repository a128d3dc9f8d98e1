# The error and noise model at every corner

Made by `make model-all` on ada6e7c with local changes:
`signoff sim signoff/abish.toml model --corner C` for each corner (benches/model.py; the core
extracted, the other blocks schematic; figures from the model). Each run's notes and figures, as printed:

## tt

```
# model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.476 ns + C_eff 2.628 pF x Ron; Ron(vin) 41.1 ohm at 0.3 V, 50.9 ohm at 0.8 V (measured in circuit); lag over the levels 1.5960..1.5968 ns, fit residual 0.029 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.0 ohm (beta 57.16 mA/V2, VT 0.549 V, Vgs 0.946 V); in circuit 41.1 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 48.0 ohm (beta 56.11 mA/V2, VT 0.575 V, Vgs 0.946 V); in circuit 45.7 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 52.1 ohm (beta 54.90 mA/V2, VT 0.597 V, Vgs 0.946 V); in circuit 50.9 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0236 mV + 0.999937 vd -0.0011e-3 vd^2 +0.0006e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3127, +0.2333, +0.1610, +0.0926, +0.0258, -0.0408, -0.1088, -0.1806, -0.2600 mV; the model's static chain meets them within 0.02 uV
# hold loop: beta 0.7746, unity gain 32.0 MHz, PM 83.9 deg, output CM 0.5938 V (vocm 0.6000); slew 44 V/us, settling tau 4.97 ns, 94.0 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 65.9 dB, 67.5 dB, 65.9 dB
# S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.56 V/ns measured at the gate, C_L 2.60 pF), -5.11 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -38.80 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.11 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 124.4 uV (1 kHz..10 GHz, budget 135); total 144.2 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm2 0.367, xm1 0.367, xm3a 0.238), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -102.2 dBc, H3 -102.2 dBc (budget -76, in phase)
#   slewing and settling: spur -178.6 dBc, H3 -178.6 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -131.6 dBc, H3 -148.7 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -109.6 dBc, H3 -109.6 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -110.6 dBc, H3 -110.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -98.8 dBc (budget -70); whole model SFDR 98.96 dB
model_sfdr64_db = 98.962
# transistors (benches/sine.sp run here): SFDR 98.14 dB, worst spur in bin 29
transistor_sfdr_db = 98.144
sfdr_gap_db = 0.818
# 4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.77 dB, SFDR 91.66 dB
noise_uvrms = 144.193
hold_noise_uvrms = 124.397
ktc_noise_uvrms = 72.918
offset_sigma_mv = 0.6611
sndr_db = 67.769
```

## ss_cold

```
the model bench failed (signoff sim exit 1); see build/model/ss_cold.log
row sndr_model, not measured: 1 of 1 runs gave no value: at ss_cold, the command of bench model exited with 1: model: slew rate (V/s) = 3.482e+09 outside its range 1e+07..2e+09; see build/model/ss_cold/spec/model/ss_cold/command.log
row noise_fast, not measured: 1 of 1 runs gave no value: at ss_cold, the command of bench model exited with 1: model: slew rate (V/s) = 3.482e+09 outside its range 1e+07..2e+09; see build/model/ss_cold/spec/model/ss_cold/command.log
Not a sign-off. Schematic of abish_ota, abish_cmfb, abish_bias, abish_clkgen, abish_rx; runs in build/model/ss_cold/spec
```

## ss_hot

```
# model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.847 ns + C_eff 3.008 pF x Ron; Ron(vin) 64.2 ohm at 0.3 V, 81.3 ohm at 0.8 V (measured in circuit); lag over the levels 2.0643..2.0662 ns, fit residual 0.215 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.6 ohm (beta 44.06 mA/V2, VT 0.538 V, Vgs 0.869 V); in circuit 64.2 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.5 ohm (beta 43.00 mA/V2, VT 0.561 V, Vgs 0.869 V); in circuit 72.2 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.9 ohm (beta 41.84 mA/V2, VT 0.581 V, Vgs 0.869 V); in circuit 81.3 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999927 vd -0.0018e-3 vd^2 +0.0025e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9463, +0.5987, +0.3725, +0.1858, +0.0132, -0.1582, -0.3425, -0.5685, -0.9182 mV; the model's static chain meets them within 1.15 uV
# hold loop: beta 0.7927, unity gain 27.6 MHz, PM 74.8 deg, output CM 0.5376 V (vocm 0.5400); slew 43 V/us, settling tau 5.76 ns, 92.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 50.7 dB, 59.0 dB, 50.7 dB
# S3 pedestal on x: -3.25 mV from the fast-transition equation (U 1.61 V/ns measured at the gate, C_L 2.79 pF), -3.48 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -36.28 mV (slow transition, U 0.56 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -48.26 mV (slow transition, U 0.56 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 157.6 uV (1 kHz..10 GHz, budget 135); total 176.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -77.8 dBc, H3 -77.8 dBc (budget -76, in phase)
#   slewing and settling: spur -156.9 dBc, H3 -156.9 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -126.9 dBc, H3 -136.0 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -95.0 dBc, H3 -95.0 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -103.9 dBc, H3 -103.9 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -76.6 dBc (budget -70); whole model SFDR 76.71 dB
model_sfdr64_db = 76.707
# 4096-point model record with noise and mismatch (Ron sigma 0.72 % a side, offset sigma 0.617 mV, seeds 1/2): SNDR 65.62 dB, SFDR 76.28 dB
noise_uvrms = 176.345
hold_noise_uvrms = 157.578
ktc_noise_uvrms = 79.163
offset_sigma_mv = 0.6170
sndr_db = 65.625
```

## ff_cold

```
# model of corner ff_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.252 ns + C_eff 2.089 pF x Ron; Ron(vin) 31.0 ohm at 0.3 V, 37.3 ohm at 0.8 V (measured in circuit); lag over the levels 1.3234..1.3237 ns, fit residual 0.022 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 33.2 ohm (beta 60.02 mA/V2, VT 0.511 V, Vgs 1.012 V); in circuit 31.0 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 35.8 ohm (beta 59.70 mA/V2, VT 0.545 V, Vgs 1.012 V); in circuit 34.0 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 38.5 ohm (beta 59.09 mA/V2, VT 0.573 V, Vgs 1.012 V); in circuit 37.3 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0333 mV + 0.999936 vd -0.0011e-3 vd^2 +0.0030e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2692, +0.2077, +0.1489, +0.0928, +0.0377, -0.0173, -0.0731, -0.1313, -0.1915 mV; the model's static chain meets them within 0.14 uV
# hold loop: beta 0.7498, unity gain 37.5 MHz, PM 82.3 deg, output CM 0.6544 V (vocm 0.6600); slew 46 V/us, settling tau 4.24 ns, 95.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 69.7 dB, 70.6 dB, 69.7 dB
# S3 pedestal on x: -4.68 mV from the fast-transition equation (U 3.58 V/ns measured at the gate, C_L 2.42 pF), -8.21 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -39.02 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.97 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 68.8 uV (Cs 1.812 pF, beta 0.750, budget 81); hold phase 118.2 uV (1 kHz..10 GHz, budget 135); total 136.8 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.712 mV sigma at the output (budget 1.3; largest: xm1 0.379, xm2 0.379, xm3a 0.274), S3 injection 0.012 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.17 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -109.8 dBc, H3 -109.8 dBc (budget -76, in phase)
#   slewing and settling: spur -206.4 dBc, H3 -206.4 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.9 dBc, H3 -134.6 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -112.5 dBc, H3 -112.5 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -118.1 dBc, H3 -118.1 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -104.5 dBc (budget -70); whole model SFDR 105.17 dB
model_sfdr64_db = 105.173
# 4096-point model record with noise and mismatch (Ron sigma 0.47 % a side, offset sigma 0.712 mV, seeds 1/2): SNDR 68.23 dB, SFDR 92.12 dB
noise_uvrms = 136.824
hold_noise_uvrms = 118.245
ktc_noise_uvrms = 68.840
offset_sigma_mv = 0.7123
sndr_db = 68.229
```

## ff_hot

```
# model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.315 ns + C_eff 1.140 pF x Ron; Ron(vin) 39.3 ohm at 0.3 V, 45.0 ohm at 0.8 V (measured in circuit); lag over the levels 1.3626..1.3628 ns, fit residual 0.029 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 42.0 ohm (beta 36.82 mA/V2, VT 0.357 V, Vgs 1.003 V); in circuit 39.3 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.2 ohm (beta 37.61 mA/V2, VT 0.402 V, Vgs 1.003 V); in circuit 42.0 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.5 ohm (beta 38.19 mA/V2, VT 0.440 V, Vgs 1.003 V); in circuit 45.0 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0312 mV + 0.999746 vd -0.0005e-3 vd^2 -0.0306e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.8238, +0.5784, +0.3808, +0.2052, +0.0380, -0.1293, -0.3053, -0.5036, -0.7506 mV; the model's static chain meets them within 0.10 uV
# hold loop: beta 0.7482, unity gain 40.6 MHz, PM 77.8 deg, output CM 0.7252 V (vocm 0.6600); slew 68 V/us, settling tau 3.92 ns, 95.0 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 54.8 dB, 61.2 dB, 54.8 dB
# S3 pedestal on x: -4.35 mV from the fast-transition equation (U 3.11 V/ns measured at the gate, C_L 2.42 pF), -8.57 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -31.80 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -46.09 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 90.0 uV (Cs 1.813 pF, beta 0.748, budget 81); hold phase 167.6 uV (1 kHz..10 GHz, budget 135); total 190.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.687 mV sigma at the output (budget 1.3; largest: xm2 0.381, xm1 0.381, xm4a 0.241), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.10 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -81.3 dBc, H3 -81.3 dBc (budget -76, in phase)
#   slewing and settling: spur -231.0 dBc, H3 -231.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -114.4 dBc, H3 -114.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -94.0 dBc, H3 -94.0 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -125.4 dBc, H3 -125.4 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -79.4 dBc (budget -70); whole model SFDR 83.39 dB
model_sfdr64_db = 83.386
# 4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.687 mV, seeds 1/2): SNDR 65.27 dB, SFDR 82.39 dB
noise_uvrms = 190.293
hold_noise_uvrms = 167.649
ktc_noise_uvrms = 90.029
offset_sigma_mv = 0.6870
sndr_db = 65.274
```
