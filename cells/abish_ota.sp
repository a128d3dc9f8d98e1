* abish_ota: fully differential two-stage Miller OTA for the ABISH hold loop.
*
* What it does
*   outp = A * (inp - inn).
*   Stage 1: PMOS pair (XM1/XM2, bulk on the tail) into NMOS current-source loads,
*   with a weak cross-coupled NMOS pair (XMXP/XMXN) that cancels part of the
*   stage-1 output conductance (its gm is 0.53 of the rest of it at tt, 0.31 to 0.56
*   over the corners; stage-1 gain about 2 x higher), and
*   neutralisation caps (XCNP/XCNN) across the pair's gate-drain overlap.
*   Stage 2: NMOS common source (XM5P/XM5N) with PMOS current sources (XM7P/XM7N)
*   whose gates are the pin `cmfb`: a rise of cmfb lowers the output CM, so the
*   switched-capacitor CMFB (cmfb = vbcm + output CM - vocm) closes a negative loop.
*   Miller compensation: Cc in series with a nulling resistor Rz from each
*   stage-1 output (g5p/g5n) to the output it drives.  The hold loop's margin is
*   set by the second pole, gm5 Cc/(C1 C2 + Cc (C1 + C2)) with C1 on g5 (mostly
*   XM5's gate) and C2 the output load, against the unity gain beta*gm1/Cc, and
*   by Rz's zero and the pole Rz*C1 beyond it: hence XM5 short (L = 1.2 um, C1
*   about 0.4 pF) and Rz 1.6 kohm (docs/failures.md F47).
*   Stage-1 CM: each load is a fixed part (XM3A/XM4A, 42 uA at tt, mirrored from ibias)
*   and a controlled part (XM3B/XM4B, about 19 uA) driven from a sense pair
*   (XM6P/XM6N, gates on g5p/g5n, drains summed) through XMP6 -> XMP7 -> XMN7.
*   Differential signals cancel in the sense sum, so the loads stay high-impedance
*   for them; only a third of the load current is in that loop, which keeps its
*   gain (and so its bandwidth) below the differential one.  The loop settles
*   where the sense devices, 1/80 copies of XM5 (same L, 0.6 um fingers), carry the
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
* kT/(beta*Cc).  Hence a low-gm XM7, Cc 2.7 pF and 3.0 pF of load per side in
* this cell (XCLOP/XCLON). Every term goes as kT over a MIM capacitance, not with
* the bias: the noise is highest at ff_hot, where the MIM (bcs) holds 18 % less
* than at ss_hot (wcs); there, every OTA current cut by 1.5 (XMB0 1.5 x wider,
* Rz 1.0 -> 1.4 kohm) moved the model's noise from 184.0 to 182.3 uV, and XM5 at
* L = 1.2 um with Rz 1.6 kohm (Cg5 0.41 pF in place of 1.16) to 173.8 uV.
*
* Headroom (why the currents are what they are): every current here is a ratio
* of XMB0's, and the beta multiplier's constant-gm current rises with temperature
* and the fast corners, 6.9 uA at ss_cold to 18.7 uA at ff, 1.08 V, 125 C. There
* each device's saturation voltage rises with the current against the least
* supply: the output swing (0.29..0.79 V a side at 1.08 V) leaves XM7 and XM5
* 0.29 V at the ends, and the pair 0.3 V between tail and g5. The currents below
* are two thirds of the release before's (docs/failures.md F46), so at that corner
* XM7's Vdsat is 0.32 V (0.38 before) and XM5's 0.26 V (0.30), and the OTA's
* open-loop gain 57.9 dB at the centre, 52.0 dB at +/-0.5 V out (54.0 and 43.5
* before; a private open-loop deck with the real bias, 2026-12-27).
*
* Ports: inp inn outp outn cmfb vbcm ibias p1 vdd vss
*   ibias: the diode PMOS XMB0 (10 uA at tt, sunk by abish_bias).
*   vbcm: output, a quiet DC level (2 pF on chip) for the CMFB refresh caps.
*   p1: the track phase (0..vddl); it resets stage 1 (XMRS) while the channel tracks.
*
* Sized to (tt, 10.3 uA bias; the private deck's operating point): tail 123 uA,
*   gm1 0.86 mS per side, output stage 132 uA per side (gm5 1.58 mS, gm7 1.10 mS,
*   Cg5 0.37 pF), Cc 2.7 pF, Rz 1.6 kohm, load per side 1 pF + 0.46 pF + 0.25 pF
*   sense cap + 3.0 pF here; total 0.42 mA (0.28 mA at ss_cold, 0.80 mA at ff,
*   1.08 V, 125 C).
*   Input CM 0.26..0.44 V; output 0.29..0.91 V.
*   Figures of the channel with this OTA: the README's results table (the CI run) and
*   docs/model.md (`make model-all`: per corner the hold loop's unity gain, slew and noise,
*   the OTA's gain in the hold loop at 0 and +/-0.5 V out, and the input offset's sigma at
*   the output from the devices' threshold sensitivities).
*
.subckt abish_ota inp inn outp outn cmfb vbcm ibias p1 vdd vss

* ---- bias input (fixed interface) ----
* XMB0: the reference of every mirror here, 6 fingers of 2 um (XM0 72, XMP8 4): each OTA
* current is its mirror's finger count over 6 times ibias. Six fingers, not the four of the
* release before, cut every current to two thirds, for headroom at ff, 1.08 V, 125 C (see the
* header; docs/failures.md F46). Wide for a low Vsg: the bias block's output cascode sits
* below it.
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=12u l=1u ng=6

* ---- stage 1 ----
* tail: 12 x XMB0 (same L and finger width) = 123 uA at tt, 224 uA at ff, 1.08 V,
* 125 C; slew 123 uA / 2.7 pF. W/L 144: at fs, 1.32 V, 125 C x sits at 0.44 to 0.49 V
* in hold and the slow PMOS pair puts the tail near 1.0 V, where a W/L of 72 (Vdsat about
* 0.32 V) left saturation; the tail current then fell, stage 1's CM with it, the output CM
* rose and x followed through Cs: a slow positive CM loop that ran the outputs to the rail
* within 400 ns of a stopped hold (docs/failures.md F35)
XM0 tail ibias vdd vdd sg13_lv_pmos w=144u l=1u ng=72
* input pair: wide for low Vsg (headroom at 0.44 V input, 1.08 V, ss, -40 C);
* bulk on the tail removes body effect; gm about 0.86 mS at 61 uA (tt); not widened,
* since its gate capacitance on x lowers beta (noise / beta, 2kT/(beta*Cs))
XM1 g5p inp tail tail sg13_lv_pmos w=80u l=0.75u ng=20
XM2 g5n inn tail tail sg13_lv_pmos w=80u l=0.75u ng=20
* fixed load part: 6 x XMN8 = 42 uA at tt (L = 4 um for output resistance); scaled
* with the tail, as is the controlled part, so the output-stage current stays a fixed
* ratio of the bias
XM3A g5p vbnf vss vss sg13_lv_nmos w=24u l=4u ng=12
XM4A g5n vbnf vss vss sg13_lv_nmos w=24u l=4u ng=12
* controlled load part: 5.25 x XMN7, about 19 uA at tt
XM3B g5p vbn vss vss sg13_lv_nmos w=21u l=4u ng=12
XM4B g5n vbn vss vss sg13_lv_nmos w=21u l=4u ng=12
* neutralisation of the pair's gate-drain overlap (about 31 fF at every corner):
* the opposite stage-1 output drives each input gate through an equal cap, so a
* differential step of g5p/g5n puts no charge on x.  Without it the g5 state left
* by S5 in track (kicked through Cc, relaxing slowly) moved about 5 fC per side
* onto x: +0.6 % of held error at tt.  21 um2 of MIM, top plate on the gate.
XCNP inp g5n cap_cmim w=4.55u l=4.55u
XCNN inn g5p cap_cmim w=4.55u l=4.55u
* cross-coupled pair: -gm_x per side for differential signals; gm_x against the
* rest of the g5 node's conductance is 0.53 at tt, 0.54 at ss_cold, 0.41 at ss_hot,
* 0.56 at ff_cold, 0.37 at ff_hot and 0.31 at ff, 1.08 V, 125 C (the operating point
* of a private open-loop deck with the real bias, 2026-12-27): kept well below 1
* so stage 1 can not latch; +gm_x for CM. Each carries about 1.1 uA at
* tt
XMXP g5p g5n vss vss sg13_lv_nmos w=0.7u l=2u ng=1
XMXN g5n g5p vss vss sg13_lv_nmos w=0.7u l=2u ng=1
* fixed-load bias: 4/6 of XMB0 = 7.0 uA at tt into the NMOS diode
XMP8 vbnf ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XMN8 vbnf vbnf vss vss sg13_lv_nmos w=4u l=4u ng=2

* ---- stage-1 CM loop ----
* sense pair: each 1/80 of XM5 (same L, one 0.6 um finger), 1.7 uA each at tt
XM6P vp g5p vss vss sg13_lv_nmos w=0.6u l=1.2u ng=1
XM6N vp g5n vss vss sg13_lv_nmos w=0.6u l=1.2u ng=1
XMP6 vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMP7 vbn vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMN7 vbn vbn vss vss sg13_lv_nmos w=4u l=4u ng=2

* ---- stage 2 ----
* NMOS common source: 132 uA at tt, moderate inversion for a low Vdsat (0.16 V at
* tt, 0.26 V at ff, 1.08 V, 125 C) at 0.29 V output; 0.6 um fingers, the unit of
* XM6*/XM6R*. L = 1.2 um, W/L 40: its gate is most of the g5 node's capacitance C1,
* which sets the second pole and the pole Rz*C1; at L = 2 um (W 80 um, Cg5 1.16 pF at
* ff_hot) the hold loop read 52.9 deg at ff_hot, at 1.2 um 70.5 deg (with Rz 1.6 kohm;
* signoff sim of the loop bench on a copy, 2026-12-27). The OTA's open-loop gain at
* ff, 1.08 V, 125 C moved from 57.9 to 57.2 dB at the centre (52.0 to 51.5 at the
* ends): stage 2's gain is gm5/(gds5 + gds7), and gds5 rose by 13 %
XM5P outp g5p vss vss sg13_lv_nmos w=48u l=1.2u ng=80
XM5N outn g5n vss vss sg13_lv_nmos w=48u l=1.2u ng=80
* PMOS current sources, gates on cmfb: 40 x XM7R (1.5 um fingers, as XM7R).
* W/L 60 at L = 1 um: a low gm (1.1 mS at tt) for less channel noise into the output;
* Vdsat 0.21 V at tt and 0.32 V at ff, 1.08 V, 125 C against 0.29 V of Vsd at the
* top of the swing (0.79 V out, 1.08 V); twice the width took the third-harmonic
* estimate at that corner 6.7 dB lower but the model's noise at ff_hot 4.6 uV higher
* (docs/failures.md F46); cmfb gate load 0.47 pF each against the sense caps
XM7P outp cmfb vdd vdd sg13_lv_pmos w=60u l=1u ng=40
XM7N outn cmfb vdd vdd sg13_lv_pmos w=60u l=1u ng=40
* Miller compensation: Cc 2.7 pF (42.4 um x 42.4 um, 1.5 fF/um2): the stage-1
* noise goes as kT/(beta*Cc).
* Rz 1.6 kohm (rppd 260 ohm/sq, 6.15 squares): the zero 1/(Cc (Rz - 1/gm5)) against
* the second pole, which the 3 pF of load (below) puts low; Rz = (1/gm5)(1 + (C1 +
* C2)/Cc) would cancel it, about 2 kohm here. Taken below that, since the pole Rz*C1
* follows Rz: with XM5 at L = 1.2 um the hold loop read 66.3 to 72.0 deg at 1.4 kohm,
* 69.8 to 75.4 at 1.6 and 72.8 to 77.7 at 1.8 kohm over the five corners and the
* crossings of docs/crossings.md, and the model's noise at ff_hot 173.8 uV at 1.6 kohm,
* 176.3 at 1.8 (signoff sim on copies, 2026-12-27). Its own noise reaches the output
* above the loop's unity gain, and Cg5*Rz/gm5 is the inductive part of the output
* impedance that peaks the noise near 100 MHz.
XRZP g5p zp vss rppd w=2u l=12.3u
XRZN g5n zn vss rppd w=2u l=12.3u
XCCP zp outp cap_cmim w=42.4u l=42.4u
XCCN zn outn cap_cmim w=42.4u l=42.4u
* output load, 3.0 pF per side (44.7 um x 44.7 um): the output stage's noise above
* the loop's unity gain goes as kT/C_L (docs/failures.md F21, F29: 1 pF took the
* hold noise at ss_hot from 212 to 187 uV, 3.0 pF to 154 uV). The loop's unity gain
* is set by gm1/Cc and does not move.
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
XM6RP rep g5p vss vss sg13_lv_nmos w=0.6u l=1.2u ng=1
XM6RN rep g5n vss vss sg13_lv_nmos w=0.6u l=1.2u ng=1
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
* amplifier tail: about 0.84 uA at tt from vbnf (weak gm: replica loop unity gain
* well below the pole of node rep)
XA5 ta vbnf vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* vbcm hold and dominant pole of the replica loop: 2 pF (37 um x 37 um)
XCB vbcm vss cap_cmim w=37u l=37u

.ends abish_ota
