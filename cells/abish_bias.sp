* abish_bias: bias current and reference levels of the ABISH track-and-hold.
* A beta multiplier (constant gm) on rppd sets the core current; an NMOS mirror SINKS the
* bias current at `ibias` (designed 10 uA at tt into the OTA's diode PMOS). A static start-up
* injects current whenever the core sits in its zero-current state and turns itself off once
* the core runs. vcmi = VDD/4 and vocm = VDD/2 come from one rppd divider, decoupled on cap_cmim.
* Ports: ibias vcmi vocm vdd vss
* Budget: bias, references and vddl together 0.1 mA at 1.2 V; this block 46 uA at tt
*   (core 2 x 5 uA, cascode bias 5 uA, output 10 uA, always-on pull-ups 0.6 uA, divider 20 uA).
*   Line sensitivity of the output current <= 10 %/V from 1.1 to 1.32 V: long L and NMOS cascodes
*   (5 to 8 %/V simulated over the corners).
* Designed output current (constant gm, I ~ 1/(mu Rs^2)): tt 10.2 uA, ss_cold 6.9 uA,
*   ss_hot 13.1 uA, ff_cold 8.9 uA, ff_hot 18.6 uA.
.subckt abish_bias ibias vcmi vocm vdd vss

* --- beta multiplier core, 5 uA a branch at tt
* PMOS mirror: L = 8 um for output resistance (line sensitivity), W for Vsg near 0.5 V at 5 uA.
XMP1 vgp vgp vdd vdd sg13_lv_pmos w=32u l=8u ng=4
XMP2 vgn vgp vdd vdd sg13_lv_pmos w=32u l=8u ng=4
* NMOS pair, K = 4: XMN2 (unit, W/L = 8, near weak inversion) is the diode through its cascode,
* XMN1 four times wider with Rs at its source. Near-threshold NMOS have a poor output resistance
* (DIBL) even at long L, so both carry an NMOS cascode (gate vcn) that pins their drains.
XMN2 dn2 vgn vss vss sg13_lv_nmos w=16u l=2u ng=4
XMNC2 vgn vcn dn2 vss sg13_lv_nmos w=8u l=1u ng=2
XMN1 dn1 vgn nres vss sg13_lv_nmos w=64u l=2u ng=16
XMNC1 vgp vcn dn1 vss sg13_lv_nmos w=32u l=1u ng=8
* Rs = 10.4 kOhm (40 sq) sets the current (near n Vt ln4 / Rs); trimmed for 5 uA a branch at tt.
XRS nres vss vss rppd w=1u l=40u b=0

* --- cascode gate vcn = Vgs of a unit-density NMOS + Ic Rc, Ic = core current (XMCM copies XMP2).
* Ic Rc tracks the core's own Rs drop (near n Vt ln4, PTAT), which is what a near-weak-inversion
* device needs across its drain to stay saturated: Rc = 3.5 Rs puts about 0.2 V across XMN1,
* XMN2 and XMO at tt. XMCP (always on, gate at vcmi, about 1 uA) keeps vcn up while the core is off, so the
* cascodes never block the start-up current. The cascodes are L = 1 um (W/L as before): at
* L = 4 um their 14 pF of gate took XMCP 4 to 20 us to lift, and the channel benches, which
* start their records 4 us after the ramp, met a bias that had not started (ss_cold).
XMCM vcn vgp vdd vdd sg13_lv_pmos w=32u l=8u ng=4
XMCP vcn vcmi vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1
XMCN vcn vcn ncr vss sg13_lv_nmos w=8u l=1u ng=2
* Rc = 36 kOhm (140 sq)
XRC ncr vss vss rppd w=0.5u l=70u b=0

* --- static start-up
* XMSP: always-on weak pull-up (L = 20 um, well under 0.5 uA) lifts `su` while the core is off;
* XMSP2, a diode in series, takes about 0.3 V once XMSN pulls su low, so XMSP never sees the
* whole supply across it (the weak PMOS gates sit on vcmi, not vss, for the same reason:
* |Vgs| <= VDD - VDD/4).
* XMSN: a quarter copy of the core's unit NMOS (about 1.2 uA when running) pulls `su` to vss.
* XMS: injects current from vgp into vgn while su is high; once running its gate sits near 0 V
* and its source at vgn (0.18 to 0.32 V), so it is reverse biased and off at every corner.
XMSP msu vcmi vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XMSP2 su su msu vdd sg13_lv_pmos w=0.15u l=1u ng=1
XMSN su vgn vss vss sg13_lv_nmos w=4u l=2u ng=1
XMS vgp su vgn vss sg13_lv_nmos w=0.5u l=1u ng=1
* XMS2: second injector, vgp to ground while su is high: su reaches only VDD - |Vtp| (0.55 V at
* ss_cold), which leaves XMS (source on vgn) near cut-off; XMS2's source on vss gives it the
* whole su as drive, so the core starts within 2 us of the ramp at ss_cold. Off once su ~ 0.
XMS2 vgp su vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* --- output: sinks 2 x the unit current (10 uA at tt) from the OTA's diode PMOS; cascoded
* like the core so the output current does not follow the OTA diode's drain voltage (VDD - Vsg).
XMO dno vgn vss vss sg13_lv_nmos w=32u l=2u ng=8
XMOC ibias vcn dno vss sg13_lv_nmos w=16u l=1u ng=4

* --- references: one rppd divider, four equal 15 kOhm legs (20 uA at 1.2 V, 60 kOhm)
* taps at VDD/4 (vcmi) and VDD/2 (vocm); Thevenin 11 kOhm at vcmi, 15 kOhm at vocm.
XRD1 vdd nd3 vss rppd w=1u l=57.7u b=0
XRD2 nd3 vocm vss rppd w=1u l=57.7u b=0
XRD3 vocm vcmi vss rppd w=1u l=57.7u b=0
XRD4 vcmi vss vss rppd w=1u l=57.7u b=0
* decoupling: 4 pF each (52 x 52 um cmim), holds the levels while S3 and the CMFB draw charge
XCVCMI vcmi vss cap_cmim w=52u l=52u
XCVOCM vocm vss cap_cmim w=52u l=52u
* the start-up nodes are tiny (0.15 um devices): with nothing on them msu swung to -0.9 V during
* the 1 us ramp at ff_cold (1.37 V across XMSP, docs/failures.md F7), pulled down through XMSP2
* by su, which the injectors' gate-drain capacitance drags down as vgp falls at start-up.
* Each gets a small MIM capacitor to vdd (about 25 fF, ten times the devices' own capacitance):
* tied to vdd, not vss, both nodes ride up with the supply ramp, which turns the injectors on
* at once (start-up helped, not slowed), and msu cannot fall below su. Bottom plate on vdd.
XCMSU msu vdd cap_cmim w=4u l=4u
XCSU su vdd cap_cmim w=4u l=4u
.ends abish_bias
