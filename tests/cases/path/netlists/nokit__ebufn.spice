* nokit__ebufn, ports only
.subckt nokit__ebufn A TE_B VGND VNB VPB VPWR Z
.ends
