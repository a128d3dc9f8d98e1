# ABISH: fully differential bootstrapped track-and-hold, IHP SG13G2

ABISH is the track-and-hold in front of the 10-bit housekeeping ADC of a power-management chip:
it samples battery, rail and die-temperature channels at 5 MS/s with 62 dB SFDR, from a 1.08 to
1.32 V core supply over -40 to 125 C, in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). Its input
is a 1.0 Vppd differential signal around 0.55 V through 500 ohm per side; its output is the held
differential voltage, loaded by the next stage's 1 pF per side. The sampling switches are
Abo-Gray bootstrapped NMOS switches with their protection devices, so that no gate-source,
gate-drain or drain-source voltage exceeds 1.32 V at any corner.

State: first cut. The whole channel is transistors and works at every corner on the schematic;
the Python model, the drawn core and the datasheet are not built yet (signoff/pending).

## Block diagram

```
            500 R   +-------------- abish_core ---------------+
 vinp o----/\/\---->| bootstrap -- a+ --||Cs-- x+ --+          |     +-------+
                    |  (p1d)       |           (p1)  S3->vcmi |---->|inn    |
                    |   bootstrap S4 (p2) <--- voutp          |     |  OTA  |--+--> voutp --|| 1 pF
 vinn o----/\/\---->| bootstrap -- a- --||Cs-- x- --+          |---->|inp    |--+--> voutn --|| 1 pF
                    |  (p1d)       |           (p1)  S3->vcmi |     +-------+
                    |   bootstrap S4 (p2) <--- voutn          |         ^ cmfb
                    |   S5 (p1): voutp <-> voutn              |   abish_cmfb (p1, p2)
                    +--------------------------------------------+
 clk o--> abish_clkgen --> p1, p1d, p2, complements, vddl   abish_bias --> ibias, vcmi, vocm
```

Track (clk low; p1, p1d high): each Cs holds the input on plate a and vcmi = VDD/4 on plate x.
p1 falls first, so S3 fixes the charge on x before the input switch opens (bottom-plate
sampling); p1d falls later. Hold (p2 high): S4, a second bootstrapped switch, flips plate a
onto the OTA output, and the OTA drives x to virtual ground: the output is the sampled input.
The clock logic and bootstrap charging run from vddl, a local rail 4 % below VDD.

| cell | file | job |
|---|---|---|
| abish_th | cells/abish_th.sp | channel top, included by every deck |
| abish_core | cells/abish_core.sp | four bootstrapped switches (cells/abish_bootstrap.sp), Cs = 4 x 0.5 pF MIM units a side, S3, S5 |
| abish_ota | cells/abish_ota.sp | two-stage Miller OTA, PMOS input pair, nulling resistors, vbcm replica |
| abish_cmfb | cells/abish_cmfb.sp | switched-capacitor common-mode feedback |
| abish_bias | cells/abish_bias.sp | beta multiplier on rppd with static start-up; vcmi, vocm |
| abish_clkgen | cells/abish_clkgen.sp | non-overlapping phases p1, p1d, p2 and complements; vddl |

## Results

RESULTS_TABLE

## Commands

Set up a fresh machine (Debian packages and Python packages; ngspice, the kit under $PDK_ROOT
and `signoff` come with the machine and are checked):

    make setup

The main job, the whole channel at typical: the sine bench prints its 64 held samples and SFDR.

    make channel

The tests: the pytest cases of the product code, then `signoff run` on every configuration in
signoff/, then the list of what is not met yet (signoff/pending). `.ci/run` calls this.

    make test

The project needs `signoff`, the sign-off command installed on the machine: it runs the benches
at every corner and holds each figure to the specification. Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list; that is where this first cut stands.

## Layout of the repository

- cells/: one hand-written SPICE subcircuit a block; sizes carry their reasons beside them.
- benches/: the channel's ngspice decks (track, sine, step, offset, startup, stress, loop) and
  benches/fixture.sp (supply ramp, source impedance, clock resistor, next-stage loads);
  benches/blocks/: the block benches used while designing each block.
- abish/: product code called by the benches' post scripts (FFT, settling, offset, device
  stress, waveform readers); tests/: their pytest cases, inputs in tests/cases/ (written by
  tests/cases/make_cases.py), the planted fault in tests/faults/.
- signoff/: abish.limits.toml (an equal copy of the locked limits), abish.toml (benches,
  cells, the fault, the project's own row), pending (what is not met or not built).
- docs/failures.md: each design failure met, its cause and fix; docs/review.md: the review
  table.
