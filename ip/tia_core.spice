.subckt tia_core vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ vbn vbnc vbp vbpc vbc

XOTA vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 vbn vbnc vbp vbpc vbc tia_ota
XI1 el1 int1 vcm rst ts1 tm1 vdd vss tia_int
XI2 el2 int2 vcm rst ts2 tm2 vdd vss tia_int
XI3 el3 int3 vcm rst ts3 tm3 vdd vss tia_int
XI4 el4 int4 vcm rst ts4 tm4 vdd vss tia_int

.ends
