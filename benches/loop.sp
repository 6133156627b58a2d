* OTA1 loop through the core, R and Cf, OTA2 and the port: Tian probe at O1
* The blocks are wired as in cedcap_analog, with the probe between OTA1's output and O1.

.param rsource=1k cport=1f calmode=0 vac=1 iac=0

* supplies and bias
Vdd vdd 0 DC {vdd}
Vbench vbench 0 DC {vdd}
Ibias vbench ibias DC 10u
Ribias vbench ibias 10Meg

* logic held at code 128, sense and reference nodes at VRST, in normal or calibration mode
Ecalin calin 0 vdd 0 {calmode}
xbcal cal calin vdd 0 sg13g2_buf_1
xbres res vdd vdd 0 sg13g2_buf_1
xbstb stb 0 vdd 0 sg13g2_buf_1
xbhalf half calin vdd 0 sg13g2_buf_1
xbd7 d7 vdd vdd 0 sg13g2_buf_1
xbd6 d6 0 vdd 0 sg13g2_buf_1
xbd5 d5 0 vdd 0 sg13g2_buf_1
xbd4 d4 0 vdd 0 sg13g2_buf_1
xbd3 d3 0 vdd 0 sg13g2_buf_1
xbd2 d2 0 vdd 0 sg13g2_buf_1
xbd1 d1 0 vdd 0 sg13g2_buf_1
xbd0 d0 0 vdd 0 sg13g2_buf_1

* port: the external loop holds it at mid-supply at DC, the source resistance sets it at AC,
* and cport stands for the driving stage, the next stage's input and wiring
Vport src 0 DC {vdd/2}
Lbias src port 1G
Rsource src port {rsource}
Cport port 0 {cport}

* blocks
xbias vdd 0 ibias ib_ota1 ib_ota2 ib_vmid ib_dac bias
xvmid vdd 0 ib_vmid vmid vrst vmid
xota1 vdd 0 ib_ota1 vmid x o1a ota1
Vinj o1a o1 DC 0 AC {vac}
Iinj 0 o1a DC 0 AC {iac}
xota2 vdd 0 ib_ota2 o1 x out ota2
xcore ct x o1 sense ref 0 core
xsw vdd 0 vmid vrst cal res port ct x o1 out sense ref sw
xdac vdd 0 ib_dac d7 d6 d5 d4 d3 d2 d1 d0 half out dac
xcomp vdd 0 sense ref stb cmp comp
xbcmp cmpo cmp vdd 0 sg13g2_buf_1

* estimated wire loads, as in cedcap_analog
cwport port 0 50f
cwct ct 0 30f
cwx x 0 30f
cwo1 o1 0 30f
cwout out 0 30f
cwvmid vmid 0 50f
cwvrst vrst 0 50f
cwsense sense 0 20f
cwref ref 0 20f

.control
set names = ( r1k r10k current r1k_c2p r10k_c2p current_c2p calibration )
set rvalues = ( 1k 10k 1T 1k 10k 1T 1T )
set cvalues = ( 1f 1f 1f 2p 2p 2p 1f )
set modes = ( 0 0 0 0 0 0 1 )
foreach case 1 2 3 4 5 6 7
  alterparam rsource = $rvalues[$case]
  alterparam cport = $cvalues[$case]
  alterparam calmode = $modes[$case]
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 100 1k 2G
  wrdata loop_{$names[$case]}_v.txt v(o1a) i(vinj)
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 100 1k 2G
  wrdata loop_{$names[$case]}_i.txt v(o1a) i(vinj)
  destroy all
end
.endc
