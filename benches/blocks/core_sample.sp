core_sample: abish_core alone sampling a DC differential input; x-node pedestal and sampled charge error
* vinp/vinn through 500 ohm each; two runs: (0.8, 0.3) = +0.5 V and (0.3, 0.8) = -0.5 V differential.
* voutp/voutn: rppd dividers (about 1 kohm Thevenin, near VDD/2) with 1 pF each stand for the OTA
* output in track; xp/xn carry an estimated OTA input load. Ideal clock sources stand for abish_clkgen:
* track p1/p1d from 50 ns, p1 falls at 150 ns, p1d 0.5 ns later, p2 from 152.5 ns to 250 ns,
* second track from 252 ns, p1 falls at 350 ns (measured sample), p1d at 350.5 ns.
* pedestal_mv: step of v(xp)-v(xn) across the p1 fall (S3 opening), measured 2 ns before and 0.4 ns
* after the p1 edge (a still tracks). Since x is isolated from then on, this step is the sampled
* charge error divided by Cs. samp_err_mv: sampled differential (va - vx)p - (va - vx)n just before
* p1d falls, minus the input difference (includes settling and the pedestal).
.include ../../cells/abish_bootstrap.sp
.include ../../cells/abish_core.sp
.param vp=0.8 vn=0.3
.options method=gear reltol=1e-4

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd-0.04}
Vss  vss  0 0
Vcmi vcmi 0 {vdd/4}
* normalized phases, scaled by vddl
V1n  c1   0 PULSE(0 1 50n 0.3n 0.3n 99.7n 200n)
V1dn c1d  0 PULSE(0 1 50n 0.3n 0.3n 100.2n 200n)
V2n  c2   0 PULSE(0 1 152.5n 0.3n 0.3n 97.2n 200n)
Bp1   p1   0 V = v(vddl)*v(c1)
Bp1b  p1b  0 V = v(vddl)*(1-v(c1))
Bp1d  p1d  0 V = v(vddl)*v(c1d)
Bp1db p1db 0 V = v(vddl)*(1-v(c1d))
Bp2   p2   0 V = v(vddl)*v(c2)
Bp2b  p2b  0 V = v(vddl)*(1-v(c2))
* input through 500 ohm per side
Vsp  sp 0 {vp}
Vsn  sn 0 {vn}
Rsp  sp vinp 500
Rsn  sn vinn 500
* OTA output stand-in: rppd dividers (2 x about 2 kohm) and the 1 pF next-stage load
XRp1 vdd voutp vss rppd w=1u l=7u
XRp2 voutp vss vss rppd w=1u l=7u
XRn1 vdd voutn vss rppd w=1u l=7u
XRn2 voutn vss vss rppd w=1u l=7u
Clp voutp 0 1p
Cln voutn 0 1p
* OTA input load on x (estimate)
Cxp xp 0 50f
Cxn xn 0 50f
XC vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss abish_core

.control
let ped = vector(2)
let serr = vector(2)
let k = 0
foreach pol 1 -1
  if $pol > 0
    alterparam vp = 0.8
    alterparam vn = 0.3
  else
    alterparam vp = 0.3
    alterparam vn = 0.8
  end
  reset
  tran 0.02n 352n 0 0.1n
  let xd = v(xp)-v(xn)
  let sd = (v(xc.ap)-v(xp)) - (v(xc.an)-v(xn))
  meas tran xb find xd at=348n
  meas tran xa find xd at=350.4n
  meas tran sa find sd at=350.4n
  let ped[k] = (xa - xb)*1000
  let serr[k] = (sa - 0.5*$pol)*1000
  let k = k + 1
end
let pedestal_mv = ped[0]
let pedestal_neg_mv = ped[1]
let pedestal_dep_mv = ped[0] - ped[1]
let samp_err_mv = serr[0]
let samp_err_neg_mv = serr[1]
let samp_err_diffmode_mv = (serr[0] - serr[1])/2
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_neg_mv = $&pedestal_neg_mv"
echo "pedestal_dep_mv = $&pedestal_dep_mv"
echo "samp_err_mv = $&samp_err_mv"
echo "samp_err_neg_mv = $&samp_err_neg_mv"
echo "samp_err_diffmode_mv = $&samp_err_diffmode_mv"
.endc
.end
