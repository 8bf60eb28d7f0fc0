* tails
.subckt tails vdd vss
.ends tails
