* AND-OR-invert, Y = !((A1 & A2) | B1), with the topology of sky130_fd_sc_hd__a21oi_1.
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__a21oi A1 A2 B1 VGND VNB VPB VPWR Y
* pull-down, (A2 series A1) parallel B1, rail side first
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* pull-up, (A1 parallel A2) series B1, rail side first
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
