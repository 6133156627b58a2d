ota2 follower headroom on the schematic, from the devices' own VDS and VDSAT

.param vd=0

Vdd vdd 0 dc {vdd}
Ibias vdd ib 10u
Rbias vdd ib 10Meg

* OTA1 output and the core's bottom plate, differential drive about VMID
Vo1 o1s 0 dc {vdd/2+vd/2}
Vx xs 0 dc {vdd/2-vd/2}
Ro1 o1s o1 1k
Rx xs x 1k

xdut vdd 0 ib o1 x out ota2

* port held at VDD/2
Rout out outs 100
Vout outs 0 dc {vdd/2}

.control
* 40 mV between O1 and X in both signs
set headroom = 10
foreach vdiff 0.04 -0.04
  alterparam vd=$vdiff
  reset
  op
  foreach dev mfollowa mcasfa msinka mfollowb mcasfb msinkb
    let margin = @n.xdut.x{$dev}.nsg13_lv_nmos[vds] - @n.xdut.x{$dev}.nsg13_lv_nmos[vdss]
    if margin < $headroom
      set headroom = "$&margin"
      set lowest = $dev
    end
  end
  foreach dev mloada mshunta mshuntcasca mloadb mshuntb mshuntcascb
    let margin = abs(@n.xdut.x{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdut.x{$dev}.nsg13_lv_pmos[vdss])
    if margin < $headroom
      set headroom = "$&margin"
      set lowest = $dev
    end
  end
end
let headroom_mv = $headroom * 1e3
echo "headroom_mv = $&headroom_mv"
echo "lowest headroom in $lowest"
.endc
.end
