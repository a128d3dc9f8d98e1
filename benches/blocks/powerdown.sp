abish powerdown: largest |Vgs|, |Vgd|, |Vds| of every MOS over a supply collapse with the clock running and +FS inputs applied, and the held samples after the supply returns
* Whole channel on transistors (the core extracted), the fixture's sources and loads. The supply
* ramps 0 -> {vdd} in 1 us (fixture), falls from {vdd} to 0 in tfall starting at tdown, stays at 0
* for 5 us, ramps up again in 1 us and stays for 2.2 us. The clock runs throughout (rising edges
* at 0.3u + k*200n, clk high = hold, 100 ns, 0.5 ns edges, through the fixture's 50 ohm); its
* high level is v(vdd) (clkfix = 0) or, from tdown until the supply is back, a fixed vclk
* (clkfix = 1: a clock from another domain that stays up while this supply falls). Inputs +FS
* held (srcp 0.80 V, srcn 0.30 V). Every node is saved: abish.stress (post) prints vmax_v.
* Figures printed by the deck (hold ends at 0.4u + k*200n; each sample read 2 ns before):
*   wake1_us   first power-up: the time after the ramp's end of the first held sample from which
*              every later one up to 2.2 us after the ramp is within 0.5 mV of the last one
*   wake2_us   the same after the second power-up
*   first2_mv  first held sample after the second ramp's end against the last sample (2.2 us on)
*   late2_mv   largest |sample - last| over the samples 1.2 to 2.2 us after the second ramp's end
*   last1_mv, last2_mv  the settled differential output after each power-up (mV)
.include ../../cells/abish_th.sp
.include ../fixture.sp
.param tdown = 2.5u tfall = 0.5u clkfix = 0 vclk = 1.32
.csparam tdown = {tdown}
.csparam tfall = {tfall}
.csparam vnom = {vdd}
Vckr ckr 0 PULSE(0 1 0.3u 0.5n 0.5n 99.5n 200n)
* window in which the clock's level is fixed at vclk (clkfix = 1): tdown to the end of the second ramp
Vwin win 0 PWL(0 0 {tdown} 0 {tdown + 0.5n} 1 {tdown + tfall + 6u} 1 {tdown + tfall + 6u + 0.5n} 0)
Bck ckdrv 0 V = v(ckr) * (v(vdd) + {clkfix} * v(win) * ({vclk} - v(vdd)))
Vsp srcp 0 DC 0.80
Vsn srcn 0 DC 0.30
.control
let tdn = tdown
let tf = tfall
let toff = tdown + tfall
let tup0 = toff + 5e-6
let tup1 = tup0 + 1e-6
let tend = tup1 + 2.2e-6
alter @vdd[pwl] = [ 0 0 1u $&vnom $&tdn $&vnom $&toff 0 $&tup0 0 $&tup1 $&vnom ]
listing expand > listing.txt
tran 0.2n $&tend 0 0.5n uic
write powerdown.raw
let vd = v(voutp) - v(voutn)
* held samples: hold ends at 0.4u + k*200n, read 2 ns before
* first power-up: ramp ends at 1 us, samples k = 3 .. last before tdown
let k = 3
let kl1 = floor((tdn - 0.4e-6) / 200e-9)
let s1 = vector(kl1 - 2)
while k <= kl1
  let ts = 0.398e-6 + k * 200e-9
  meas tran sv find vd at=$&ts
  let s1[k - 3] = sv
  let k = k + 1
end
* second power-up: from the first hold end after tup1 to tend
let k2a = ceil((tup1 - 0.398e-6) / 200e-9)
let k2b = floor((tend - 0.4e-6) / 200e-9)
let s2 = vector(k2b - k2a + 1)
let k = k2a
while k <= k2b
  let ts = 0.398e-6 + k * 200e-9
  meas tran sv find vd at=$&ts
  let s2[k - k2a] = sv
  let k = k + 1
end
let n1 = length(s1)
let n2 = length(s2)
let last1 = s1[n1 - 1]
let last2 = s2[n2 - 1]
* wake-up: last index whose sample is off by more than 0.5 mV, plus one
let i = 0
let w1 = 0
while i < n1
  if abs(s1[i] - last1) > 0.5e-3
    let w1 = i + 1
  end
  let i = i + 1
end
let i = 0
let w2 = 0
let late = 0
while i < n2
  if abs(s2[i] - last2) > 0.5e-3
    let w2 = i + 1
  end
  let tsi = 0.398e-6 + (k2a + i) * 200e-9
  if tsi >= tup1 + 1.2e-6
    if abs(s2[i] - last2) > late
      let late = abs(s2[i] - last2)
    end
  end
  let i = i + 1
end
let wake1_us = (0.398e-6 + (3 + w1) * 200e-9 - 1e-6) * 1e6
let wake2_us = (0.398e-6 + (k2a + w2) * 200e-9 - tup1) * 1e6
let first2_mv = abs(s2[0] - last2) * 1e3
let late2_mv = late * 1e3
let last1_mv = last1 * 1e3
let last2_mv = last2 * 1e3
let settled_diff_mv = abs(last2 - last1) * 1e3
echo "# samples after the second power-up (mV): $&s2"
print wake1_us wake2_us first2_mv late2_mv last1_mv last2_mv settled_diff_mv
.endc
.end
