.subckt fvc vdd vss
.ends fvc
.subckt opamp vdd vss
.ends opamp
.subckt fvc_phases vdd vss
.ends fvc_phases
