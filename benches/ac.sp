* cedcap port admittance in normal mode
.include netlist/cedcap_analog.sp

* supplies and bias
Vdd vdd 0 DC {vdd}
Vbench vbench 0 DC {vdd}
Ibias vbench ibias DC 10u
Ribias vbench ibias 10Meg

* logic held in normal mode, code 128, sense and reference nodes held at VRST
xbcal cal 0 vdd 0 sg13g2_buf_1
xbres res vdd vdd 0 sg13g2_buf_1
xbstb stb 0 vdd 0 sg13g2_buf_1
xbhalf half 0 vdd 0 sg13g2_buf_1
xbd7 d7 vdd vdd 0 sg13g2_buf_1
xbd6 d6 0 vdd 0 sg13g2_buf_1
xbd5 d5 0 vdd 0 sg13g2_buf_1
xbd4 d4 0 vdd 0 sg13g2_buf_1
xbd3 d3 0 vdd 0 sg13g2_buf_1
xbd2 d2 0 vdd 0 sg13g2_buf_1
xbd1 d1 0 vdd 0 sg13g2_buf_1
xbd0 d0 0 vdd 0 sg13g2_buf_1

* port through 10 kohm from the loop's mid-supply bias
Vport src 0 DC {vdd/2} AC 1
Rsource src psense 10k
Vsense psense port 0

xdut vdd 0 ibias port cal res stb half d7 d6 d5 d4 d3 d2 d1 d0 cmp cedcap_analog
xbcmp cmpo cmp vdd 0 sg13g2_buf_1

.control
op
ac dec 40 100 1e6
wrdata ac.txt v(port) i(vsense)
.endc
