* A placement case: the NMOS on B has no PMOS of its gate to share a column with
.subckt sumplace__testunshared_1 A B VGND VNB VPB VPWR Y
XMNA Y A nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB nb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
