* abish_cmfb: switched-capacitor common-mode feedback for abish_ota.
*
* What it does
*   Sense caps CSP/CSN tie outp and outn to cmfb at all times, so cmfb follows the
*   output CM with a gain near +1 (less the attenuation by the OTA's cmfb gate
*   capacitance).  Refresh caps CRP/CRN are charged to vocm - vbcm in hold (p2)
*   and put in parallel with the sense caps in track (p1).  In steady state the
*   sense caps hold vocm - vbcm, so the output CM is vocm when cmfb = vbcm (the
*   OTA's replica makes vbcm the cmfb voltage for output CM = vocm).
*   Why the refresh caps meet the outputs in track and not in hold: the hold phase
*   then carries only the sense caps as load, the kick of the charge sharing and
*   the switch charge onto the outputs fall in track, and the output-side switches
*   see the outputs near vocm (an ideal S5) or at most about vocm +/- 0.2 V (a
*   long-L S5 of kilohms: the OTA is open loop in track and its stage 1 remembers
*   the last hold), not the full hold swing.
*   The CM loop stays closed in both phases through the sense caps.
*   Output-side switches: NMOS plus PMOS (at ss, -40 C an NMOS with its gate
*   at 1.04 V does not conduct above about 0.65 V; the PMOS takes the high side).
*   Their channel charge goes to the outputs (low impedance) or to a refresh cap
*   that is recharged in p2; but a large gate couples its whole edge into the
*   0.15 pF refresh plate while the channel drains: at 2u/5u the plate dipped to
*   -0.4 V on every p1 edge (1.54 V across the PMOS). Hence W/L = 0.5u/1u: a
*   twentieth of the gate, and L = 1 um still gives the NMOS a lower threshold
*   than a minimum device. The same holds for every switch on a refresh plate: the
*   two plates float together in the gaps, so a gate edge moves them almost by its
*   whole swing (0.5u/5u gave -0.37 V and 1.66 V across a switch at ff_cold). All
*   switches are 0.5u/1u, each with its complementary half, so that their channel
*   charges partly cancel and each conducts at both ends of its range.
*   Only the sum of the charges on cmfb sets the CM, so a split output in track
*   only moves differential charge through the outputs.
*   vocm-side switches: NMOS plus PMOS (vocm is 0.54..0.66 V).
*   cmfb/vbcm-side switches: NMOS plus PMOS: vbcm runs from about
*   0.53 V (ss, -40 C) to 0.94 V (ff, 125 C); the NMOS conducts at the low end, the
*   PMOS at the high end, and their opposite channel charges partly cancel.
*   Both plates of a refresh cap are switched off together by small devices, so
*   most of the injection at the end of p2 moves the floating cap's CM, not its
*   voltage.
*
* Keeper (a clock that stops): the switched capacitors carry the only DC information
*   about the output common mode, so with the clock stopped the cmfb node floats and
*   leakage (about 0.14 nA of XM7's gate tunnelling at tt) walks the output CM off
*   by 0.2 to 0.3 V a millisecond; the first edge after such a stop kicked a refresh
*   plate below ground (1.36 V across XS3PP after 1 ms at ff_hot, docs/failures.md
*   F24). The keeper is a micro-power continuous-time CM amplifier: its pair XK1/XK2
*   senses the refresh caps' top plates trp/trn, its pair XK3/XK4 vocm, and its
*   output sources (or sinks) current into cmfb. In track trp/trn sit on the outputs
*   (S1 on; S5 shorts the outputs, so they carry the output CM), so the keeper closes
*   a slow CM loop that holds the output CM at vocm for as long as the clock stops
*   (track is the idle state: the clock generator forces it after a clock that
*   stopped high). In hold its tail is switched off (XKS on p1), so it leaves the hold's
*   CM loop to the sense caps alone. With the clock running it only adds, in track, its
*   offset current (its gm of about 1.4 uS times its offset, plus its output conductance
*   times its output's distance from its rest point: tens of nA at most) to the refresh
*   caps' average current (about 1.5 uS times the CM error), which moves the output CM by
*   a few mV.
*
* Ports: outp outn cmfb vocm vbcm ibias p1 p1b p2 p2b vdd vss
*   p1/p2 high = on for NMOS; p1b/p2b their complements for the PMOS; swing 0..vddl.
*   ibias: the OTA's bias diode (PMOS, source on vdd, 10 uA at tt); the keeper
*   copies it at about 1/96.
*
* Sized to: sense 0.25 pF per side (load budget), refresh 0.15 pF per side
*   (about 40 % of the sense charge moved each period, converges in about 15 periods),
*   every switch a 0.5u/1u NMOS with a 0.5u/1u PMOS beside it (see above). The Ron
*   budget of 20 kohm is not met near 0.55 V at ss, -40 C (both halves near
*   threshold); incomplete sharing only slows the convergence, not its end point.
*   Larger switches were worse: the charge a switch leaves on cmfb shifts the held
*   output CM by (charge)/(sense caps); W/L = 2u/10u there gave -35..-80 mV of CM
*   error at tt.
*
.subckt abish_cmfb outp outn cmfb vocm vbcm ibias p1 p1b p2 p2b vdd vss

* sense caps, 0.25 pF each (12.9 um x 12.9 um at 1.5 fF/um2)
XCSP outp cmfb cap_cmim w=12.9u l=12.9u
XCSN outn cmfb cap_cmim w=12.9u l=12.9u

* refresh caps, 0.15 pF each (10 um x 10 um); top plate trp/trn, bottom brp/brn
XCRP trp brp cap_cmim w=10u l=10u
XCRN trn brn cap_cmim w=10u l=10u

* p1 (track): refresh caps across outp/outn and cmfb
XS1P outp p1 trp vss sg13_lv_nmos w=0.5u l=1u ng=1
XS1N outn p1 trn vss sg13_lv_nmos w=0.5u l=1u ng=1
XS1PP outp p1b trp vdd sg13_lv_pmos w=0.5u l=1u ng=1
XS1NP outn p1b trn vdd sg13_lv_pmos w=0.5u l=1u ng=1
XS2P brp p1 cmfb vss sg13_lv_nmos w=0.5u l=1u ng=1
XS2N brn p1 cmfb vss sg13_lv_nmos w=0.5u l=1u ng=1
XS2PP brp p1b cmfb vdd sg13_lv_pmos w=0.5u l=1u ng=1
XS2NP brn p1b cmfb vdd sg13_lv_pmos w=0.5u l=1u ng=1

* p2 (hold): refresh caps charged to vocm - vbcm
XS3P vocm p2 trp vss sg13_lv_nmos w=0.5u l=1u ng=1
XS3N vocm p2 trn vss sg13_lv_nmos w=0.5u l=1u ng=1
XS3PP vocm p2b trp vdd sg13_lv_pmos w=0.5u l=1u ng=1
XS3NP vocm p2b trn vdd sg13_lv_pmos w=0.5u l=1u ng=1
XS4P brp p2 vbcm vss sg13_lv_nmos w=0.5u l=1u ng=1
XS4N brn p2 vbcm vss sg13_lv_nmos w=0.5u l=1u ng=1
XS4PP brp p2b vbcm vdd sg13_lv_pmos w=0.5u l=1u ng=1
XS4NP brn p2b vbcm vdd sg13_lv_pmos w=0.5u l=1u ng=1

* keeper: bias. XKB copies the OTA's diode (12u/1u, 10 uA at tt) at (1/8)/(12/1) = 1/96:
* about 0.11 uA at tt into the diode XKD; the tail XKT repeats it. Long L: the copy's drain
* sits near 0.4 V, 0.7 to 0.9 V below its source.
XKB kbn ibias vdd vdd sg13_lv_pmos w=1u l=8u ng=1
XKD kbn kbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XKT kts kbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* keeper: on in track only (p1). In hold trp/trn sit on vocm, so the keeper would see no error;
* but its output is then a current of tens of nA (its output conductance, about 0.1 uS, against
* a cmfb level that differs from its own rest point by 0.1 to 0.2 V), which the sense caps would
* integrate into the held output CM. Off in hold, it leaves the hold's CM loop as it was.
XKS ktail p1 kts vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* keeper: input pairs, 1u/2u each (weak inversion at about 27 nA: gm about 0.7 uS each, offset
* sigma a few mV); trp and trn together against vocm on two equal devices. No input device
* touches cmfb: with XK3/XK4's drains on cmfb (a first form) their sources floated with the tail
* off in hold, and vdd reached cmfb through XKL1, XK1 and XK3 in series (the hold operating
* point at ss_hot then settled with the outputs at 0.21 V); and at ss_hot cmfb (0.38 V) left
* them only 0.14 V of drain-source voltage.
XK1 ka trp ktail vss sg13_lv_nmos w=1u l=2u ng=1
XK2 ka trn ktail vss sg13_lv_nmos w=1u l=2u ng=1
XK3 kb vocm ktail vss sg13_lv_nmos w=1u l=2u ng=1
XK4 kb vocm ktail vss sg13_lv_nmos w=1u l=2u ng=1
* keeper: output, a PMOS mirror of the sensing side sources into cmfb (XKL1 -> XKL2), a PMOS
* and an NMOS mirror of the reference side sink from it (XKL3 -> XKL4, XKC -> XKN1 -> XKN2); so cmfb
* meets only a PMOS drain from vdd and an NMOS drain from vss, each with its gate off while the
* tail is off. A rise of the sensed CM raises cmfb, which lowers the output CM (negative).
* L = 4 um for output resistance.
XKL1 ka ka vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XKL2 cmfb ka vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XKL3 kb kb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
XKL4 km kb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
* XKC, a PMOS diode in series: with the tail off (hold) kn falls to about 0.1 V, and XKL4 alone
* then held the whole VDD (1.3014 V at ff_hot, stress bench, against the 1.30 V budget); km stays
* a diode drop above kn, so XKL4 holds about 1 V at most. Running, km is kn + 0.4 V or so, which
* leaves XKL4 0.2 V or more of source-drain voltage at 1.08 V.
XKC kn kn km vdd sg13_lv_pmos w=0.5u l=1u ng=1
XKN1 kn kn vss vss sg13_lv_nmos w=0.5u l=4u ng=1
XKN2 cmfb kn vss vss sg13_lv_nmos w=0.5u l=4u ng=1

.ends abish_cmfb
