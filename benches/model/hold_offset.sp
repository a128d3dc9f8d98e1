abish model, offset sensitivities: each OTA device's gate shift to the held output
* Block bench of benches/model.py: the hold circuit of benches/loop.sp with the OTA replaced by a
* probed copy of the netlist's own abish_ota, in which every MOS gate is fed through a 1 ohm
* resistor. A threshold shift dVT of a device acts as a voltage in series with its gate, so the
* output's sensitivity to it is the transfer from that resistor's noise voltage (4kT x 1 ohm) to
* the output: its integrated contribution over 0.9..1.1 Hz divided by 4kT x 0.2 Hz. At 1 Hz the DC
* paths, not Cs, hold x (an ideal battery, beta = 1) and the loop has its DC gain, so this is the
* static input-referred transfer; benches/model.py divides it by beta of the hold loop. (At
* 100 kHz the series source would also pull the input devices' gate charge off x, which a
* threshold shift present in track and in hold does not: 1.06 in place of 1.31 for the pair.)
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
PROBED
CIRCUIT
.control
* set by benches/holdop.py for each of its steps (the operating point of the held channel)
optran 1 1 1 400n 1m 0
noise v(voutp,voutn) vsd lin 5 0.9 1.1 1
setplot noise2
print all
.endc
.end
