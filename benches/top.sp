* cedcap whole circuit: calibrates, then 20 mV at 100 kHz on the port
.include netlist/cedcap.sp

* supplies, bias, clock and reset
Vdd vdd 0 PWL(0 0 1u {vdd})
Vbench vbench 0 PWL(0 0 1u {vdd})
Ibias vbench ibias 10u
Ribias vbench ibias 10Meg
Vclk clksrc 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clksrc clk 100
Vrst rstsrc 0 PWL(0 0 1u {vdd} 4u {vdd} 4.001u 0)
Rrst rstsrc rst 100

* port driven through 1 kohm by the loop's bias, which comes up with the supply, and 20 mV at 100 kHz
Vport bias 0 PWL(0 0 1u {vdd/2})
Vsignal src bias SIN(0 20m 100k)
Rsource src psense 1k
Vsense psense port 0

xdut vdd 0 ibias clk rst port done cedcap
xload doneo done vdd 0 sg13g2_buf_1

.save v(port) i(vsense) v(done) v(rst)
.control
* XSPICE devices make ngspice lower trtol to 1 for the whole circuit. The kit's models need
* reltol=1e-4 for Newton convergence, but the time step needs no more than ngspice's default
* truncation-error control (reltol 1e-3 at trtol 7), which trtol 70 gives back at reltol 1e-4.
set xtrtol=70
* At steps of up to 20 ns, 5 of the cal bench's 33 runs stopped with "timestep too small" while
* the blocks start up from the supply ramp, as they do here. A 5 ns limit takes about 30% more
* time points here, where the clock runs through the whole record.
tran 5n 52.5u 0 5n
wrdata top.txt v(rst) v(done) v(port) i(vsense)
.endc
