* cedcap supply rejection: port current per volt of supply ripple against the port's own admittance
.include netlist/cedcap_analog.sp

.param calmode=0

* supplies and bias
Vdd vdd 0 DC {vdd} AC 0
Vbench vbench 0 DC {vdd}
Ibias vbench ibias DC 10u
Ribias vbench ibias 10Meg

.include held_logic.inc

* port through 10 kohm from the loop's mid-supply bias, as in the ac bench
Vport src 0 DC {vdd/2} AC 1
Rsource src psense 10k
Vsense psense port 0

xdut vdd 0 ibias port cal res stb half d7 d6 d5 d4 d3 d2 d1 d0 cmp rst done cedcap_analog

.control
op
ac dec 40 1k 1e6
wrdata port.txt v(port) i(vsense)
* same sweep with the ripple on VDD and the port source quiet
alter @vport[acmag]=0
alter @vdd[acmag]=1
ac dec 40 1k 1e6
wrdata ripple.txt v(port) i(vsense) v(xdut.x)
.endc
