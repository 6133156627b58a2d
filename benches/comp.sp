StrongARM comparator decisions, delay and offset
.param half={vdd/2}
Vdd vdd 0 PWL(0 0 1u {vdd})

* 10 MHz clock through a stdcell buffer
Vck ckin 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rck ckin ckr 100
xck clk ckr vdd 0 sg13g2_buf_1

* inputs through 1 kohm
* -2 mV until the cases, then +2 mV, -2 mV and four rail cases, each held for one decision,
* then a ramp from -15 mV to +15 mV that moves 0.5 mV each clock cycle for the offset
Vinp inps 0 PWL(0 0 1u {half-1m} 1520n {half-1m} 1521n {half+1m} 1620n {half+1m} 1621n {half-1m}
+ 1720n {half-1m} 1721n {vdd} 1820n {vdd} 1821n {half} 1920n {half} 1921n {half} 2020n {half} 2021n 0
+ 2120n 0 2121n {half-7.5m} 2200n {half-7.5m} 8200n {half+7.5m})
Vinn inns 0 PWL(0 0 1u {half+1m} 1520n {half+1m} 1521n {half-1m} 1620n {half-1m} 1621n {half+1m}
+ 1720n {half+1m} 1721n {half} 1820n {half} 1821n {vdd} 1920n {vdd} 1921n 0 2020n 0 2021n {half}
+ 2120n {half} 2121n {half+7.5m} 2200n {half+7.5m} 8200n {half-7.5m})
Rinp inps inp 1k
Rinn inns inn 1k
xdut vdd 0 inp inn clk out comp

* stdcell load and wire
xload x out vdd 0 sg13g2_buf_1
Cwire out 0 20f

.save v(clk) v(out) v(vdd) v(inp) v(inn)

.control
tran 0.1n 8.3u
meas tran vsup find v(vdd) at=1.5u
let v50 = vsup/2
let v90 = 0.9*vsup
let v10 = 0.1*vsup

* cases at the clock edges from 1550 ns, each sampled just before the next edge,
* delay taken where OUT changes
let expect = vector(6)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let errors = 0
let delay = 0
let k = 0
while k < 6
  let tedge = 1540n + k*100n
  let tsample = 1645n + k*100n
  meas tran vb find v(out) at=$&tedge
  meas tran vo find v(out) at=$&tsample
  if (vo > v50) ne expect[k]
    let errors = errors + 1
  end
  if ((vo > v50) eq expect[k]) and ((vb > v50) ne (vo > v50))
    if expect[k] = 1
      meas tran dk trig v(clk) val=$&v50 rise=1 td=$&tedge targ v(out) val=$&v90 rise=1 td=$&tedge
    else
      meas tran dk trig v(clk) val=$&v50 rise=1 td=$&tedge targ v(out) val=$&v10 fall=1 td=$&tedge
    end
    if dk > delay
      let delay = dk
    end
  end
  let k = k + 1
end

* offset from the decisions on the ramp, each sampled before the next edge
let dif = v(inp) - v(inn)
* an offset outside the ramp reads as its end and counts as an error
let offset_mv = 15
let found = 0
let j = 0
while j < 60
  let tedge = 2250n + j*100n
  let tsample = 2345n + j*100n
  meas tran dj find dif at=$&tedge
  meas tran vo find v(out) at=$&tsample
  if (vo > v50) and (found = 0)
    let offset_mv = dj*1e3 - 0.25
    let found = 1
  end
  let j = j + 1
end
if (found = 0) or (offset_mv < -14.9)
  let errors = errors + 1
end

let delay_ns = delay*1e9
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
