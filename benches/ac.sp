* cedcap port admittance in normal mode
.include netlist/cedcap_analog.sp

.param calmode=0

* supplies and bias
Vdd vdd 0 DC {vdd}
Vbench vbench 0 DC {vdd}
Ibias vbench ibias DC 10u
Ribias vbench ibias 10Meg

.include held_logic.inc

* port through 10 kohm from the loop's mid-supply bias
Vport src 0 DC {vdd/2} AC 1
Rsource src psense 10k
Vsense psense port 0

xdut vdd 0 ibias port cal res stb half d7 d6 d5 d4 d3 d2 d1 d0 cmp rst done cedcap_analog

.control
op
ac dec 40 100 1e8
wrdata ac.txt v(port) i(vsense)
.endc
