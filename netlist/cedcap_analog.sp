* cedcap analog part: bias, mid-supply buffers, OTA1, OTA2, core, switches, trim DAC, comparator

* The loop bench breaks OTA1's loop at O1 and at OUT, so OTA1's and OTA2's outputs are pins of
* their own here. cedcap_analog ties each to its net.
.subckt cedcap_blocks VDD VSS IBIAS PORT CAL RES STB HALF D7 D6 D5 D4 D3 D2 D1 D0 CMP RST DONE
+ VMID VRST X SENSE OTA1_OUT O1 OTA2_OUT OUT
xbias VDD VSS IBIAS IB_OTA1 IB_OTA2 IB_VMID IB_DAC bias
xvmid VDD VSS IB_VMID DONE QUIET VMID VRST vmid
xota1 VDD VSS IB_OTA1 QUIET X OTA1_OUT ota1
xota2 VDD VSS IB_OTA2 O1 X OTA2_OUT ota2
xcore PORT CT X O1 SENSE REF VSS core
xsw VDD VSS VMID VRST CAL RES PORT CT X O1 OUT SENSE REF sw
xdac VDD VSS IB_DAC D7 D6 D5 D4 D3 D2 D1 D0 HALF RST OUT dac
xcomp VDD VSS SENSE REF STB CMP comp

* estimated wire loads
cwport PORT VSS 50f
cwct CT VSS 30f
cwx X VSS 30f
cwo1 O1 VSS 30f
cwout OUT VSS 30f
cwquiet QUIET VSS 20f
cwvmid VMID VSS 50f
cwvrst VRST VSS 50f
cwsense SENSE VSS 20f
cwref REF VSS 20f
.ends cedcap_blocks

.subckt cedcap_analog VDD VSS IBIAS PORT CAL RES STB HALF D7 D6 D5 D4 D3 D2 D1 D0 CMP RST DONE
xblocks VDD VSS IBIAS PORT CAL RES STB HALF D7 D6 D5 D4 D3 D2 D1 D0 CMP RST DONE
+ VMID VRST X SENSE O1 O1 OUT OUT cedcap_blocks
.ends cedcap_analog
