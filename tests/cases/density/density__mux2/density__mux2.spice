* Two-input multiplexer, X = S ? A1 : A0, with the topology of sky130_fd_sc_hd__mux2_1.
* An AND-OR-invert of the data and select drives xb, and an inverter gives X.
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__mux2 A0 A1 S VGND VNB VPB VPWR X
* select inverter
XMN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* selection, pull-down: (sb series A0) parallel (S series A1), rail side first
XMN2 xb A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 xb A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* selection, pull-up: (S series A0) parallel (sb series A1), rail side first
XMP2 xb A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 p0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 xb A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 p1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN6 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP6 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
