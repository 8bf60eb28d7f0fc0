* fvc, extracted by Magic
.subckt fvc vdd vss
.ends fvc
