* SS16T full adder, 16 transistors.
* One XOR drives h = B xor CIN. Two multiplexers selected by h drive the
* inverted outputs, coutb = h ? ab : cinb and sumb = h ? A : ab, and two
* inverters give COUT and SUM. doc/topologies.rst gives the source of every device.
.subckt sumplace__fa_ss16t_1 A B CIN VGND VNB VPB VPWR COUT SUM
* XOR, CIN inverter
XMN_CIN_INV cinb CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_CIN_INV cinb CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* XOR, B to h while CIN is low
XMN_XOR_PASS h cinb B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_XOR_PASS h CIN B VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* XOR, inverse of B to h while CIN is high
* The pair is an inverter of B supplied from CIN and cinb. While CIN is low
* it passes only the level that the transmission gate already drives.
XMN_XOR_INV h B cinb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_XOR_INV h B CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
* A inverter
XMN_A_INV ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP_A_INV ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
* The pass-device study sets four flavours (doc/sizing.rst): both multiplexer
* PMOS and the COUT inverter's PMOS as pfet_01v8, and the sum multiplexer's
* NMOS as nfet_01v8_lvt. With fewer, the drawn cell's COUT or SUM stayed more
* than 10% from a rail at ss.
* carry multiplexer, coutb = h ? ab : cinb
XMN_COUT_MUX coutb h ab VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP_COUT_MUX coutb h cinb VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
* sum multiplexer, sumb = h ? A : ab
XMN_SUM_MUX sumb h A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP_SUM_MUX sumb h ab VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
* output inverters
XMN_COUT_INV COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_COUT_INV COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
XMN_SUM_INV SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_SUM_INV SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
.ends
