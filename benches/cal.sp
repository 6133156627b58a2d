* cedcap calibration from a supply ramp, offsets before and after trim
.include netlist/cedcap.sp

* pull = 1 or -1 holds the port at VDD or VSS while the logic calibrates, as an external
* loop that has run to a rail would
.param pull=0

* supplies, bias, clock and reset
Vdd vdd 0 PWL(0 0 1u {vdd})
Vbench vbench 0 PWL(0 0 1u {vdd})
Ibias vbench ibias 10u
Ribias vbench ibias 10Meg
Vclk clksrc 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clksrc clk 100
Vrst rstsrc 0 PWL(0 0 1u {vdd} 9u {vdd} 9.001u 0)
Rrst rstsrc rst 100

* port held at mid-supply through 1 kohm, and at a rail during calibration when pulled
Vport src 0 PWL(0 0 1u {vdd/2} 9.5u {vdd/2} 10u {vdd/2*(1+pull)} 40u {vdd/2*(1+pull)} 40.5u {vdd/2})
Rsource src psense 1k
Vsense psense port 0

xdut vdd 0 ibias clk rst port done cedcap
xload doneo done vdd 0 sg13g2_buf_1

.save v(port) i(vsense) v(done) v(rst) v(clk) i(vdd)
.control
tran 5n 48u 0 5n
wrdata cal.txt v(rst) v(clk) v(done) i(vsense) i(vdd)
.endc
