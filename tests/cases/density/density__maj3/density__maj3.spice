* Three-input majority with the topology of sky130_fd_sc_hd__maj3_1.
* Three two-device stacks in each row drive xb, and an inverter gives X.
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__maj3 A B C VGND VNB VPB VPWR X
* vote, pull-down: A series B, A series C, C series B, rail side first
XMN1 xb B nab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 nab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 xb C nac VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nac A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 xb B nbc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 nbc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* vote, pull-up: the same three stacks
XMP1 xb B pab VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 pab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 xb C pac VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 pac A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 xb B pbc VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 pbc C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN7 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP7 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
