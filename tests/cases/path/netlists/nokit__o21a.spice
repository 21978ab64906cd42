* nokit__o21a, ports only
.subckt nokit__o21a A1 A2 B1 VGND VNB VPB VPWR X
.ends
