* Three-input NAND with the topology of sky130_fd_sc_hd__nand3_1.
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__nand3 A B C VGND VNB VPB VPWR Y
* pull-down, C series B series A, rail side first
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* pull-up, A parallel B parallel C
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
