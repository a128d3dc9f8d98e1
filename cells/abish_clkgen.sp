* abish_clkgen: non-overlapping clock phases of the ABISH track-and-hold, its idle (stop)
* detector and its local rail vddl.
* Input ck: the clk pin through abish_rx (0..vddl, in phase with clk): ck low = track (p1, p1d
* high), ck high = hold (p2 high).
*   ck rises: p1 falls (the sampling instant), p1d falls 0.3 to 1.5 ns later (bottom-plate
*             sampling), then p2 rises 1 to 4 ns after p1d.
*   ck falls: p2 falls after a deliberate delay, at least 1.5 ns after clk's mid-fall, so that
*             the next stage, which samples on clk's falling edge, still sees the settled hold
*             (S4's turn-off moves the output once p2 falls); p1 rises 1 to 4 ns after p2, p1d
*             after p1.
*   ck held high for T_idle (2 us at least, about 8 us at most): the idle detector forces track
*             as if ck had fallen (a hold must not outlast a stopped clock: x floats in hold).
* Sampling instant: clk -> p1 is the receiver (RC, pass device, Schmitt, inverter), the NAND of
* ck and the idle detector, the NAND of the phase logic and the p1 driver (figures per corner in
* cells/abish_th.sp; row sampling_sensitivity). The non-overlap gaps come from rppd/cap_cmim RC
* delays (about +-10 % over the corners, far steadier than gate delays). The phases swing
* 0..vddl; each driver has rppd resistors in its sources so that the 10-90 % edges at the switch
* gates stay within 0.2 to 1 ns at every corner.
* vddl: rppd from vdd (1 kOhm) with a static rppd load to vss (22.8 kOhm), so that vddl sits a
* fixed fraction below VDD whether the clock runs or not: 4.2 % by the drawn ratio, 4.3 to 4.4 %
* as simulated (with the rppd heads and the n-well junctions on vddl): with the clock stopped,
* 1.263 V at VDD = 1.32 V (57 mV below), 1.033 V at 1.08 V (47 mV below), benches/blocks/clkgen.sp.
* While the clock runs, the average current of this block and of the four bootstraps through the
* 1 kOhm takes 8 to 9 mV more (1.254 V at ff, 1.32 V, this block alone). Each clk edge draws a
* charge pulse (the phase drivers, and the bootstraps recharging Cb's top plate) that sags vddl
* by 0.10 V (ss_cold) to 0.16 V (ff) for the 1 kOhm x 10 pF recovery (channel, benches/timing.sp).
* Device voltage: every device sees at most vddl plus the kicks of fast edges (tens of mV); the
* pin reaches no device here (abish_rx holds it).
* Ports: ck p1 p1b p1d p1db p2 p2b vddl vdd vss
* Budget: about 0.05 mA dynamic together with the bootstraps; the vddl rail with its static load
* draws 50 uA at 1.2 V. The idle detector adds no static current: its timer charges only while
* ck is high (to vddl, then nothing flows) and is cut from vddl while ck is low. The
* supply-collapse detector draws 2.8 to 4.4 uA from vdd (its 333 kohm), the only static current
* it adds.
* Supply collapse (design review V3): while VDD falls below the detector's trip (0.94 V ss_cold
* to 0.65 V ff_hot, DC) the phases are held all off (p1, p1d, p2 low), so no bootstrap is on when
* the logic dies; on a power-up from 0 the detector does nothing (its force is armed by vslow,
* which lags the ramp), so the phases come up with the supply as before.
* Loads sized for (whole channel with the extracted core at tt, charge through each driver over
* an edge / vddl, wire loads included): p1 0.29 pF, p1b 0.22 pF, p1d 0.14 pF, p1db 0.03 pF,
* p2 0.17 pF, p2b 0.07 pF.
.subckt abish_clkgen ck p1 p1b p1d p1db p2 p2b vddl vdd vss

* --- local rail vddl
* series rppd: 1 kOhm (3.85 sq), 4 um wide for the 40 uA average and the current pulses
XRL vdd vddl vss rppd w=4u l=15.4u b=0
* static load: 22.8 kOhm (88 sq); the ratio 22.8k/23.8k sets vddl to 0.958 x VDD at any corner.
* Split 1:3 (XRLDA over XRLDB): the tap ptap = 0.75 vddl feeds the supply-collapse detector below
XRLDA vddl ptap vss rppd w=0.5u l=10.98u b=0
XRLDB ptap vss vss rppd w=0.5u l=32.92u b=0
* decoupling 10 pF (82 x 82 um): an 80 fF phase edge dips vddl by about 10 mV
XCL vddl vss cap_cmim w=82u l=82u

* --- supply-collapse detector (design review V3, docs/failures.md F27): while VDD collapses, both
* phases are held off, so no bootstrap is on when the logic dies with the inputs applied (Cb's
* charge would ride on the input: 1.394 V on the input bootstrap's gate devices at ff_cold).
* Level: the NMOS stack XMPD1/XMPD2 (gate on ptap) against 333 kohm of rppd from vdd; its drain
* sdet sits near ground while the supply is good and rises toward vdd as ptap falls below the
* stack's threshold, so the trip follows the NMOS threshold as the logic's limit does. sdet drives
* XMFK1 and XMFK2, which pull the non-overlap feedback's RC nodes f1r and f2r low: each feedback
* then reports the other phase on (fb1 high blocks p2 in NOR B, fb2 high blocks p1 through fb2b
* and x), so p1, p1d and p2 fall through the normal logic and stay low.
* Falls only: XMFQ1/XMFQ2 in series with them take their gate from vslow, vddl through 500 kohm
* into 2 pF (about 1.4 us as simulated). On a power-up from 0 vslow lags the 1 us ramp (0.22 to
* 0.28 V at tt, 0.27 to 0.32 V at ss_cold, 0.10 to 0.15 V at ff_hot while sdet falls, restart
* bench), so the force stays open and the phases come up with the supply as they did without the
* detector: no release inside the ramp (the first form, which held
* the phases off until the trip and then let them go, stopped ngspice there: F42, and so did a
* one-stage form of this detector without XMFQ, restart bench at tt, 0.72 us). In operation vslow
* sits at vddl (no current flows in its resistor); in a fall it lags the supply, so the force acts.
* No regenerative loop, no inverter: sdet and vslow move with the supply (tens of ns, 1.4 us) and
* drive only the two slow RC nodes. Every node has a DC path (vslow through its resistor, fk1/fk2
* through XMFQ, sdet through XRPD and the stack).
* Trip (DC, the stage alone with an ideal vddl = 0.957 VDD and vslow at 1.0 V,
* benches/blocks/pok_trip.sp, `signoff sim benches/powerdown.toml pok_trip`, 2026-12-26): the
* force starts (f1r 10 mV down) at VDD = 0.936 V (ss_cold), 0.808 (tt), 0.832 (ss_hot), 0.759
* (ff_cold), 0.646 (ff_hot), and holds the phases off (f1r below vddl/2) from 0.856, 0.672,
* 0.673, 0.609 V down (at ff_hot only partly in DC; leakage discharges Cb there). At VDD = 1.08 V,
* ss_cold, sdet sits at 86 mV and f1r moves by 9 nV. Mismatch, 40 seeds at ss_cold (the row
* pok_trip_start_mismatch of benches/powerdown.toml): the start at 0.943 V mean, sigma 25 mV,
* 1.010 V at most, mean + 3 sigma 1.017 V; at 1.08 V sdet 0.143 V at most and f1r still within
* 0.1 uV. Static current: 2.8 to 4.4 uA from vdd through XRPD (vslow's resistor carries none).
* In operation (restart bench, clock running, vddl sagging to 0.927 V at the edges at ss_cold)
* sdet peaks at 0.185 V (ss_cold), 0.052 V (tt), 0.048 V (ff_hot); fk1 never moves.
* In the channel (benches/blocks/powerdown.sp, fall from clk's fall at 2.6 us, vslow 0.82 to
* 1.14 V then) both feedbacks are held from VDD = 0.59 V (ff_cold), 0.80 (ss_cold), 0.64 (tt),
* 0.63 (ss_hot), 0.44 (ff_hot) in a 0.5 us fall, 0.65, 0.84, 0.69, 0.72 V in a 1 us fall; the
* last phase pulse ends at VDD = 0.56 V at the lowest (ff_cold, 0.5 us).
XMPD1 sdet ptap sdm vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD2 sdm ptap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 333 kohm: 1282 squares of 0.5 um (1 Mohm and 500 kohm lagged the fall by tens of ns, F39);
* from vdd, not vddl (through vddl's 1 kohm it lowered vddl and slowed clk -> p1, F39)
XRPD vdd sdet vss rppd w=0.5u l=641u b=0
* XCPT, 2 pF on ptap (4.1 kohm source: 8 ns): vddl's sag at the clock edges reaches the tap at
* about half (restart bench, ss_cold: vddl 0.927 to 1.035 V, ptap 0.726 to 0.772 V)
XCPT ptap vss cap_cmim w=36.5u l=36.5u
* vslow: 500 kohm (1923 squares of 0.5 um) from vddl into 2 pF. From vddl, not vdd: XMFQ's gate at
* VDD put 1.1999 V on its Vgd at tt (restart bench; 1.32 V at ff, over the 1.30 V budget); no DC
* current flows in it, so vddl does not move
XRSL vddl vslow vss rppd w=0.5u l=961.5u b=0
XCSL vslow vss cap_cmim w=36.5u l=36.5u

* --- first stage: ckb = NAND(ck, nidle). ck comes from abish_rx (0..vddl, in phase with the
* clk pin); nidle is high except after a clock stopped high for T_idle (below). The gate is
* merged into the former first inverter, so the sampling path (ck rise -> ckb fall -> x rise
* -> p1 fall) has no extra stage. ck's device at the output end of the stack (nidle's is static
* and its node sits at vss); 3u each against the 2u PMOS: ckb's fall (the sampling edge) is the
* fast one
XMI1N ckb ck ckm vss sg13_lv_nmos w=3u l=0.13u ng=1
XMI1M ckm nidle vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMI1P ckb ck vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
* nidle's PMOS: only lifts ckb when the idle detector forces track; 1u
XMI2P ckb nidle vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
* XMCKB, about 17 fF of NMOS gate on ckb: ck's fast full-swing rise kicked ckb 25 mV above vddl
* before the stack pulled it down, and ckb's fast fall kicked xm (XMXN1's source) below ground:
* 1.3000 V across XMXN1 at ff_cold (stress bench) without it
XMCKB vss ckb vss vss sg13_lv_nmos w=2u l=1u ng=1

* --- idle (stop) detector: a hold must not outlast a clock stopped high (x floats in hold).
* ckn = NOT ck, off the sampling path. While ck is high (ckn low) the timer node tidle charges
* from vddl through XMTP and 1 Mohm of rppd into 3 pF of MIM (tau = 3 us, rppd and MIM about
* +-10 % over the corners); while ck is low XMTN discharges it (3 pF through about 1 kohm:
* reset within about 10 ns of ck's fall, long before the next rise, so the next sample is a
* normal one) and XMTP cuts the charging path, so a clock stopped low draws nothing. A running
* clock (100 ns high) lifts tidle by under 3 % of vddl. A 6-device Schmitt inverter turns the
* slow ramp into one clean edge: nidle falls once tidle passes its upper threshold (about
* 0.6 vddl), T_idle = tau ln(1/(1 - 0.6)): clk's last rise to p2's mid-fall 3.15 us at tt,
* 4.47 us at ss_cold, 2.43 us at ff_hot (benches/restart.sp, CI run of 10d0354; at least 2 us: a
* divided sample rate holds for up to 1.6 us, and about 8 us at most). Then ckb rises and the
* phases go to track through the normal non-overlap logic (p2 falls, then p1, p1d rise); the
* first sample after the clock falls and rises again is a normal one (clk -> p1 0.88 ns against
* 0.90 ns running, tt).
* Stopped high, tidle sits at vddl and nothing conducts.
XMKN ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKP ckn ck vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTP tch ckn vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
* 1 Mohm: 3846 squares of 0.5 um (meandered, about 2000 um2 drawn)
XRT tch tidle vss rppd w=0.5u l=1923u b=0
* 3 pF: 44.7 um square
XCT tidle vss cap_cmim w=44.7u l=44.7u
* reset: 2u, about 1 kohm at ss_cold
XMTN tidle ckn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* Schmitt inverter tidle -> nidle: stacks XMT1..XMT4, feedback XMT5 (NMOS mid-node to vddl
* while nidle is high) and XMT6 (PMOS mid-node to vss while nidle is low)
XMT1 tsp tidle vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
XMT2 nidle tidle tsp vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
XMT3 nidle tidle tsn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT4 tsn tidle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT5 tsn nidle vddl vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT6 tsp nidle vss vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
* XMCNI, about 20 fF of NMOS gate on nidle: the Schmitt flips while tidle creeps (3 us time
* constant), and with nothing but its own gates on nidle the flip was a step of picoseconds into
* the first stage's XMI1M/XMI2P; ngspice stopped there at ss_cold ("timestep too small" in the
* restart bench, docs/failures.md F28). The cap makes the flip an edge of about a nanosecond;
* nidle is static while the clock runs, so no phase moves.
XMCNI vss nidle vss vss sg13_lv_nmos w=2u l=1u ng=1

* --- p1 / p1b: x = NAND(ckb, fb2b). On clk's rise ckb falls and XMXP1 lifts x at once (no
* wait on the feedback): p1 = NOT x falls through its driver. On clk's fall x falls only when
* fb2b rises, i.e. once p2 has been low for the feedback delay.
* XMXP1: 4u drives the p1 and p1b pre-drivers (about 25 fF) in 0.1 ns at ss_cold
XMXP1 x ckb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2
* XMXP2: only holds x high between clk's fall and fb2b's rise; 0.5u keeps its gate-drain
* capacitance from kicking fb2b when x rises
XMXP2 x fb2b vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1
* stack: fb2b's device at the output end, 1u (small kick on fb2b), ckb's at the ground end
XMXN1 x fb2b xm vss sg13_lv_nmos w=1u l=0.13u ng=1
XMXN2 xm ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* XMCX, about 25 fF of NMOS gate on x: when ck falls, ckb rises fast (ck now comes full-swing
* from abish_rx's inverter, not through the former divider) and kicks x, then held only by
* XMXP2, through XMXP1's gate-drain capacitance: 1.3145 V across XMXN1/XMXP2 at ff_cold without
* it (stress bench), over the 1.30 V budget
XMCX vss x vss vss sg13_lv_nmos w=3u l=1u ng=1
* y = NOT x, pre-driver of p1b (p1b = x); XMCY, about 25 fF of NMOS gate on y, holds the kick of
* x's fast rise through XMYN/XMYP's gate-drain capacitance (it lifted y 60 mV above vddl at
* ss_cold without it); p1b's edges cross p1's within 0.13 ns (skew_p1_ns, block bench)
XMYN y x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMYP y x vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1
XMCY vss y vss vss sg13_lv_nmos w=3u l=1u ng=1
* drivers: about 300 ohm with the source resistor (tt) into about 0.29 pF (p1), 0.22 pF (p1b)
XMP1DN p1 x p1on vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1DP p1 x p1op vddl sg13_lv_pmos w=8u l=0.13u ng=4
XMP1BN p1b y p1bon vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1BP p1b y p1bop vddl sg13_lv_pmos w=8u l=0.13u ng=4
* source resistors (about 150 ohm) hold the fastest edge above 0.2 ns at ff; in the sources
* (not in series with the pin) they leave the load on the drain node, which damps the Miller
* kick of the gate edge (the bump above vddl stays small)
XRP1N p1on vss vss rppd w=2u l=1u b=0
XRP1P vddl p1op vss rppd w=2u l=1u b=0
* p1b: 200 ohm (p1b, lighter than p1, rose in 0.226 ns at ff_cold with 150 ohm)
XRP1BN p1bon vss vss rppd w=2u l=1.5u b=0
XRP1BP vddl p1bop vss rppd w=2u l=1.5u b=0

* --- p2's falling delay: u = NOT ckb rises at once (XMDAP) but falls through 24 kOhm into
* 100 fF (XRDA, XCDA: 0.69 RC = 1.7 ns, +-10 % over the corners); v = NOT u rises that much
* after ckb. NOR B takes v in place of ckb, so p2 falls 2.2 ns (ff) to 4.5 ns (ss_cold)
* after clk's mid-fall; v falls 0.55 (ff) to 1.5 ns (ss_cold) after clk's rise, long before fb1
* lets p2 rise.
XMDAP u ckb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMDAN ud ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRDA u ud vss rppd w=0.5u l=46.3u b=0
XCDA u vss cap_cmim w=8.2u l=8.2u
XMDBN v u vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDBP v u vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* --- NOR B: n2 = NOR(v, fb1) starts phase 2 (p2 = n2 after two inversions)
XMNB1 n2 v vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNB2 n2 fb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPB1 nb1 v vddl vddl sg13_lv_pmos w=1.6u l=0.13u ng=1
XMPB2 n2 fb1 nb1 vddl sg13_lv_pmos w=1.6u l=0.13u ng=1

* --- p1d / p1db: the p1 PIN (not its logic node) delayed by an inverter, an RC (1.5 kOhm, 50 fF)
* and a transmission gate (p1d) or an inverter (p1db) into the drivers, so p1d falls after p1 has
* fallen whatever p1's load. Two stages fewer than before: p1 -> p1d was 1.85 ns at ss_cold
* against the 1.5 ns budget.
XMD1N d1 p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD1P d1 p1 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XRD1 d1 d1r vss rppd w=0.5u l=2.9u b=0
XCD1 d1r vss cap_cmim w=5.8u l=5.8u
XMD3TN d3t vddl d1r vss sg13_lv_nmos w=2u l=0.13u ng=1
XMD3TP d3t vss d1r vddl sg13_lv_pmos w=4u l=0.13u ng=2
XMD2N d3 d1r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2P d3 d1r vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
* p1d driver: about 0.14 pF in the channel (the input bootstraps' logic, 30 fF of wire and the
* drawn core's coupling to vddl and p2); 2u/4u with 500 ohm source resistors
XMPDDN p1d d3t p1don vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPDDP p1d d3t p1dop vddl sg13_lv_pmos w=4u l=0.13u ng=2
XMPDBN p1db d3 p1dbon vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPDBP p1db d3 p1dbop vddl sg13_lv_pmos w=1.6u l=0.13u ng=1
XRP1DN p1don vss vss rppd w=2u l=3.85u b=0
XRP1DP vddl p1dop vss rppd w=2u l=3.85u b=0
* p1db carries wire only (the bootstraps leave ckb unused): 1.5 kOhm (1 kOhm gave a 0.206 ns
* edge at ff_cold)
XRP1DBN p1dbon vss vss rppd w=1u l=5.8u b=0
XRP1DBP vddl p1dbop vss rppd w=1u l=5.8u b=0

* --- p2 / p2b: a2 = NOT n2, a2t = n2 through an always-on transmission gate (matched delay)
XMP2IN a2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2IP a2 n2 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMP2TN a2t vddl n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2TP a2t vss n2 vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
* drivers: about 0.17 pF on p2 in the channel (S4's bootstraps, the CMFB's hold switches, 60 fF
* of wire, the drawn core's coupling); 2u/4.4u with 500 ohm source resistors
XMP2DN p2 a2 p2on vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2DP p2 a2 p2op vddl sg13_lv_pmos w=4.4u l=0.13u ng=2
XMP2BN p2b a2t p2bon vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP2BP p2b a2t p2bop vddl sg13_lv_pmos w=4u l=0.13u ng=2
XRP2N p2on vss vss rppd w=2u l=3.85u b=0
XRP2P vddl p2op vss rppd w=2u l=3.85u b=0
* p2b (the CMFB's PMOS halves only): 750 ohm (500 ohm gave 0.213 ns at ff_cold)
XRP2BN p2bon vss vss rppd w=2u l=5.8u b=0
XRP2BP vddl p2bop vss rppd w=2u l=5.8u b=0

* --- non-overlap feedback: each phase pin, through an inverter (so the pin sees only a gate), an
* RC (8 kOhm, 100 fF: about 0.55 ns) and a second inverter, blocks the other phase until this one
* is low (with 11 kOhm and the former 1u/2.2u p2 driver, p1d -> p2 was 4.3 ns at ss_cold in the
* channel with the drawn core). XCF1/XCF2 trimmed from 8.2 to 8.12 um (about 2 fF less) for the
* drain of XMFK1/XMFK2 (below), which with 8.2 um added 34 ps to p1d -> p2 and 41 ps to p2 -> p1
* at ss_cold (clkgen bench, 3.697 against 3.663 ns and 3.546 against 3.505 ns); 7.95 um took
* 78 and 64 ps off instead.
XMF1AN f1a p1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1AP f1a p1d vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XRF1 f1a f1r vss rppd w=0.5u l=15.4u b=0
XCF1 f1r vss cap_cmim w=8.12u l=8.12u
XMF1BN fb1 f1r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMF1BP fb1 f1r vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
* XMFK1 (gate sdet) and XMFQ1 (gate vslow): the supply-collapse force on f1r (fb1 high, p2 held
* low); 4u beats the 8 kohm and f1a's PMOS with sdet a few hundred mV over its threshold (DC at
* ss_cold: 1u never took f below 0.5 vddl, 2u from VDD = 0.82 V, 4u from 0.87 V). XMFK1 at f1r's end: off in operation, its drain the only load
XMFK1 f1r sdet fk1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMFQ1 fk1 vslow vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMF2AN f2a p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2AP f2a p2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XRF2 f2a f2r vss rppd w=0.5u l=15.4u b=0
XCF2 f2r vss cap_cmim w=8.12u l=8.12u
XMF2BN fb2 f2r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMF2BP fb2 f2r vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
* XMFK2/XMFQ2: the same on f2r (fb2 high, fb2b low, x high: p1 and p1d held low); a node fk of
* its own (one shared fk linked f1r to f2r through the two XMFK while sdet is high in a ramp)
XMFK2 f2r sdet fk2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XMFQ2 fk2 vslow vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* fb2b = NOT fb2 for the NAND: 1u/2u holds fb2b against the kick of x through XMXN1/XMXP2
XMF2CN fb2b fb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMF2CP fb2b fb2 vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
.ends abish_clkgen
