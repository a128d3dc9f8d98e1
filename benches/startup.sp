abish startup: bias current 20 us after the supply passes 1.08 V against its final value, ramp {tramp}
* abish_bias alone, loaded by the OTA's input mirror device; also the final current against the
* corner's designed working current, line sensitivity and the reference levels.
* Load: the OTA's diode PMOS (XMB0). The bias current is read at t_read = tramp*1.08/vdd + 20 us
* and compared with the final value (mean over the last 10 us of a run 210 us past the ramp).
* A core stuck at zero current would read the same leakage twice (error near 0 %), so
* ibias_band_ok checks the final current against the corner's designed working current:
*   tt 10.2 uA, ss_cold 6.9 uA, ss_hot 13.1 uA, ff_cold 8.9 uA, ff_hot 18.6 uA (band +-10 %).
.include ../cells/abish_bias.sp
.param tramp=1e-6
.param tstop={tramp+210e-6}
.param tmax={tramp/200 < 1e-6 ? tramp/200 : 1e-6}
.param tread={tramp*1.08/vdd + 20e-6}

VDD vdd 0 PWL(0 0 {tramp} {vdd})
XB ibias_m vcmi vocm vdd 0 abish_bias
* ammeter between the OTA's diode and the bias output: positive = current sunk by abish_bias
VM ibias ibias_m 0
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* designed working current of this corner in uA (picked by supply and temperature)
BDES ides 0 V = {vdd} < 1.1 ? (temper < 50 ? 6.9 : 13.1) : ({vdd} > 1.3 ? (temper < 50 ? 8.9 : 18.6) : 10.2)
RDES ides 0 1meg

* the timing parameters as node voltages, read back by the .control block
VPREAD pread 0 {tread}
VPSTOP pstop 0 {tstop}
.tran {tmax} {tstop} 0 {tmax}

.control
run
set tplot = $curplot
let tr = v(pread)[0]
let t2 = v(pstop)[0]
let t1 = t2 - 10e-6
meas tran iread find i(VM) at=$&tr
* the channel benches start their records 4 us after the ramp: the budget there is 0.5 %
let t4 = t2 - 210e-6 + 4e-6
meas tran i4us find i(VM) at=$&t4
meas tran ifinal avg i(VM) from=$&t1 to=$&t2
meas tran idd avg i(VDD) from=$&t1 to=$&t2
meas tran vcmif avg v(vcmi) from=$&t1 to=$&t2
meas tran vocmf avg v(vocm) from=$&t1 to=$&t2
let ides_ua = v(ides)[length(v(ides))-1]
let ibias_err_pct = abs(iread - ifinal) / abs(ifinal) * 100
let ibias_final_ua = ifinal * 1e6
let ibias_err_4us_pct = abs(i4us - ifinal) / abs(ifinal) * 100
let band_lo = ides_ua * 0.9
let band_hi = ides_ua * 1.1
let ibias_band_ok = 0
if (ibias_final_ua ge band_lo) & (ibias_final_ua le band_hi)
  let ibias_band_ok = 1
end
let ibias_design_ua = ides_ua
let ibias_dev_pct = abs(ibias_final_ua - ides_ua) / ides_ua * 100
let idd_ua = -idd * 1e6
let vcmi_v = vcmif
let vocm_v = vocmf
echo "ibias_err_pct = $&ibias_err_pct"
echo "ibias_final_ua = $&ibias_final_ua"
echo "ibias_err_4us_pct = $&ibias_err_4us_pct"
echo "ibias_design_ua = $&ibias_design_ua"
echo "ibias_band_ok = $&ibias_band_ok"
echo "ibias_dev_pct = $&ibias_dev_pct"
echo "vcmi_v = $&vcmi_v"
echo "vocm_v = $&vocm_v"
echo "idd_ua = $&idd_ua"
* line sensitivity from a DC sweep of the supply, 1.1 V to 1.32 V
dc VDD 1.1 1.32 0.22
let i11 = i(VM)[0]
let i132 = i(VM)[1]
let line_sens_pct_per_v = (i132 - i11) / i11 / 0.22 * 100
echo "line_sens_pct_per_v = $&line_sens_pct_per_v"
* the start-up waveform for the datasheet (docs/datasheet.py): i(VM) and v(vdd) of the transient,
* interpolated linearly onto 8001 equal steps from 0 to tstop (the 1 us ramp's run holds about
* 42,000 points, 3 MB as wrdata), written as startup.dat in the run folder; nothing above reads it
setplot $tplot
let ivm = i(VM)
let vsup = v(vdd)
let tlast = time[length(time)-1]
set polydegree = 1
setplot new
let tgrid = vector(8001) * {$tplot}.tlast / 8000
setscale tgrid
let ibias_a = interpolate({$tplot}.ivm)
let vdd_v = interpolate({$tplot}.vsup)
wrdata startup.dat ibias_a vdd_v
.endc
.end
