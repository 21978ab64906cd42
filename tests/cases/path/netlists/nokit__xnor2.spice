* nokit__xnor2, ports only
.subckt nokit__xnor2 A B VGND VNB VPB VPWR Y
.ends
