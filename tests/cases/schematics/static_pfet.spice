* The test inverter with its PMOS as pfet_01v8, which a static device may not take
.subckt sumplace__testinv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
.ends
