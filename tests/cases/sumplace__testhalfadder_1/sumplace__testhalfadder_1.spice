* Half adder in static CMOS. A NAND and its inverter give COUT, and an
* OR-AND-invert of A, B and the NAND gives the XNOR, whose inverter gives SUM.
* Every device is one finger.
.subckt sumplace__testhalfadder_1 A B COUT SUM VGND VNB VPB VPWR
* NAND of A and B
XMN1 nab A n1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP1 nab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMP2 nab B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* COUT inverter
XMN3 COUT nab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 COUT nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* XNOR, !((A | B) & nab)
XMN4 xn nab n2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN5 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN6 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP4 xn A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP5 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMP6 xn nab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* SUM inverter
XMN7 SUM xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 SUM xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
.ends
