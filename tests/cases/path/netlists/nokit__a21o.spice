* nokit__a21o, ports only
.subckt nokit__a21o A1 A2 B1 VGND VNB VPB VPWR X
.ends
