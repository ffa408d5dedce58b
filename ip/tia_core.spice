.subckt tia_core vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 rst mid vbn vbnc vbp vbpc vbc

XOTA vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 vbn vbnc vbp vbpc vbc tia_ota
XI1 el1 int1 vcm rst mid vdd vss tia_int
XI2 el2 int2 vcm rst mid vdd vss tia_int
XI3 el3 int3 vcm rst mid vdd vss tia_int
XI4 el4 int4 vcm rst mid vdd vss tia_int

.ends
