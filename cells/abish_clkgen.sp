* abish_clkgen: non-overlapping clock phases of the ABISH track-and-hold, and its local rail vddl.
* From the 5 MHz clk pin (0..VDD): clk low = track (p1, p1d high), clk high = hold (p2 high).
*   clk rises: p1 falls, p1d falls 0.3 to 1.5 ns later (bottom-plate sampling), then p2 rises
*              1 to 4 ns after p1d.
*   clk falls: p2 falls, then p1 rises 1 to 4 ns later, p1d after it.
* The non-overlap gaps come from rppd/cap_cmim RC delays (about +-10 % over the corners, far
* steadier than gate delays); p1-to-p1d is a short RC plus two inverters. The phases swing
* 0..vddl; each driver has rppd resistors in its sources so that the 10-90 % edges at the
* switch gates stay within 0.2 to 1 ns at every corner.
* vddl: rppd from vdd (1 kOhm) with a static rppd load to vss (22.8 kOhm), so vddl sits 4.2 % below
* VDD (55 mV at 1.32 V) whether the clock runs or not; the logic's own current adds a few mV.
* (At a 2.9 % drop, 38 mV, the Miller kicks of the phase edges put 1.32 to 1.33 V across logic
* devices at ff_cold in the channel.)
* Decoupled on cap_cmim. Every device sees at most vddl (1.28 V at VDD = 1.32 V) plus the
* gate-drain kicks of fast edges (about 20 mV; 1.302 V worst, ff); clk reaches the logic through
* an NMOS pass device gated by vddl, so the input stage sees at most vddl too.
* Ports: clk p1 p1b p1d p1db p2 p2b vddl vdd vss
* Budget: about 0.05 mA dynamic together with the bootstraps (this block alone 4 to 5 uA at
* 5 MHz); the vddl rail with its static load draws 50 uA at 1.2 V.
* Loads sized for: p1 0.5 pF, p1b 0.45 pF, p1d 60 fF, p1db 60 fF, p2 80 fF, p2b 80 fF.
.subckt abish_clkgen clk p1 p1b p1d p1db p2 p2b vddl vdd vss

* --- local rail vddl
* series rppd: 1 kOhm (3.85 sq), 4 um wide for the 40 uA average and the current pulses
XRL vdd vddl vss rppd w=4u l=15.4u b=0
* static load: 22.8 kOhm (88 sq); the ratio 1k/23.8k sets the drop to 4.2 % of VDD at any corner
XRLD vddl vss vss rppd w=0.5u l=43.9u b=0
* decoupling 10 pF (82 x 82 um): an 80 fF phase edge dips vddl by about 10 mV
XCL vddl vss cap_cmim w=82u l=82u

* --- clk input: series resistor, then an NMOS pass device (gate vddl) clips clk to vddl - Vt, the keeper XMKP restores
* cin to vddl; no device sees more than vddl across it once clk has settled.
* XRIN: 8 kohm of rppd in series with the pin: with the first stage's 40 fF it sets a 0.6 to
* 0.8 ns edge on cin. At 500 ohm cin fell 0.6 V in 0.1 ns and the Miller kick through the
* first inverter put ckb 75 mV below ground (1.34 V across XMKP at ff_cold); at 4 kohm, 47 mV.
XRIN clk clkr vss rppd w=1u l=30.8u b=0
XMIN clkr vddl cin vss sg13_lv_nmos w=1u l=0.13u ng=1
XMKP cin ckb vddl vddl sg13_lv_pmos w=0.15u l=0.5u ng=1
* first inverter with a low threshold: the pass device lifts cin only to vddl - Vt(body), about
* 0.5 V at ss_cold, where a minimum-L NMOS (Vt about 0.5 V cold) switched over several ns and
* left each rising edge to the keeper (ngspice then stopped with "timestep too small"). XMI1N
* is L = 1 um, whose threshold in this kit is about 0.2 V lower (0.33 V at ss_cold), 2 um wide
* against a 1.5 um PMOS: cin = 0.5 V is then a firm high at every corner.
XMI1N ckb cin vss vss sg13_lv_nmos w=2u l=1u ng=1
XMI1P ckb cin vddl vddl sg13_lv_pmos w=1.5u l=0.13u ng=1
* XMCKB/XMCKBP: 15 fF on ckb when high (NMOS), 60 fF when low (PMOS; the undershoot side):
* the gate-drain capacitance of XMI1N's long gate kicks ckb on every clk edge; with a 4u/1u XMI1N
* and a 0.5 um pull-up ckb overshot vddl by 0.12 V and undershot ground by 0.08 V at ff_cold.
XMCKB vss ckb vss vss sg13_lv_nmos w=1u l=1u ng=1
XMCKBP vddl ckb vddl vddl sg13_lv_pmos w=2u l=2u ng=1
XMI2N ckt ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P ckt ckb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* --- non-overlap latch: n1 = NOR(ckt, fb2) starts phase 1, n2 = NOR(ckb, fb1) starts phase 2
* (NOR A is 3x wider than NOR B: it drives the larger p1 pre-drivers)
XMNA1 n1 ckt vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMNA2 n1 fb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPA1 na1 ckt vddl vddl sg13_lv_pmos w=2.4u l=0.13u ng=2
XMPA2 n1 fb2 na1 vddl sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNB1 n2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB2 n2 fb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB1 nb1 ckb vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1
XMPB2 n2 fb1 nb1 vddl sg13_lv_pmos w=0.8u l=0.13u ng=1

* --- p1 / p1b: p1 = inverter + driver, p1b = always-on transmission gate + driver (matched delay)
* Load in the channel: p1 carries S3 (2 x 12u/0.13u), S5's NMOS (24u/1u) and the CMFB's track
* NMOS (2 x 0.5u/1u, 2 x 0.5u/5u), about 0.5 pF of gate; p1b the PMOS halves, about 0.45 pF.
XMP1IN a1 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMP1IP a1 n1 vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2
XMP1TN a1t vddl n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1TP a1t vss n1 vddl sg13_lv_pmos w=3u l=0.13u ng=2
* drivers: about 300 ohm with the source resistor (tt) into 0.5 pF: 10-90 % edge about 0.3 ns
XMP1DN p1 a1 p1on vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1DP p1 a1 p1op vddl sg13_lv_pmos w=8u l=0.13u ng=4
XMP1BN p1b a1t p1bon vss sg13_lv_nmos w=4u l=0.13u ng=2
XMP1BP p1b a1t p1bop vddl sg13_lv_pmos w=8u l=0.13u ng=4
* source resistors (about 150 ohm) hold the fastest edge above 0.2 ns at ff; in the sources
* (not in series with the pin) they leave the load on the drain node, which damps the Miller
* kick of the gate edge (the bump above vddl stays small)
XRP1N p1on vss vss rppd w=2u l=1u b=0
XRP1P vddl p1op vss rppd w=2u l=1u b=0
XRP1BN p1bon vss vss rppd w=2u l=1u b=0
XRP1BP vddl p1bop vss rppd w=2u l=1u b=0

* --- p1d / p1db: the p1 PIN (not its logic node) delayed by an inverter, an RC (3 kOhm, 50 fF:
* about 0.1 ns) and two inverters, so p1d falls after p1 has fallen whatever p1's load
XMD1N d1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD1P d1 p1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XRD1 d1 d1r vss rppd w=0.5u l=5.8u b=0
XCD1 d1r vss cap_cmim w=5.8u l=5.8u
XMD2N d2 d1r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2P d2 d1r vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMD3N d3 d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMD3P d3 d2 vddl vddl sg13_lv_pmos w=1.6u l=0.13u ng=1
XMD3TN d3t vddl d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3TP d3t vss d2 vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMPDDN p1d d3 p1don vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPDDP p1d d3 p1dop vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMPDBN p1db d3t p1dbon vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMPDBP p1db d3t p1dbop vddl sg13_lv_pmos w=1.6u l=0.13u ng=1
XRP1DN p1don vss vss rppd w=1u l=3.85u b=0
XRP1DP vddl p1dop vss rppd w=1u l=3.85u b=0
XRP1DBN p1dbon vss vss rppd w=1u l=3.85u b=0
XRP1DBP vddl p1dbop vss rppd w=1u l=3.85u b=0

* --- p2 / p2b
XMP2IN a2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2IP a2 n2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1
XMP2TN a2t vddl n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP2TP a2t vss n2 vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2DN p2 a2 p2on vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2DP p2 a2 p2op vddl sg13_lv_pmos w=2.2u l=0.13u ng=1
XMP2BN p2b a2t p2bon vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP2BP p2b a2t p2bop vddl sg13_lv_pmos w=2u l=0.13u ng=1
* 0.75 kOhm x 80 fF
XRP2N p2on vss vss rppd w=1u l=2.90u b=0
XRP2P vddl p2op vss rppd w=1u l=2.90u b=0
XRP2BN p2bon vss vss rppd w=1u l=2.90u b=0
XRP2BP vddl p2bop vss rppd w=1u l=2.90u b=0

* --- non-overlap feedback: each phase pin, through an inverter (so the pin sees only a gate), an
* RC (11 kOhm, 100 fF: about 0.75 ns) and a second inverter, blocks the other phase until this one
* is low. The second inverter is sized up to hold fb1/fb2 against the kick from the NOR's inner
* node (keeps them within the rails).
XMF1AN f1a p1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1AP f1a p1d vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XRF1 f1a f1r vss rppd w=0.5u l=21.2u b=0
XCF1 f1r vss cap_cmim w=8.2u l=8.2u
XMF1BN fb1 f1r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMF1BP fb1 f1r vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1
XMF2AN f2a p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2AP f2a p2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XRF2 f2a f2r vss rppd w=0.5u l=21.2u b=0
XCF2 f2r vss cap_cmim w=8.2u l=8.2u
* (fb2 drives the wider NOR A: 2u/4u keeps its kick below 20 mV)
XMF2BN fb2 f2r vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMF2BP fb2 f2r vddl vddl sg13_lv_pmos w=4u l=0.13u ng=2
.ends abish_clkgen
