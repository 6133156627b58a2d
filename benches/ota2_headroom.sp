ota2 headroom: O1 and X about VDD/2, 40 mV apart in either sign, port held at VDD/2

.param vd=0.04

Vdd vdd 0 dc {vdd}
Ibias vdd ib 10u
Rbias vdd ib 10Meg

* OTA1 output and the core's bottom plate, differential drive about VMID
Vo1 o1s 0 dc {vdd/2+vd/2}
Vx xs 0 dc {vdd/2-vd/2}
Ro1 o1s o1 1k
Rx xs x 1k

xdut vdd 0 ib o1 x out ota2

* port held at VDD/2
Rout out outs 100
Vout outs 0 dc {vdd/2}

.end
