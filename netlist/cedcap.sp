* cedcap: analog part with its calibration logic
.include cedcap_analog.sp

.subckt cedcap VDD VSS IBIAS CLK RST PORT DONE

* inputs to the logic
xbclk CLKI CLK VDD VSS sg13g2_buf_1
xbrst RSTI RST VDD VSS sg13g2_buf_1
xbcmp CMPI CMP VDD VSS sg13g2_buf_1
aadc [CLKI RSTI CMPI] [dclk drst dcmp] cedcap_adc

* calibration logic
asar [dclk drst dcmp] [dcal dres dstb dhalf ddone dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] cedcap_sar
adac [dcal dres dstb dhalf ddone dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [lcal lres lstb lhalf ldone ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] cedcap_dac

* output drivers
xbcal CAL lcal VDD VSS sg13g2_buf_1
xbres RES lres VDD VSS sg13g2_buf_1
xbstb STB lstb VDD VSS sg13g2_buf_1
xbhalf HALF lhalf VDD VSS sg13g2_buf_1
xbd7 D7 ld7 VDD VSS sg13g2_buf_1
xbd6 D6 ld6 VDD VSS sg13g2_buf_1
xbd5 D5 ld5 VDD VSS sg13g2_buf_1
xbd4 D4 ld4 VDD VSS sg13g2_buf_1
xbd3 D3 ld3 VDD VSS sg13g2_buf_1
xbd2 D2 ld2 VDD VSS sg13g2_buf_1
xbd1 D1 ld1 VDD VSS sg13g2_buf_1
xbd0 D0 ld0 VDD VSS sg13g2_buf_1
xbdone DONE ldone VDD VSS sg13g2_buf_4
xbdonea DONEA ldone VDD VSS sg13g2_buf_1

xanalog VDD VSS IBIAS PORT CAL RES STB HALF D7 D6 D5 D4 D3 D2 D1 D0 CMP RSTI DONEA cedcap_analog

* estimated wire loads of the control nets
cwcal CAL VSS 40f
cwres RES VSS 30f
cwstb STB VSS 20f
cwhalf HALF VSS 10f
cwd7 D7 VSS 10f
cwd6 D6 VSS 10f
cwd5 D5 VSS 10f
cwd4 D4 VSS 10f
cwd3 D3 VSS 10f
cwd2 D2 VSS 10f
cwd1 D1 VSS 10f
cwd0 D0 VSS 10f
cwcmp CMP VSS 10f
cwdonea DONEA VSS 10f
cwrsti RSTI VSS 20f
.ends cedcap

* Bridges stand for the logic's own cell outputs and input stages, which the stdcell buffers
* around them make real. The threshold is mid-supply and the edges are those of a small gate.
.model cedcap_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model cedcap_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model cedcap_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=1e-12
