abish model, hold: the channel held in hold on transistors, for noise, gain over swing, loop and slew
* Block bench of benches/model.py, which puts here the circuit of benches/loop.sp (its lines up
* to .control: the channel wired as cells/abish_th.sp, clock held high, Tian's injection points
* at the OTA outputs and the noiseless DC paths), with Vsd given AC 1 as the noise analysis's
* input and the two series injection sources given a step for the slew run.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
CIRCUIT
.control
* set by benches/holdop.py for each of its steps (the operating point of the held channel)
optran 1 1 1 400n 1m 0
op
echo "# operating point: voutp $&v(voutp) voutn $&v(voutn) xp $&v(xp) xn $&v(xn) cmfb $&v(cmfb) vocm $&v(vocm)"
let vout_cm_v = (v(voutp) + v(voutn))/2
let vocm_v = v(vocm)
echo "vout_cm_v = $&vout_cm_v"
echo "vocm_v = $&vocm_v"
* 1. output noise of the hold configuration, loop closed; DC paths noiseless (noisy=0)
noise v(voutp,voutn) vsd dec 20 1k 10g 1
setplot noise2
print all
setplot noise1
wrdata hold_noise.dat onoise_spectrum
* 2. static transfer: the sampled value sd swept, the OTA's differential input read beside the output
dc vsd -0.62 0.62 0.02
let vod = v(voutp) - v(voutn)
let vxd = v(xp) - v(xn)
wrdata hold_dc.dat vod vxd
* 3. the differential loop by Tian's method (as benches/loop.sp), and beta = x over output at 1 MHz
* (plots are named by their own counters, so each run's plot name is kept)
alterparam cm = -1
* (each reset re-reads the deck, so the noise input Vsd is silenced after it)
alterparam sv = 1
reset
alter @vsd[acmag] = 0
ac dec 40 1k 10g
set pv = $curplot
alterparam sv = 0
reset
alter @vsd[acmag] = 0
ac dec 40 1k 10g
set pc = $curplot
let tv_dm = -{$pv}.v(ota_op)/{$pv}.v(voutp)
let ti_dm = (1 - {$pc}.i(vip))/{$pc}.i(vip)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let dm_db = db(t_dm)
let dm_ph = 180/pi*cph(t_dm)
let bx = abs(({$pv}.v(xp) - {$pv}.v(xn))/({$pv}.v(voutp) - {$pv}.v(voutn)))
meas ac f_u when dm_db=0 fall=1
meas ac ph_u find dm_ph at=f_u
meas ac beta find bx at=1e6
meas ac t0_db find dm_db at=1e3
let pm_deg = 180 + ph_u
let f_u_hz = f_u
let beta_hold = beta
let t_low_db = t0_db
echo "pm_deg = $&pm_deg"
echo "f_u_hz = $&f_u_hz"
echo "beta_hold = $&beta_hold"
echo "t_low_db = $&t_low_db"
* 4. slew and settling: the series sources step by +-STEP V (the OTA outputs must move 2 STEP)
tran 0.01n 90n 0 0.02n
let vod = v(voutp) - v(voutn)
let vood = v(ota_op) - v(ota_on)
wrdata hold_step.dat vod vood
.endc
.end
