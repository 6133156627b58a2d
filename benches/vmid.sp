* mid-supply buffers under sense-node resets from each rail, in calibration mode
.include netlist/cedcap_analog.sp

* supplies and bias
Vdd vdd 0 PWL(0 0 1u {vdd})
Vbench vbench 0 PWL(0 0 1u {vdd})
Ibias vbench ibias 10u
Ribias vbench ibias 10Meg

* Calibration mode with the DAC at full scale, so the sense node runs to a rail before each
* reset: code 255 for the first two resets, then code 0.
Vcode codesrc 0 PWL(0 0 1u {vdd} 12u {vdd} 12.001u 0)
Vres ressrc 0 PULSE(0 {vdd} 5u 1n 1n 399n 3.6u)
xbcal cal vdd vdd 0 sg13g2_buf_1
xbres res ressrc vdd 0 sg13g2_buf_1
xbstb stb 0 vdd 0 sg13g2_buf_1
xbhalf half vdd vdd 0 sg13g2_buf_1
xbd7 d7 codesrc vdd 0 sg13g2_buf_1
xbd6 d6 codesrc vdd 0 sg13g2_buf_1
xbd5 d5 codesrc vdd 0 sg13g2_buf_1
xbd4 d4 codesrc vdd 0 sg13g2_buf_1
xbd3 d3 codesrc vdd 0 sg13g2_buf_1
xbd2 d2 codesrc vdd 0 sg13g2_buf_1
xbd1 d1 codesrc vdd 0 sg13g2_buf_1
xbd0 d0 codesrc vdd 0 sg13g2_buf_1
xbrst rst 0 vdd 0 sg13g2_buf_1
xbdone done 0 vdd 0 sg13g2_buf_1

* port held at mid-supply through 1 kohm, coming up with the supply
Vport src 0 PWL(0 0 1u {vdd/2})
Rsource src port 1k

xdut vdd 0 ibias port cal res stb half d7 d6 d5 d4 d3 d2 d1 d0 cmp rst done cedcap_analog
xbcmp cmpo cmp vdd 0 sg13g2_buf_1

.save v(res) v(xdut.vrst) v(xdut.vmid) v(xdut.x) v(xdut.sense)
.control
tran 1n 20u 0 2n
wrdata vmid.txt v(res) v(xdut.vrst) v(xdut.vmid) v(xdut.x) v(xdut.sense)
.endc
