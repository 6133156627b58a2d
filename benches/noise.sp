* cedcap port noise current, and the sense node's noise in calibration mode
.include netlist/cedcap_analog.sp
.option sparse

.param calmode=0 itest=0

* supplies and bias
Vdd vdd 0 DC {vdd}
Vbench vbench 0 DC {vdd}
Ibias vbench ibias DC 10u
Ribias vbench ibias 10Meg

.include held_logic.inc

* port shorted to mid-supply at AC; the current through the short is read as a voltage
Vport src 0 DC {vdd/2} AC 1
Vsense src port 0
Hsense isc 0 Vsense 1

* test current into the sense node, for its impedance in calibration mode
Itest 0 xdut.sense DC 0 AC {itest}

xdut vdd 0 ibias port cal res stb half d7 d6 d5 d4 d3 d2 d1 d0 cmp rst done cedcap_analog

.control
noise v(isc) Vport lin 1 100k 100k
let in_noise = onoise_spectrum
let in_pa = in_noise * 1e12
echo "in_pa = $&in_pa"
destroy all

* In calibration the decision noise is the current noise into the sense node over the 32-cycle
* window. It is read here with the node held at VRST, as its voltage noise over its impedance.
alterparam calmode = 1
reset
noise v(xdut.sense) Vport lin 1 100k 100k
let sense_noise = onoise_spectrum
set sense_noise = "$&sense_noise"
destroy all
alterparam itest = 1
reset
ac lin 1 100k 100k
let sense_ohm = mag(v(xdut.sense))
let sense_current = $sense_noise / sense_ohm
let sense_pa = sense_current * 1e12
let decision_noise_na = sense_current * sqrt(1 / (2 * 3.2u)) * 1e9
echo "sense_noise_pa = $&sense_pa"
echo "decision_noise_na = $&decision_noise_na"
.endc
