* Inverting multiplexer of two transmission gates, with one pass NMOS as
* nfet_01v8_lvt and the output inverter's PMOS as pfet_01v8, a small cell for
* the generator's tests
.subckt sumplace__testflavours_1 A B S VGND VNB VPB VPWR Y
XMN_S sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_S sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMN_A m S A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP_A m sb A VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMN_B m sb B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_B m S B VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMN_Y Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_Y Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
.ends
