Trim DAC transfer, output conductance and supply current
* supply and bias
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Ibias vdd ib 10u
Rbias vdd ib 10Meg

* code 255 through start-up, then 1 us per code: 0 1 63 64 127 128 129 191 192 254 255,
* 128 with HALF, 255 and 0 with OUT 50 mV up; then 4 us per OUT level, because the array
* gate needs microseconds to recover from a large OUT step: 255 and 0 at 0.3 V and at
* VDD - 0.3 V, 0 128 255 at VSS, 0 128 255 at VDD
Vd7 d7src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 15.000u 0 15.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 44.000u 0 44.001u {vdd} 52.000u {vdd} 52.001u 0 56.000u 0 56.001u {vdd})
Vd6 d6src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 13.000u 0 13.001u {vdd} 15.000u {vdd} 15.001u 0 18.000u 0 18.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vd5 d5src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 12.000u 0 12.001u {vdd} 13.000u {vdd} 13.001u 0 14.000u 0 14.001u {vdd} 15.000u {vdd} 15.001u 0 17.000u 0 17.001u {vdd} 18.000u {vdd} 18.001u 0 19.000u 0 19.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vd4 d4src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 12.000u 0 12.001u {vdd} 13.000u {vdd} 13.001u 0 14.000u 0 14.001u {vdd} 15.000u {vdd} 15.001u 0 17.000u 0 17.001u {vdd} 18.000u {vdd} 18.001u 0 19.000u 0 19.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vd3 d3src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 12.000u 0 12.001u {vdd} 13.000u {vdd} 13.001u 0 14.000u 0 14.001u {vdd} 15.000u {vdd} 15.001u 0 17.000u 0 17.001u {vdd} 18.000u {vdd} 18.001u 0 19.000u 0 19.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vd2 d2src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 12.000u 0 12.001u {vdd} 13.000u {vdd} 13.001u 0 14.000u 0 14.001u {vdd} 15.000u {vdd} 15.001u 0 17.000u 0 17.001u {vdd} 18.000u {vdd} 18.001u 0 19.000u 0 19.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vd1 d1src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 12.000u 0 12.001u {vdd} 13.000u {vdd} 13.001u 0 14.000u 0 14.001u {vdd} 15.000u {vdd} 15.001u 0 17.000u 0 17.001u {vdd} 18.000u {vdd} 18.001u 0 19.000u 0 19.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vd0 d0src 0 PWL(0 0 1u {vdd} 10.000u {vdd} 10.001u 0 11.000u 0 11.001u {vdd} 13.000u {vdd} 13.001u 0 14.000u 0 14.001u {vdd} 15.000u {vdd} 15.001u 0 16.000u 0 16.001u {vdd} 18.000u {vdd} 18.001u 0 20.000u 0 20.001u {vdd} 21.000u {vdd} 21.001u 0 22.000u 0 22.001u {vdd} 23.000u {vdd} 23.001u 0 24.000u 0 24.001u {vdd} 32.000u {vdd} 32.001u 0 48.000u 0 48.001u {vdd} 52.000u {vdd} 52.001u 0 60.000u 0 60.001u {vdd})
Vhalf halfsrc 0 PWL(0 0 1u 0 21.000u 0 21.001u {vdd} 22.000u {vdd} 22.001u 0)
Vhold hold 0 PWL(0 0 1u {vdd/2} 22.000u {vdd/2} 22.001u {vdd/2+50m} 24.000u {vdd/2+50m} 24.001u 0.3 28.000u 0.3 28.001u {vdd-0.3} 32.000u {vdd-0.3} 32.001u 0.3 36.000u 0.3 36.001u {vdd-0.3} 40.000u {vdd-0.3} 40.001u 0 52.000u 0 52.001u {vdd})

* logic through 1 kohm into stdcell buffers
Rd7 d7src d7in 1k
xbd7 d7 d7in vdd 0 sg13g2_buf_1
Rd6 d6src d6in 1k
xbd6 d6 d6in vdd 0 sg13g2_buf_1
Rd5 d5src d5in 1k
xbd5 d5 d5in vdd 0 sg13g2_buf_1
Rd4 d4src d4in 1k
xbd4 d4 d4in vdd 0 sg13g2_buf_1
Rd3 d3src d3in 1k
xbd3 d3 d3in vdd 0 sg13g2_buf_1
Rd2 d2src d2in 1k
xbd2 d2 d2in vdd 0 sg13g2_buf_1
Rd1 d1src d1in 1k
xbd1 d1 d1in vdd 0 sg13g2_buf_1
Rd0 d0src d0in 1k
xbd0 d0 d0in vdd 0 sg13g2_buf_1
Rhalf halfsrc halfin 1k
xbhalf half halfin vdd 0 sg13g2_buf_1

* OUT held through 100 ohm, the current into Vhold is the current the DAC sources
Rhold hold out 100
Cwire out 0 20f
* RST low throughout, since the start-up bench covers the reset holds
xbrst rst 0 vdd 0 sg13g2_buf_1
xdut vdd 0 ib d7 d6 d5 d4 d3 d2 d1 d0 half rst out dac

.save i(Vhold) i(Vdd)

.control
tran 2n 64.0u

* start-up at code 255
meas tran i_start avg i(Vhold) from=9.6u to=10u
meas tran idd avg i(Vdd) from=9.6u to=10u
meas tran i_c0 avg i(Vhold) from=10.6u to=11.0u
meas tran i_c1 avg i(Vhold) from=11.6u to=12.0u
meas tran i_c63 avg i(Vhold) from=12.6u to=13.0u
meas tran i_c64 avg i(Vhold) from=13.6u to=14.0u
meas tran i_c127 avg i(Vhold) from=14.6u to=15.0u
meas tran i_c128 avg i(Vhold) from=15.6u to=16.0u
meas tran i_c129 avg i(Vhold) from=16.6u to=17.0u
meas tran i_c191 avg i(Vhold) from=17.6u to=18.0u
meas tran i_c192 avg i(Vhold) from=18.6u to=19.0u
meas tran i_c254 avg i(Vhold) from=19.6u to=20.0u
meas tran i_c255 avg i(Vhold) from=20.6u to=21.0u
meas tran i_h128 avg i(Vhold) from=21.6u to=22.0u
meas tran i_g255 avg i(Vhold) from=22.6u to=23.0u
meas tran i_g0 avg i(Vhold) from=23.6u to=24.0u
meas tran i_l255 avg i(Vhold) from=27.6u to=28.0u
meas tran i_u255 avg i(Vhold) from=31.6u to=32.0u
meas tran i_l0 avg i(Vhold) from=35.6u to=36.0u
meas tran i_u0 avg i(Vhold) from=39.6u to=40.0u
meas tran i_s0 avg i(Vhold) from=43.6u to=44.0u
meas tran i_s128 avg i(Vhold) from=47.6u to=48.0u
meas tran i_s255 avg i(Vhold) from=51.6u to=52.0u
meas tran i_d0 avg i(Vhold) from=55.6u to=56.0u
meas tran i_d128 avg i(Vhold) from=59.6u to=60.0u
meas tran i_d255 avg i(Vhold) from=63.6u to=64.0u

let lsb = (i_c255 - i_c0)/255
let lsb_na = lsb*1e9
* start-up, last time the code-255 current is more than 1 LSB from its settled value
let start_error = abs(i(Vhold) - i_start)/lsb
meas tran t_settle when start_error=1 fall=LAST from=1u to=10u
let settle_us = t_settle*1e6 - 1

* DNL at the measured carries
let steps = vector(6)
let steps[0] = (i_c1 - i_c0)/lsb - 1
let steps[1] = (i_c64 - i_c63)/lsb - 1
let steps[2] = (i_c128 - i_c127)/lsb - 1
let steps[3] = (i_c129 - i_c128)/lsb - 1
let steps[4] = (i_c192 - i_c191)/lsb - 1
let steps[5] = (i_c255 - i_c254)/lsb - 1
let dnl_lsb = vecmax(abs(steps))

let zero_na = i_c128*1e9
let half_na = i_h128*1e9
let span_ua = (i_c255 - i_c0)*1e6
let gout_us = max(abs(i_g255 - i_c255), abs(i_g0 - i_c0))/50m*1e6
let idd_ua = -idd*1e6

* OUT from 0.3 V to VDD - 0.3 V, worst change against VDD/2 in LSB
let swing = vector(4)
let swing[0] = (i_l255 - i_c255)/lsb
let swing[1] = (i_u255 - i_c255)/lsb
let swing[2] = (i_l0 - i_c0)/lsb
let swing[3] = (i_u0 - i_c0)/lsb
let swing_lsb = vecmax(abs(swing))

* OUT at a rail, lowest current at VSS and highest at VDD over the three codes
let rail_vss_na = min(min(i_s0, i_s128), i_s255)*1e9
let rail_vdd_na = max(max(i_d0, i_d128), i_d255)*1e9

echo "lsb_na = $&lsb_na"
echo "dnl_lsb = $&dnl_lsb"
echo "zero_na = $&zero_na"
echo "half_na = $&half_na"
echo "span_ua = $&span_ua"
echo "gout_us = $&gout_us"
echo "idd_ua = $&idd_ua"
echo "swing_lsb = $&swing_lsb"
echo "settle_us = $&settle_us"
echo "rail_vss_na = $&rail_vss_na"
echo "rail_vdd_na = $&rail_vdd_na"
.endc
.end
