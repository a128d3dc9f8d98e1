abish model, devices: the switches' threshold, current factor and charges, and the sampling capacitor
* Block bench of benches/model.py, which puts here copies of the netlist's own instance lines
* (the core's S3 fingers, the input switch's fingers, one side's Cs units) with their nodes
* renamed, one copy for each measurement:
*   triode current at two gate voltages (Vds 10 mV): beta = K'W/L from the slope, VT from the
*   intercept (Allen and Holberg, MOS switch: i_D = K'W/L (v_GS - V_T) v_DS at small v_DS);
*   gate capacitance on (v_GS = the gate's high level, source and drain together) and off
*   (v_GS = 0): the channel charge is their difference times the overdrive, the overlap is half
*   the off capacitance to source and drain; Cs from the current of one side's units at 1 MHz.
* Source voltages are set by benches/model.py for the corner (the gate high levels are the ones
* the sampling bench measured).
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
DEVICES
.control
op
DCPRINT
ac lin 1 1meg 1meg
ACPRINT
.endc
.end
