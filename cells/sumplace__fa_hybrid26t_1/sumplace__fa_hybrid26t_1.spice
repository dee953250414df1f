* Hybrid full adder, 26 transistors.
* A full-swing XOR-XNOR module drives h = A xor B and hb = A xnor B, two
* transmission gates select CIN or its complement into sumb, and the carry
* stage of the mirror adder drives coutb. Two inverters give COUT and SUM.
* doc/topologies.rst gives the source of every device.
.subckt sumplace__fa_hybrid26t_1 A B CIN VGND VNB VPB VPWR COUT SUM
* XOR-XNOR module, pass devices
XMP1 h A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMP2 h B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* XMN1 and XMN2 are nfet_01v8_lvt, so that they pull hb down against XMP3
* with margin under mismatch when A xor B rises (doc/sizing.rst).
* The placement follows the order of these lines, and with XMN1 first it left
* no spot on B where the block's router could land a via, so XMN2 comes first.
XMN2 hb B A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 hb A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* XOR-XNOR module, feedback
* Without these two, A = B = 1 leaves h floating and hb a threshold below VPWR,
* and A = B = 0 leaves hb floating and h a threshold above ground.
* XMP3 is pfet_01v8: as pfet_01v8_hvt it charged hb so slowly at ss that the
* drawn cell gave wrong sums (doc/sizing.rst).
XMN3 h hb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 hb h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
* sum stage, CIN inverter
XMN4 cinb CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP4 cinb CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
* sum stage, CIN to sumb while h is high
XMN5 sumb h CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 sumb hb CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* sum stage, cinb to sumb while h is low
XMN6 sumb hb cinb VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP6 sumb h cinb VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
* carry stage, pull-down: A series B, or CIN series (A parallel B)
XMN7 coutb A nc1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN8 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN9 coutb CIN nc2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN10 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN11 nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* carry stage, pull-up: the mirror of the pull-down
XMP7 coutb A pc1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
XMP8 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
XMP9 coutb CIN pc2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
XMP10 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
XMP11 pc2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
* output inverters
XMN12 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMN13 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
.ends
