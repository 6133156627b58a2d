OTA1 open loop with its real load
* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ib 10u
Rbias vdd ib 10Meg

* INP at mid-supply through 1 kohm
Vinp mid 0 DC {vdd/2} AC 1
Rinp mid inp 1k
xdut vdd 0 ib inp xgate out ota1

* DC current drawn from X by OTA1's input gate
Vix x xgate 0

* R and Cf from OUT to X, OTA2 follower gate, switch and wire
xr out x 0 rhigh w=1u l=135u m=1 b=0
xcf out x cap_cmim w=12.85u l=12.85u m=1
xcg out 0 cap_cmim w=14.1u l=14.1u m=1
Csw out 0 20f
Cwire out 0 20f

* R closes the loop at DC, the 1 F bench capacitor opens it at AC
Chold x 0 1

* same OTA in unity feedback, its own supply for the current
Vdd2 vdd2 0 DC {vdd} PWL(0 0 1u {vdd})
Ibias2 vdd2 ib2 10u
Rbias2 vdd2 ib2 10Meg
Vstep step 0 PWL(0 {vdd/2} 3u {vdd/2} 3.001u {vdd/2+0.01})
Rstep step inp2 1k
xfb vdd2 0 ib2 inp2 out2 out2 ota1
xr2 out2 mid 0 rhigh w=1u l=135u m=1 b=0
xcf2 out2 mid cap_cmim w=12.85u l=12.85u m=1
xcg2 out2 0 cap_cmim w=14.1u l=14.1u m=1
Csw2 out2 0 20f
Cwire2 out2 0 20f

.save v(out) v(x) v(out2) v(inp2) i(Vdd2) i(Vix)

.control
tran 2n 4u
meas tran idd avg i(Vdd2) from=2.5u to=3u
meas tran vos avg v(out2) from=2.5u to=3u
meas tran vin avg v(inp2) from=2.5u to=3u
meas tran vfin avg v(out2) from=3.8u to=4u
meas tran vpeak max v(out2) from=3u to=4u
let idd_ua = -idd*1e6
let offset_mv = (vos - vin)*1e3
let overshoot_pct = 100*(vpeak - vfin)/(vfin - vos)
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"
echo "overshoot_pct = $&overshoot_pct"

op
let ix_na = i(Vix) * 1e9
echo "ix_na = $&ix_na"

* Gain-bandwidth is the DC gain times the -3 dB frequency. The 0 dB crossing is printed beside
* it, and lies above it wherever the nulling zero lifts the gain near crossover.
ac dec 40 1 1G
meas ac adc find vdb(out) at=1
meas ac f3db when vdb(out)=adc-3 fall=1
meas ac ugf when vdb(out)=0
let ph = cph(out)
meas ac phase find ph at=ugf
let gain_db = adc
let gbw_mhz = 10^(adc/20)*f3db/1e6
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase*180/pi
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
