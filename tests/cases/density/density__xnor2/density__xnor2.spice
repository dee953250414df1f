* Two-input XNOR with the topology of sky130_fd_sc_hd__xnor2_1.
* A NAND of A and B drives nab, and Y = !(nab & (A | B)).
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__xnor2 A B VGND VNB VPB VPWR Y
* input NAND
XMN1 nab B n1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP1 nab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP2 nab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
* output stage, pull-down: (A parallel B) series nab, rail side first
XMN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN5 Y nab n2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* output stage, pull-up: nab parallel (A series B), rail side first
XMP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP4 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP5 Y nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
