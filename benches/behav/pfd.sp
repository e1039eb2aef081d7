* the steps harness holds the detector; these nodes only close the netlist
.subckt pfd ref div start stop sign vddd vss
cref ref vss 5f
cdiv div vss 5f
rstart start vss 1meg
rstop stop vss 1meg
rsign sign vss 1meg
.ends pfd
