ota2 transconductor: gm, follower gain, output conductance and step response

.param vd=0 vo=0 step=0.004

Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Ibias vdd ib 10u
Rbias vdd ib 10Meg

* OTA1 output and the core's bottom plate, differential drive about VMID
Vo1 o1s 0 dc {vdd/2+vd/2} ac 0.5 pulse({vdd/2} {vdd/2+step/2} 2.5u 1n 1n 1 2)
Vx xs 0 dc {vdd/2-vd/2} ac 0.5 180 pulse({vdd/2} {vdd/2-step/2} 2.5u 1n 1n 1 2)
Ro1 o1s o1 1k
Rx xs x 1k
XCF o1 x cap_cmim w=12.85u l=12.85u
XWO1 o1 0 cap_cmim w=3.65u l=3.65u
XWX x 0 cap_cmim w=3.65u l=3.65u

xdut vdd 0 ib o1 xgate out ota2

* DC current drawn from X by the follower's gate
Vix x xgate 0

* port held at VDD/2, output current read in Vout
XCOUT out 0 cap_cmim w=36.5u l=36.5u
Rout out outs 100
Vout outs 0 dc {vdd/2+vo} ac 0

.save i(vdd) i(vout) i(vo1) i(vix) v(o1) v(x) v(out) v(xdut.fa) v(xdut.fb)

.control
* supply ramp, quiescent levels, then a small differential step
tran 0.1n 2.6u 2.4u 0.2n
meas tran offset find i(vout) at=2.49u
meas tran idd find i(vdd) at=2.49u
meas tran iout_peak max i(vout) from=2.5u to=2.6u
meas tran iout_final avg i(vout) from=2.58u to=2.6u
let offset_ua = offset * 1e6
let idd_ua = -idd * 1e6
let overshoot_pct = 100 * (iout_peak - iout_final) / (iout_final - offset)
echo "offset_ua = $&offset_ua"
echo "idd_ua = $&idd_ua"
echo "overshoot_pct = $&overshoot_pct"

* resistance between O1 and X, from a 40 mV drive
alterparam vd=0.04
reset
op
let rmain = (v(o1) - v(x)) / (-i(vo1))
set rmain = "$&rmain"

* output conductance at VDD/2
alterparam vd=0
alterparam vo=0.01
reset
op
set iup = "$&i(vout)"
set vup = "$&v(out)"
alterparam vo=-0.01
reset
op
let gout_us = -1e6 * ($iup - i(vout)) / ($vup - v(out))
echo "gout_us = $&gout_us"

* gm, follower gain and bandwidth
alterparam vo=0
reset
op
let ix_na = i(vix) * 1e9
echo "ix_na = $&ix_na"
* The 1 kohm drive resistors divide with R, so gm is taken against the voltage across R
ac dec 40 1k 3g
let gmac = i(vout) / (v(o1) - v(x))
let gm = real(gmac[0])
let gm_us = gm * 1e6
let avf = real((v(xdut.fa)[0] - v(xdut.fb)[0]) / (v(o1)[0] - v(x)[0]))
let k = gm * $rmain
let gmag = abs(gmac)
let gm3db = abs(gm) / sqrt(2)
meas ac bw find frequency when gmag=gm3db fall=1
let bw_mhz = bw / 1e6
echo "gm_us = $&gm_us"
echo "avf = $&avf"
echo "k = $&k"
echo "bw_mhz = $&bw_mhz"
.endc
.end
