* OTA1 loop through the core, R and Cf, OTA2 and the port: Tian probes at O1 and at OUT
.include netlist/cedcap_analog.sp

.param rsource=1k cport=1f calmode=0
.param vac_o1=0 iac_o1=0 vac_out=0 iac_out=0

* supplies and bias
Vdd vdd 0 DC {vdd}
Vbench vbench 0 DC {vdd}
Ibias vbench ibias DC 10u
Ribias vbench ibias 10Meg

.include held_logic.inc

* port: the external loop holds it at mid-supply at DC, the source resistance sets it at AC,
* and cport stands for the driving stage, the next stage's input and wiring
Vport src 0 DC {vdd/2}
Lbias src port 1G
Rsource src port {rsource}
Cport port 0 {cport}

* probes between OTA1's output and O1, and between OTA2's output and OUT
xblocks vdd 0 ibias port cal res stb half d7 d6 d5 d4 d3 d2 d1 d0 cmp rst done
+ vmid vrst x sense ota1_out o1 ota2_out out cedcap_blocks
Vprobe_o1 ota1_out o1 DC 0 AC {vac_o1}
Iprobe_o1 0 ota1_out DC 0 AC {iac_o1}
Vprobe_out ota2_out out DC 0 AC {vac_out}
Iprobe_out 0 ota2_out DC 0 AC {iac_out}

.control
set names = ( r1k r10k current r1k_c2p r10k_c2p current_c2p calibration )
set rvalues = ( 1k 10k 1T 1k 10k 1T 1T )
set cvalues = ( 1f 1f 1f 2p 2p 2p 1f )
set modes = ( 0 0 0 0 0 0 1 )
foreach case 1 2 3 4 5 6 7
  alterparam rsource = $rvalues[$case]
  alterparam cport = $cvalues[$case]
  alterparam calmode = $modes[$case]
  set drives = ( ota1_out ota2_out )
  set probes = ( o1 out )
  foreach side 1 2
    set probe = $probes[$side]
    foreach kind v i
      alterparam vac_o1 = 0
      alterparam iac_o1 = 0
      alterparam vac_out = 0
      alterparam iac_out = 0
      alterparam {$kind}ac_{$probe} = 1
      reset
      ac dec 100 1k 2G
      wrdata loop_{$names[$case]}_{$probe}_{$kind}.txt v($drives[$side]) i(vprobe_{$probe})
      destroy all
    end
  end
end
.endc
