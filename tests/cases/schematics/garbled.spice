* A device line with a parameter that is not name=value
.subckt garbled A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l
.ends
