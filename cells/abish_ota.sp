* abish_ota: fully differential two-stage Miller OTA for the ABISH hold loop.
*
* What it does
*   outp = A * (inp - inn).
*   Stage 1: PMOS pair (XM1/XM2, bulk on the tail) into NMOS current-source loads,
*   with a weak cross-coupled NMOS pair (XMXP/XMXN) that cancels part of the
*   stage-1 output conductance (about 40 % at tt with the loads widened for the
*   noise change, 60 % before; stage-1 gain about 1.7 x higher), and
*   neutralisation caps (XCNP/XCNN) across the pair's gate-drain overlap.
*   Stage 2: NMOS common source (XM5P/XM5N) with PMOS current sources (XM7P/XM7N)
*   whose gates are the pin `cmfb`: a rise of cmfb lowers the output CM, so the
*   switched-capacitor CMFB (cmfb = vbcm + output CM - vocm) closes a negative loop.
*   Miller compensation: Cc in series with a nulling resistor Rz from each
*   stage-1 output (g5p/g5n) to the output it drives.
*   Stage-1 CM: each load is a fixed part (XM3A/XM4A, 60 uA, mirrored from ibias)
*   and a controlled part (XM3B/XM4B, about 27 uA) driven from a sense pair
*   (XM6P/XM6N, gates on g5p/g5n, drains summed) through XMP6 -> XMP7 -> XMN7.
*   Differential signals cancel in the sense sum, so the loads stay high-impedance
*   for them; only a third of the load current is in that loop, which keeps its
*   gain (and so its bandwidth) below the differential one.  The loop settles
*   where the sense devices, 1/80 copies of XM5 (same L, 1 um fingers), carry the
*   current of XMN7: so the output-stage current is a fixed ratio (about 7.6 x the
*   controlled load part) of the bias.
*   vbcm: half-circuit replica.  XM6RP/XM6RN (1/80 of each XM5) sink from node
*   rep; XM7R (1/40 of XM7, 1.5 um fingers as XM7) sources into rep with its gate on
*   vbcm.  A small NMOS-input amplifier (XA1..XA5) holds rep at vref = VDD/2
*   (rppd divider) by moving vbcm; so vbcm is the cmfb voltage at which the real
*   output stage sits at VDD/2 with its real current and drain voltage.  RLIM ties
*   rep to vref (no DC current at balance) and sets the replica loop gain.
*
* Noise (hold phase, the channel's noise rows): above the loop's unity gain the
* output stage's own channel noise (XM5, XM7) sees the output impedance, about
* (1 + Cg5/Cc)/gm5 in series with an inductive part Cg5*Rz/gm5, against the
* load; so that part goes as kT/C_L times (1 + gm7/gm5)(1 + Cg5/Cc), plus a
* resonance near 100 MHz set by Rz.  Below it the stage-1 noise goes as
* kT/(beta*Cc).  Hence a low-gm XM7, Cc 2.7 pF with the tail raised to keep
* GBW, Rz 1.0 kohm and 3.0 pF of load per side in this cell (XCLOP/XCLON).
* Every term goes as kT over a MIM capacitance, not with the bias: the noise is
* highest at ff_hot, where the MIM (bcs) holds 18 % less than at ss_hot (wcs);
* there, all OTA currents cut by 1.4 (XMB0 1.4 x wider, hold deck) moved the
* hold noise by 0.8 uV only, while Cc or C_L 1.25 x larger took 12 and 5 uV.
*
* Ports: inp inn outp outn cmfb vbcm ibias p1 vdd vss
*   ibias: the diode PMOS XMB0 (10 uA at tt, sunk by abish_bias).
*   vbcm: output, a quiet DC level (2 pF on chip) for the CMFB refresh caps.
*   p1: the track phase (0..vddl); it resets stage 1 (XMRS) while the channel tracks.
*
* Sized to (tt, 10 uA bias): tail 181 uA, gm1 1.09 mS per side, output stage
*   200 uA per side (gm5 2.1 mS, gm7 1.4 mS), Cc 2.7 pF, Rz 1.0 kohm, load per side
*   1 pF + 0.46 pF + 0.25 pF sense cap + 3.0 pF here; total about 0.62 mA.
*   Input CM 0.26..0.44 V; output 0.29..0.91 V.
*   Model bench after the load change (signoff sim ... model --corner C, one
*   corner each, 2026-12-26; its hold deck is benches/model_blocks.py's run_hold,
*   channel in hold, loop closed):
*     hold noise 124 uV at tt, 102 at ss_cold, 154 at ss_hot, 118 at ff_cold,
*     162 at ff_hot; with 2kT/(beta*Cs) (Cs 1.8 to 2.2 pF over the MIM corners,
*     beta 0.75 to 0.80) 144, 118, 173, 137 and 186 uV (rows noise at ss_hot and
*     noise_fast at ff_hot, 200 uV; 188 and 201.5 uV with the 1.5 pF load);
*     loop unity gain 31.9 MHz at tt, 27.4 at ss_cold, 27.2 at ss_hot, 40.2 at
*     ff_hot; loop PM 84 deg at tt, 87 at ss_cold, 76 at ss_hot, 80 at ff_hot;
*     slew 43 V/us at tt, 30 at ss_cold (48 and 33 with the 1.5 pF load);
*     OTA gain (-dvout/dvin) 67.5 dB at 0, 66.0 dB at +/-0.5 V out at tt,
*     58.9 and 51.2 dB at ss_hot (unchanged by the load).
*   Signoff benches after the change (signoff sim, one corner each, 2026-12-26):
*     hold-loop PM / CM-loop PM 75.6 / 124.7 deg at ss_hot, 80.0 / 115.8 at
*     ff_hot, 82.3 / 108.3 at ff_cold; stage-1 CM loop 63.9 deg and replica loop
*     93.4 deg at ss_hot; settling 0.0018 mV at ss_cold; SFDR 99.7 dB and channel
*     supply 0.744 mA at tt, 77.0 dB at ss_hot; model SFDR 0.51 dB from the
*     transistors' at tt; output valid 2.45 ns at ff_cold; worst device voltage
*     1.3116 V at ff_hot (stress; 1.3148 V with the 1.5 pF load).
*   Input offset sigma 0.5 mV (ss, -40 C) is from before the noise change of
*   F21 (the pair unchanged, its loads 1.5 x wider); the model's estimate from
*   the devices' threshold sensitivities at ss_cold: 0.65 mV at the output.
*
.subckt abish_ota inp inn outp outn cmfb vbcm ibias p1 vdd vss

* ---- bias input (fixed interface) ----
* XMB0, XM0 and XMP8 are twice as wide as in the first cuts (same currents): at fs, 1.32 V,
* 125 C x sits at 0.44 to 0.49 V in hold and the slow PMOS pair puts the tail near 1.0 V, where
* XM0 at W/L 72 (Vdsat about 0.32 V) left saturation; as it did, the tail current fell, stage 1's
* CM with it, the output CM rose and x followed through Cs: a slow positive CM loop that ran
* the outputs to the rail within 400 ns of a stopped hold (docs/failures.md F35). At W/L 144 the
* same hold settles (output CM 0.699 V, stress bench at that crossing).
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* ---- stage 1 ----
* tail: 18 x XMB0 (same L and finger width) = 180 uA at tt; raised from 12 x so
* that gm1 (x 1.3) keeps the loop's unity gain with Cc x 1.7; slew 180 uA / 2.7 pF
XM0 tail ibias vdd vdd sg13_lv_pmos w=144u l=1u ng=72
* input pair: wide for low Vsg (headroom at 0.44 V input, 1.08 V, ss, -40 C);
* bulk on the tail removes body effect; gm about 1.1 mS at 90 uA (tt); not widened,
* since its gate capacitance on x lowers beta (noise / beta, 2kT/(beta*Cs))
XM1 g5p inp tail tail sg13_lv_pmos w=80u l=0.75u ng=20
XM2 g5n inn tail tail sg13_lv_pmos w=80u l=0.75u ng=20
* fixed load part: 6 x XMN8 = 60 uA (L = 4 um for output resistance); scaled
* with the tail, as is the controlled part, so the output-stage current stays 200 uA
XM3A g5p vbnf vss vss sg13_lv_nmos w=24u l=4u ng=12
XM4A g5n vbnf vss vss sg13_lv_nmos w=24u l=4u ng=12
* controlled load part: 5.25 x XMN7, about 27 uA
XM3B g5p vbn vss vss sg13_lv_nmos w=21u l=4u ng=12
XM4B g5n vbn vss vss sg13_lv_nmos w=21u l=4u ng=12
* neutralisation of the pair's gate-drain overlap (about 31 fF at every corner):
* the opposite stage-1 output drives each input gate through an equal cap, so a
* differential step of g5p/g5n puts no charge on x.  Without it the g5 state left
* by S5 in track (kicked through Cc, relaxing slowly) moved about 5 fC per side
* onto x: +0.6 % of held error at tt.  21 um2 of MIM, top plate on the gate.
XCNP inp g5n cap_cmim w=4.55u l=4.55u
XCNN inn g5p cap_cmim w=4.55u l=4.55u
* cross-coupled pair: -gm_x per side for differential signals (it was about 0.6
* of the g5 node conductance at tt, 0.5 hot, 0.7 cold with the 40 + 18 uA loads;
* with the loads 1.5 x wider the ratio is lower, about 0.4 at tt from the
* operating point, which costs part of the stage-1 gain; kept well below 1 so
* stage 1 can not latch), +gm_x for CM; about 1.7 uA each
XMXP g5p g5n vss vss sg13_lv_nmos w=0.7u l=2u ng=1
XMXN g5n g5p vss vss sg13_lv_nmos w=0.7u l=2u ng=1
* fixed-load bias: 1 x XMB0 = 10 uA into the NMOS diode
XMP8 vbnf ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMN8 vbnf vbnf vss vss sg13_lv_nmos w=4u l=4u ng=2

* ---- stage-1 CM loop ----
* sense pair: each 1/80 of XM5 (same L, 1 um finger), 2.5 uA each at tt
XM6P vp g5p vss vss sg13_lv_nmos w=1u l=2u ng=1
XM6N vp g5n vss vss sg13_lv_nmos w=1u l=2u ng=1
XMP6 vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMP7 vbn vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMN7 vbn vbn vss vss sg13_lv_nmos w=4u l=4u ng=2

* ---- stage 2 ----
* NMOS common source: 200 uA, weak/moderate inversion for a low Vdsat (0.18 V)
* at 0.29 V output; L = 2 um for gain; 1 um fingers, the unit of XM6*/XM6R*
XM5P outp g5p vss vss sg13_lv_nmos w=80u l=2u ng=80
XM5N outn g5n vss vss sg13_lv_nmos w=80u l=2u ng=80
* PMOS current sources, gates on cmfb: 40 x XM7R (1.5 um fingers, as XM7R).
* W/L 60 at L = 1 um (was 240 at 0.5 um): gm 1.4 mS in place of 2.4 mS at the same
* 200 uA, so less channel noise into the output; Vdsat 0.25 V at tt against
* 0.29 V of Vsd at the top of the swing (0.79 V out, 1.08 V); the gate area is the
* same, the cmfb gate load 0.47 pF each (0.39 before) against the sense caps
XM7P outp cmfb vdd vdd sg13_lv_pmos w=60u l=1u ng=40
XM7N outn cmfb vdd vdd sg13_lv_pmos w=60u l=1u ng=40
* Miller compensation: Cc 2.7 pF (42.4 um x 42.4 um, 1.5 fF/um2): the stage-1
* noise goes as kT/(beta*Cc); the loop's unity gain stays 27 MHz at ss_cold.
* Rz 1.0 kohm (rppd 260 ohm/sq, 3.85 squares): its own noise reaches the output
* above the loop's unity gain, and Cg5*Rz/gm5 is the inductive part of the output
* impedance that peaked the noise near 100 MHz. With 3 pF of load (below) the
* second pole is lower: Rz 650 ohm left 62.7 deg of PM at ss_hot and 1.5 to 3 uV
* more noise than 1.0 kohm (hold deck); 0.8, 0.9 and 1.0 kohm give the same noise
* within 1 uV and 68.3, 71.9 and 75.6 deg at ss_hot (1.0 kohm: 80 deg at ff_hot).
* With the 1.5 pF load, 0.4 kohm peaked the noise: 5 uV more at ff_hot, 69 deg.
XRZP g5p zp vss rppd w=2u l=7.7u
XRZN g5n zn vss rppd w=2u l=7.7u
XCCP zp outp cap_cmim w=42.4u l=42.4u
XCCN zn outn cap_cmim w=42.4u l=42.4u
* output load, 3.0 pF per side (44.7 um x 44.7 um): the output stage's noise above
* the loop's unity gain goes as kT/C_L; 1 pF took the hold noise at ss_hot from
* 212 to 187 uV, 1.5 pF (with Cc 2.7 pF) to 170 uV, 3.0 pF (Rz 1 kohm) to 154 uV,
* and at ff_hot, where the MIM (bcs) holds 18 % less than at ss_hot (wcs),
* from 180 to 162 uV. The loop's unity gain is set by gm1/Cc and does not move.
XCLOP outp vss cap_cmim w=44.7u l=44.7u
XCLON outn vss cap_cmim w=44.7u l=44.7u

* ---- stage-1 reset in track ----
* XMRS shorts g5p to g5n while p1 is high. Without it stage 1 kept the differential state of
* the last hold through track (the cross-coupled pair makes the g5 nodes' differential
* resistance high, so that state relaxes over microseconds), and the input pair's Cgd, which
* the fixed XCNP/XCNN neutralise only at one bias, carried it onto x: the held value depended
* on the previous sample by 0.78 mV at ss_cold (step bench, docs/failures.md F15). With the
* reset every hold starts from the same stage-1 state. L = 1 um for the lower threshold of the
* longer device (g5 sits at 0.35 to 0.5 V, gate at vddl); W = 4 um gives a few kohm, a
* differential time constant of about 10 ns against the 96 ns track. It opens with S3 at p1's
* fall; its charge lands equally on g5p and g5n, common mode, which the stage-1 CM loop takes.
XMRS g5p p1 g5n vss sg13_lv_nmos w=4u l=1u ng=1

* ---- vbcm replica ----
* replica of the output stage at 1/40: a copy on both g5 nodes, PMOS on vbcm
* (XM7R one finger of XM7: 1.5 um, L = 1 um)
XM6RP rep g5p vss vss sg13_lv_nmos w=1u l=2u ng=1
XM6RN rep g5n vss vss sg13_lv_nmos w=1u l=2u ng=1
XM7R rep vbcm vdd vdd sg13_lv_pmos w=1.5u l=1u ng=1
* VDD/2 reference: two equal rppd (100 kohm each, 6 uA at 1.2 V)
XRD1 vdd vref vss rppd w=0.5u l=192u
XRD2 vref vss vss rppd w=0.5u l=192u
* rep to vref: 50 kohm; carries no current at balance, limits the replica loop gain
XRLIM rep vref vss rppd w=0.5u l=96u
* amplifier: rep up -> vbcm up -> XM7R sources less -> rep down (negative)
XA1 da1 rep ta vss sg13_lv_nmos w=2u l=1u ng=1
XA2 vbcm vref ta vss sg13_lv_nmos w=2u l=1u ng=1
XA3 da1 da1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XA4 vbcm da1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
* amplifier tail: about 1.2 uA from vbnf (weak gm: replica loop unity gain
* well below the pole of node rep)
XA5 ta vbnf vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* vbcm hold and dominant pole of the replica loop: 2 pF (37 um x 37 um)
XCB vbcm vss cap_cmim w=37u l=37u

.ends abish_ota
