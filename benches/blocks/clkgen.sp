* clkgen: abish_clkgen phase timing (clk to p1, p1-p1d delay, non-overlap gaps, clk's fall to p2's), worst edge, vddl drop running and static, idle detector, supply current
* abish_clkgen behind its pin receiver abish_rx, as in cells/abish_th.sp. Supply ramps from 0 to
* vdd in 1 us; clk (0..VDD through 50 ohm, 0.5 ns edges, 5 MHz) runs to 2.15 us, is then held high
* to 3 us and held low to 4 us. Timing is read on the cycle at 1.7 us, at vddl/2 (vddl as
* measured while running); edges are 10-90 % of 0..vddl. (Until 2026-12-26 the run was 6 us long,
* every event 2 us later; the rail and the phases settle within tens of ns of the supply ramp, so
* the 2 us cut changes no figure's meaning, and the run is a third shorter.) The idle detector's time (a clock held
* high for microseconds) is printed by the channel's restart bench (benches/restart.sp): here a
* 10 us stop at this bench's 40 ps step limit took 5.4 min a run in CI.
* Loads: linear capacitors with the charge that each phase net takes in the channel (whole
* channel, extracted core, tt: the charge through each driver over an edge divided by vddl,
* measured with series probes on a copy of this cell under build/), wire loads of abish_th and
* the drawn core's coupling included. The gate loads are non-linear and vddl sags in the
* channel (the bootstraps recharge from it), so the channel bench benches/timing.sp, not this
* one, gives the phase timing of the circuit that exists; this bench isolates the block and
* keeps the static rail figures.
.include ../../cells/abish_rx.sp
.include ../../cells/abish_clkgen.sp

VDD vdd 0 PWL(0 0 1u {vdd})
* unit clock: rises at 100 ns + k 200 ns (clk high = hold), 0.5 ns edges
VCKU cku 0 PULSE(0 1 100n 0.5n 0.5n 99.5n 200n)
* en stops the clock at 2.15 us while clk is high; hold keeps it high to 3 us, then low
VEN en 0 PWL(0 1 2.15u 1 2.1505u 0)
VHOLD hold 0 PWL(0 0 2.15u 0 2.1505u 1 3u 1 3.0005u 0)
BCLK ckbench 0 V = v(vdd) * (v(en) * v(cku) + v(hold))
RSRC ckbench clk 50

XRX clk ck vddl vdd 0 abish_rx
CWCK ck 0 4f
XC ck p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_clkgen
* channel loads (see the header): gates of the four bootstraps, S3, S5 and the CMFB switches,
* the wire loads of abish_th and the drawn core's coupling
CP1 p1 0 290f
CP1B p1b 0 220f
CP1D p1d 0 140f
CP1DB p1db 0 31f
CP2 p2 0 167f
CP2B p2b 0 68f

.options method=gear reltol=1e-4
.tran 10p 4u 0 40p

.control
run
meas tran vddl_run avg v(vddl) from=1.2u to=2u
meas tran vdd_run avg v(vdd) from=1.2u to=2u
meas tran vddl_hi avg v(vddl) from=2.7u to=3u
meas tran vddl_lo avg v(vddl) from=3.7u to=4u
meas tran idd_run avg i(VDD) from=1.2u to=2u
meas tran idd_lo avg i(VDD) from=3.7u to=4u
let vh = vddl_run / 2
let v10 = vddl_run * 0.1
let v90 = vddl_run * 0.9
* clk rises at 1.7 us (track to hold), falls at 1.8 us; clk's middle is VDD/2 (its source's swing)
let vch = vdd_run / 2
meas tran tckr when v(clk)=$&vch rise=1 td=1.65u
meas tran tckf when v(clk)=$&vch fall=1 td=1.75u
meas tran tp1f when v(p1)=$&vh fall=1 td=1.65u
meas tran tp1df when v(p1d)=$&vh fall=1 td=1.65u
meas tran tp2r when v(p2)=$&vh rise=1 td=1.65u
meas tran tp2f when v(p2)=$&vh fall=1 td=1.75u
meas tran tp1r when v(p1)=$&vh rise=1 td=1.75u
meas tran tp1dr when v(p1d)=$&vh rise=1 td=1.75u
let t_clk_p1_ns = (tp1f - tckr) * 1e9
let t_clkf_p2_ns = (tp2f - tckf) * 1e9
let t_p1_p1d_ns = (tp1df - tp1f) * 1e9
let t_p1d_p2_ns = (tp2r - tp1df) * 1e9
let t_p2_p1_ns = (tp1r - tp2f) * 1e9
let t_p2_p1d_ns = (tp1dr - tp2f) * 1e9
* 10-90 % edges of every phase, both directions, on the same cycle
let edge_ns = 0
let edge_min_ns = 100
foreach ph p1 p1b p1d p1db p2 p2b
  meas tran er1 when v($ph)=$&v10 rise=1 td=1.65u
  meas tran er9 when v($ph)=$&v90 rise=1 td=1.65u
  meas tran ef9 when v($ph)=$&v90 fall=1 td=1.65u
  meas tran ef1 when v($ph)=$&v10 fall=1 td=1.65u
  let er = (er9 - er1) * 1e9
  let ef = (ef1 - ef9) * 1e9
  echo "edge_rise_$ph = $&er"
  echo "edge_fall_$ph = $&ef"
  if er gt edge_ns
    let edge_ns = er
  end
  if ef gt edge_ns
    let edge_ns = ef
  end
  if er lt edge_min_ns
    let edge_min_ns = er
  end
  if ef lt edge_min_ns
    let edge_min_ns = ef
  end
end
* complements: crossing skew of each pair (true rising vs complement falling), ns
meas tran c1 when v(p1)=$&vh rise=1 td=1.75u
meas tran c1b when v(p1b)=$&vh fall=1 td=1.75u
meas tran c2 when v(p2)=$&vh rise=1 td=1.65u
meas tran c2b when v(p2b)=$&vh fall=1 td=1.65u
meas tran c3 when v(p1d)=$&vh fall=1 td=1.65u
meas tran c3b when v(p1db)=$&vh rise=1 td=1.65u
let skew_p1_ns = (c1b - c1) * 1e9
let skew_p2_ns = (c2b - c2) * 1e9
let skew_p1d_ns = (c3b - c3) * 1e9
* clk input stage: the receiver's output ck and the first gate's output ckb
meas tran vck_max max v(ck) from=1u to=4u
meas tran vckb_max max v(xc.ckb) from=1u to=4u
meas tran vckb_min min v(xc.ckb) from=1u to=4u
meas tran vddl_max max v(vddl) from=0 to=4u
let vddl_drop_mv = (vdd_run - vddl_run) * 1000
let vddl_static_high_mv = (vdd_run - vddl_hi) * 1000
let vddl_static_low_mv = (vdd_run - vddl_lo) * 1000
let vddl_static_drop_mv = vddl_static_high_mv
if vddl_static_low_mv lt vddl_static_drop_mv
  let vddl_static_drop_mv = vddl_static_low_mv
end
meas tran vtidle_run max v(xc.tidle) from=1.2u to=2.1u
let idd_run_ua = -idd_run * 1e6
let idd_static_ua = -idd_lo * 1e6
let idd_dyn_ua = idd_run_ua - idd_static_ua
echo "t_clk_p1_ns = $&t_clk_p1_ns"
echo "t_clkf_p2_ns = $&t_clkf_p2_ns"
echo "t_p1_p1d_ns = $&t_p1_p1d_ns"
echo "t_p1d_p2_ns = $&t_p1d_p2_ns"
echo "t_p2_p1_ns = $&t_p2_p1_ns"
echo "t_p2_p1d_ns = $&t_p2_p1d_ns"
echo "edge_ns = $&edge_ns"
echo "edge_min_ns = $&edge_min_ns"
echo "skew_p1_ns = $&skew_p1_ns"
echo "skew_p1d_ns = $&skew_p1d_ns"
echo "skew_p2_ns = $&skew_p2_ns"
echo "vddl_drop_mv = $&vddl_drop_mv"
echo "vddl_static_high_mv = $&vddl_static_high_mv"
echo "vddl_static_low_mv = $&vddl_static_low_mv"
echo "vddl_static_drop_mv = $&vddl_static_drop_mv"
echo "vddl_max_v = $&vddl_max"
echo "vck_max_v = $&vck_max"
echo "vckb_max_v = $&vckb_max"
echo "vckb_min_v = $&vckb_min"
echo "vtidle_run_v = $&vtidle_run"
echo "idd_run_ua = $&idd_run_ua"
echo "idd_static_ua = $&idd_static_ua"
echo "idd_dyn_ua = $&idd_dyn_ua"
.endc
.end
