* opamp, extracted by Magic
.subckt opamp vdd vss
.ends opamp
