# The channel's wake-up after the supply ramp

Made by `make wake` on 383a793 with local changes:
`signoff sim benches/wake.toml wake --corner C` (benches/wake.sp: the whole channel, the core
extracted, -FS held from t = 0, the clock from 1.3 us). Each run's printed lines:

## tt

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 2.0783 0.3718 0.1026 0.0317 0.0095 0.0034 0.0012 0.0005 0.0002 0.0001 0.0001 0 0 0 0 0 0 0 0 0 0
wake_us = 1.1
```

## ss_cold

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 4.5762 0.7918 0.1924 0.0697 0.0249 0.0092 0.0037 0.0015 0.0006 0.0002 0.0001 0 0 0 0 0 0 0 0 0 0
wake_us = 1.3
```

## ss_hot

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 15.0174 43.7518 53.8164 40.2037 19.0721 6.3657 1.7931 0.554 0.2076 0.0884 0.04 0.0186 0.0087 0.0041 0.0019 0.0009 0.0004 0.0001 0 0 0
wake_us = 2.7
```

## ff_cold

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 0.0927 0.0034 0.0002 0.0003 -0.0007 0.0005 0 0 0 0 0 0 0 0 0.0001 0 0 0.0001 0 0 0
wake_us = 0.5
```

## ff_hot

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 8.7193 4.3539 0.9604 0.0911 -0.0115 -0.0115 -0.0053 -0.0022 -0.0009 -0.0004 -0.0002 -0.0001 0 0 0 0 0 0 0 0 0
wake_us = 1.5
```
