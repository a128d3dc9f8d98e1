* abish_th: the ABISH channel top, a fully differential bootstrapped track-and-hold
* Ports: vinp vinn voutp voutn clk vdd vss
* clk low = track (p1, p1d high), clk high = hold (p2 high).
* Clock pin: abish_rx (no static current, VIH 0.33 to 0.41 V, VIL 0.25 to 0.30 V over the
* corners; a clock swinging 1.08 to 1.32 V works at any VDD in range, benches/timing_swing.sp).
* A clock stopped high is forced to track by abish_clkgen's idle detector after 2.4 us (ff_hot)
* to 4.5 us (ss_cold); stopped low it is track.
* Sampling instant: p1's mid-fall, 0.74 ns (ff_cold) to 1.50 ns (ss_cold) after clk's mid-rise;
* it moves by 0.37 (ff_hot) to 3.46 ps (ss_cold) per mV of VDD (row sampling_sensitivity, at
* most 8 ps/mV; benches/timing.sp).
* Output valid: the held differential output is settled at the end of each hold and stays within
* 0.1 mV until 3.6 ns (ff_cold) to 6.9 ns (ss_cold) after clk's mid-fall, when S4's turn-off (p2
* falls 3.4 to 6.4 ns after clk's mid-fall) moves it; the next stage samples on clk's falling
* edge (row output_valid, at least 1.5 ns; benches/timing.sp, DC +FS input).
* Input kickback: at each p1d fall the input switches draw about 0.1 pC a side from the source
* and the input node behind the fixture's 500 ohm dips by 43 mV (ss_cold) to 103 mV (ff_cold)
* for about 0.5 ns (timing bench, printed figures kick_pc and kick_dip_mv).
* Not a signoff cell: every channel deck includes this file; its children are the listed leaf cells.
.subckt abish_th vinp vinn voutp voutn clk vdd vss
* clock pin receiver onto vddl (no static current, no device over vddl): ck follows clk
Xrx clk ck vddl vdd vss abish_rx
* phases, the idle detector and the local rail vddl for the clock logic and bootstrap charging
Xclk ck p1 p1b p1d p1db p2 p2b vddl vdd vss abish_clkgen
* bias current (sunk at ibias), vcmi = VDD/4 for the bottom plates, vocm = VDD/2 for the CMFB
Xbias ibias vcmi vocm vdd vss abish_bias
* four bootstrapped switches, both Cs, S3 and S5
Xcore vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss abish_core
* polarity: xp (Cs whose plate a flips onto voutp) drives the inverting input inn, xn drives inp
Xota xn xp voutp voutn cmfb vbcm ibias p1 vdd vss abish_ota
Xcmfb voutp voutn cmfb vocm vbcm ibias p1 p1b p2 p2b vdd vss abish_cmfb
* nets between blocks: wire-load estimates at 0.2 fF/um from the floorplan's lengths
* (clock generator and bias in a column on the left, the drawn core about 150 x 140 um in
* the centre, OTA and CMFB on the right). They stay in every run, the extracted core's too:
* these nets lie between blocks, outside the drawn core.
Cw_xp xp vss 3f        ; wire load, estimate: core to OTA input, about 15 um
Cw_xn xn vss 3f        ; wire load, estimate: core to OTA input, about 15 um
Cw_clk clk vss 20f     ; wire load, estimate: clock pin to the receiver, about 100 um
Cw_ck ck vss 4f        ; wire load, estimate: receiver beside the clock generator, about 20 um
Cw_op voutp vss 6f     ; wire load, estimate: OTA output to core and CMFB, about 30 um
Cw_on voutn vss 6f     ; wire load, estimate: OTA output to core and CMFB, about 30 um
Cw_p1 p1 vss 80f       ; wire load, estimate: clock generator across the core to the CMFB, about 400 um
Cw_p1b p1b vss 80f     ; wire load, estimate: same route as p1, about 400 um
Cw_p1d p1d vss 30f     ; wire load, estimate: clock generator to the two input switches, about 150 um
Cw_p1db p1db vss 30f   ; wire load, estimate: same route as p1d, about 150 um
Cw_p2 p2 vss 60f       ; wire load, estimate: clock generator to S4 and the CMFB, about 300 um
Cw_p2b p2b vss 60f     ; wire load, estimate: same route as p2, about 300 um
Cw_vddl vddl vss 60f   ; wire load, estimate: clock generator to the four bootstraps, about 300 um
Cw_vcmi vcmi vss 40f   ; wire load, estimate: bias to the core's S3 and bottom plates, about 200 um
Cw_vocm vocm vss 60f   ; wire load, estimate: bias across the core to the CMFB, about 300 um
Cw_cmfb cmfb vss 10f   ; wire load, estimate: CMFB to the OTA beside it, about 50 um
Cw_vbcm vbcm vss 10f   ; wire load, estimate: OTA replica to the CMFB beside it, about 50 um
Cw_ibias ibias vss 50f ; wire load, estimate: bias across the core to the OTA, about 250 um
.ends abish_th
