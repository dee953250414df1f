* A device of a model the generator does not draw
.subckt unknown_model A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.50
.ends
