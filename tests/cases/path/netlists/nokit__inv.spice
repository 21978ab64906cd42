* nokit__inv, ports only
.subckt nokit__inv A VGND VNB VPB VPWR Y
.ends
