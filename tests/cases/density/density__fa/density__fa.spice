* Full adder with the mirror topology of sky130_fd_sc_hd__fa_1.
* The carry stage drives coutb, the sum stage drives sumb from coutb, and two inverters give COUT and SUM.
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__fa A B CIN VGND VNB VPB VPWR COUT SUM
* carry stage, pull-down: A series B, or (A parallel B) series CIN, rail side first
XMN1 coutb B nc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 nc1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 coutb CIN nc2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry stage, pull-up: the mirror of the pull-down
XMP1 coutb B pc1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 pc1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 coutb CIN pc2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 pc2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* sum stage, pull-down: (A parallel B parallel CIN) series coutb, or A series B series CIN, rail side first
XMN6 ns1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 ns1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 ns1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 sumb coutb ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 sumb CIN ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 ns2 B ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 ns3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum stage, pull-up: the mirror of the pull-down
XMP6 ps1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 ps1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 ps1 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP9 sumb coutb ps1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 sumb CIN ps2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 ps2 B ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP12 ps3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
XMN13 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP13 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XMN14 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP14 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
