Switch on-resistance and leakage
* supply
Vdd vdd 0 DC {vdd} PWL(0 0 1u {vdd})

* CAL and RES through stdcell buffers, 1 ns edges
* normal mode with RES high until 4 us, then calibration mode with RES low
Vcal calsrc 0 PWL(0 0 4u 0 4.001u {vdd})
Vres ressrc 0 PWL(0 0 1u {vdd} 4u {vdd} 4.001u 0)
Rcal calsrc calin 1k
Rres ressrc resin 1k
xbcal cal calin vdd 0 sg13g2_buf_1
xbres res resin vdd 0 sg13g2_buf_1

* switch terminals held at mid-supply, 10 mV steps for on-resistance
* 1.5-2.5 us: X steps 5 mV for S_short leakage (CAL low)
* 2.5-3.5 us: PORT, SENSE, REF 10 mV above CT, OUT, VRST (CAL low, RES high)
* 4.5-5.5 us: CT, O1, OUT 10 mV above X and SENSE (CAL high, RES low)
* 6-7 us: PORT at VDD, then at VSS (CAL high)
.param mid={vdd/2}
Vmid vmid 0 PWL(0 0 1u {mid})
Vrst vrst 0 PWL(0 0 1u {mid})
Vport port 0 PWL(0 0 1u {mid} 2.5u {mid} 2.501u {mid+10m} 3.5u {mid+10m} 3.501u {mid}
+ 6u {mid} 6.001u {vdd} 6.5u {vdd} 6.501u 0)
Vct ct 0 PWL(0 0 1u {mid} 4.5u {mid} 4.501u {mid+10m} 5.5u {mid+10m} 5.501u {mid})
Vx x 0 PWL(0 0 1u {mid} 2u {mid} 2.001u {mid+5m} 2.5u {mid+5m} 2.501u {mid})
Vo1 o1 0 PWL(0 0 1u {mid} 4.5u {mid} 4.501u {mid+10m} 5.5u {mid+10m} 5.501u {mid})
Vout out 0 PWL(0 0 1u {mid} 4.5u {mid} 4.501u {mid+10m} 5.5u {mid+10m} 5.501u {mid})
Vsense sense 0 PWL(0 0 1u {mid} 2.5u {mid} 2.501u {mid+10m} 3.5u {mid+10m} 3.501u {mid})
Vref ref 0 PWL(0 0 1u {mid} 2.5u {mid} 2.501u {mid+10m} 3.5u {mid+10m} 3.501u {mid})

xdut vdd 0 vmid vrst cal res port ct x o1 out sense ref sw

.save i(Vx) i(Vmid) i(Vct) i(Vout) i(Vsense) i(Vref) i(Vo1) v(cal) v(res)

.control
tran 1n 7u

* DC current drawn from X by the junctions of S_short and S_R in normal mode
meas tran ixsource avg i(Vx) from=1.8u to=2u
let ix_na = -ixsource*1e9

* S_short open, 5 mV step on X seen at CT
meas tran ict_before avg i(Vct) from=1.8u to=2u
meas tran ict_after avg i(Vct) from=2.3u to=2.5u
let leak_short_ns = abs(ict_after - ict_before)/5m*1e9

* normal mode switches, 10 mV across each
meas tran icore avg i(Vct) from=3.3u to=3.5u
meas tran iout avg i(Vout) from=3.3u to=3.5u
meas tran ireset avg i(Vsense) from=3.3u to=3.5u
meas tran iref avg i(Vref) from=3.3u to=3.5u
let ron_core_ohm = 10m/abs(icore)
let ron_out_ohm = 10m/abs(iout)
let ron_reset_ohm = 10m/abs(ireset)
let ron_ref_ohm = 10m/abs(iref)

* calibration mode switches, 10 mV across each
meas tran ishort avg i(Vct) from=5.3u to=5.5u
meas tran ir avg i(Vo1) from=5.3u to=5.5u
meas tran isense avg i(Vout) from=5.3u to=5.5u
let ron_short_ohm = 10m/abs(ishort)
let ron_r_ohm = 10m/abs(ir)
let ron_sense_ohm = 10m/abs(isense)

* T-switch open, PORT at each rail, change of the current into CT
meas tran ict_mid avg i(Vct) from=5.8u to=6u
meas tran ict_high avg i(Vct) from=6.3u to=6.5u
meas tran ict_low avg i(Vct) from=6.8u to=7u
let leak_core_pa = max(abs(ict_high - ict_mid), abs(ict_low - ict_mid))*1e12

* S_out open, PORT at each rail, change of the current into OUT
meas tran iout_mid avg i(Vout) from=5.8u to=6u
meas tran iout_high avg i(Vout) from=6.3u to=6.5u
meas tran iout_low avg i(Vout) from=6.8u to=7u
let leak_out_pa = max(abs(iout_high - iout_mid), abs(iout_low - iout_mid))*1e12

* leakage of both T-switches' port side drained into VMID
meas tran imid_mid avg i(Vmid) from=5.8u to=6u
meas tran imid_high avg i(Vmid) from=6.3u to=6.5u
meas tran imid_low avg i(Vmid) from=6.8u to=7u
let leak_vmid_na = max(abs(imid_high - imid_mid), abs(imid_low - imid_mid))*1e9

echo "ron_core_ohm = $&ron_core_ohm"
echo "ron_short_ohm = $&ron_short_ohm"
echo "ron_r_ohm = $&ron_r_ohm"
echo "ron_out_ohm = $&ron_out_ohm"
echo "ron_sense_ohm = $&ron_sense_ohm"
echo "ron_reset_ohm = $&ron_reset_ohm"
echo "ron_ref_ohm = $&ron_ref_ohm"
echo "leak_short_ns = $&leak_short_ns"
echo "leak_core_pa = $&leak_core_pa"
echo "leak_out_pa = $&leak_out_pa"
echo "leak_vmid_na = $&leak_vmid_na"
echo "ix_na = $&ix_na"
.endc
.end
