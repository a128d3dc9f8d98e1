abish pok_trip: DC trip of abish_clkgen's supply-collapse detector stage alone (VDD swept down), and its static current
* A copy of the detector's devices (cells/abish_clkgen.sp: XRLDA/XRLDB tap, XMPD1/XMPD2, XRPD) with an
* ideal vddl = 0.957 VDD. vtrip: VDD where sdet rises through vddl/2; vtap: ptap there; i132, i108:
* the current from vdd through the 333 kohm at VDD = 1.32 V and 1.08 V (the detector's static current).
.param rl = 641u beta = 0.75 wn = 0.3u lgn = 0.13u
Vdd vdd 0 {vdd}
Bvl vddl 0 V = 0.957 * v(vdd)
XRA vddl tap 0 rppd w=0.5u l={43.9u*(1-beta)} b=0
XRB tap 0 0 rppd w=0.5u l={43.9u*beta} b=0
XMDN s tap sm 0 sg13_lv_nmos w={wn} l={lgn}
XMDN2 sm tap 0 0 sg13_lv_nmos w={wn} l={lgn}
XRDP vdd s 0 rppd w=0.5u l={rl} b=0
.control
dc Vdd 1.32 0 -0.002
let hv = 0.5 * v(vddl)
meas dc vtrip when v(s)=hv rise=1
meas dc vtap find v(tap) when v(s)=hv rise=1
let ip = -i(Vdd)
meas dc i132 find ip at=1.32
meas dc i108 find ip at=1.08
print vtrip vtap i132 i108
.endc
.end
