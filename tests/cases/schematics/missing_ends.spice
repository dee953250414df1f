* A subcircuit that is never closed
.subckt missing_ends A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
