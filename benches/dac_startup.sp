Trim DAC start-up over supply ramps of 0.1, 1, 10 and 100 us
.param ramp=1u

* supplies and bias, both from zero over the ramp
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vbench vbench 0 PWL(0 0 {ramp} {vdd})
Ibias vbench ibias 10u
Ribias vbench ibias 10Meg
xbias vdd 0 ibias ibota1 ibota2 ibvmid ib bias
xnota1 ibota1 ibota1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xnota2 ibota2 ibota2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xnvmid ibvmid ibvmid 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* reset code 128 from the logic's buffers, as while RST is high
Rhigh vdd high 1k
Rlow 0 low 1k
xbd7 d7 high vdd 0 sg13g2_buf_1
xbd6 d6 low vdd 0 sg13g2_buf_1
xbd5 d5 low vdd 0 sg13g2_buf_1
xbd4 d4 low vdd 0 sg13g2_buf_1
xbd3 d3 low vdd 0 sg13g2_buf_1
xbd2 d2 low vdd 0 sg13g2_buf_1
xbd1 d1 low vdd 0 sg13g2_buf_1
xbd0 d0 low vdd 0 sg13g2_buf_1
xbhalf half low vdd 0 sg13g2_buf_1

* reset from the start, released 10 us after the ramp, when the array's gate line has settled
Vrst rstsrc 0 PWL(0 0 {ramp} {vdd} {ramp+10u} {vdd} {ramp+10.001u} 0)
Rrst rstsrc rstin 1k
xbrst rst rstin vdd 0 sg13g2_buf_1

* OUT held at mid-supply through S_out and the port's source
Vout outsrc 0 PWL(0 0 {ramp} {vdd/2})
Rout outsrc out 2k
Cwire out 0 50f
xdut vdd 0 ib d7 d6 d5 d4 d3 d2 d1 d0 half rst out dac

.save v(vdd) v(ib) v(xdut.gate) v(xdut.detect) v(xdut.help) v(xdut.biasmid) v(xdut.refmid)
+ v(xdut.helpmid) v(xdut.sinkmid) v(xdut.nodehalf) v(xdut.node7) v(xdut.node6)
+ v(xdut.node5) v(xdut.node4) v(xdut.node3) v(xdut.node2) v(xdut.node1) v(xdut.node0)
+ v(xdut.db7) v(xdut.db6) v(xdut.db5) v(xdut.db4) v(xdut.db3) v(xdut.db2) v(xdut.db1) v(xdut.db0)
+ v(xdut.halfb) v(xdut.rstb) v(xdut.rsth) v(xdut.holdmid)

.control
set num_threads=1
* A failed let keeps its old value, so each net starts from a value that no net can reach, and a
* net missing from a run leaves both figures unprinted.
let low = 1e3
let over = -1e3
let missing = 0
foreach ramp 1e-7 1e-6 1e-5 1e-4
  alterparam ramp=$ramp
  reset
  let stop = $ramp + 14e-6
  tran 1n $&stop 0 20n
  foreach name ib xdut.gate xdut.detect xdut.help xdut.biasmid xdut.refmid xdut.helpmid xdut.sinkmid xdut.nodehalf xdut.halfb xdut.node7 xdut.node6 xdut.node5 xdut.node4 xdut.node3 xdut.node2 xdut.node1 xdut.node0 xdut.db7 xdut.db6 xdut.db5 xdut.db4 xdut.db3 xdut.db2 xdut.db1 xdut.db0 xdut.rstb xdut.rsth xdut.holdmid
    let lowest = 1e3
    let highest = -1e3
    let lowest = vecmin(v($name))
    let highest = vecmax(v($name) - v(vdd))
    if lowest > 100
      let missing = missing + 1
      echo "missing vector $name"
    end
    if lowest < low
      let low = lowest
      set lowname = "$name at $ramp"
    end
    if highest > over
      let over = highest
      set overname = "$name at $ramp"
    end
  end
end

if missing = 0
  echo "lowest $lowname, highest above VDD $overname"
  let low_mv = low*1e3
  let over_mv = over*1e3
  echo "low_mv = $&low_mv"
  echo "over_mv = $&over_mv"
end
.endc
.end
