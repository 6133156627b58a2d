.subckt cedcap_blocks VDD VSS PORT CT X OUT
cwport PORT VSS 50f
cwct CT VSS 30f
cwx X VSS 30f
.ends cedcap_blocks
