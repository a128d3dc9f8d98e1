# The channel's wake-up after the supply ramp

Made by `make wake` on e2d5739 with local changes:
`signoff sim benches/wake.toml wake --corner C` (benches/wake.sp: the whole channel, the core
extracted, -FS held from t = 0, the clock from 1.3 us). Each run's printed lines:

## tt

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 1.807 0.3744 0.103 0.0316 0.0095 0.0035 0.0012 0.0005 0.0002 0.0001 0.0001 0 0 0 0 0 0 0 0.0001 0 0
wake_us = 1.1
```

## ss_cold

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 120.208 0.4402 0.1407 0.0522 0.0177 0.0066 0.0027 0.0011 0.0005 0.0002 0.0001 0.0001 0 0 0 0 0 0 0 0 0
wake_us = 1.3
```

## ss_hot

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 10.5973 39.8916 52.9626 42.0679 20.9454 7.2253 2.0482 0.6219 0.2285 0.0964 0.0434 0.0201 0.0094 0.0044 0.0021 0.0009 0.0004 0.0002 0.0001 0 0
wake_us = 2.7
```

## ff_cold

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): -0.1327 0.0023 0.0003 0.001 -0.0005 0.0006 0.0006 0.0006 0.0006 0.0004 0.0006 -0.0005 -0.0005 0.0006 -0.0004 0.0007 0.0006 -0.0005 0.0006 0.0006 0
wake_us = 0.5
```

## ff_hot

```
# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): 8.4999 4.2834 0.9434 0.0891 -0.0116 -0.0114 -0.0052 -0.0021 -0.0008 -0.0003 -0.0001 0 0 0 0 0 0 0 0 0 0
wake_us = 1.5
```
