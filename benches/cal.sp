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
* CLK is used only during calibration, so it runs from ten cycles before RST is released to seven
* cycles after the 330 that the calibration takes. Its edges set the time step, and a clock that
* ran through the whole record would take about a quarter more time. idd_ua then leaves out the
* clock input buffer, 0.13 uA at tt.
Vclk clksrc 0 PULSE(0 {vdd} 12.05u 1n 1n 49n 100n 347)
Rclk clksrc clk 100
* The quiet reference for X charges through its bypass after the ramp and pulls the port current
* for about 10 us at slow, so RST is held until the offset before trim has settled.
Vrst rstsrc 0 PWL(0 0 1u {vdd} 13u {vdd} 13.001u 0)
Rrst rstsrc rst 100

* port held at mid-supply through 1 kohm, and at a rail during calibration when pulled
Vport src 0 PWL(0 0 1u {vdd/2} 13.5u {vdd/2} 14u {vdd/2*(1+pull)} 44u {vdd/2*(1+pull)} 44.5u {vdd/2})
Rsource src psense 1k
Vsense psense port 0

xdut vdd 0 ibias clk rst port done cedcap
xload doneo done vdd 0 sg13g2_buf_1

.save v(port) i(vsense) v(done) v(rst) v(clk) i(vdd)
.control
* XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The kit's models need
* reltol=1e-4 for Newton convergence, but the time step needs no more than ngspice's default
* truncation-error control (reltol 1e-3 at trtol 7), which trtol 70 gives back at reltol 1e-4.
set xtrtol=70
* At steps of up to 20 ns, 5 of the 33 runs at the corners and the slow samples stopped with
* "timestep too small" while the blocks start up from the supply ramp. A 5 ns limit costs about
* 5% more time.
tran 5n 52.2u 0 5n
wrdata cal.txt v(rst) v(clk) v(done) i(vsense) i(vdd)
.endc
