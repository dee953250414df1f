* The header switch with its channel in two halves joined by a wire resistor
* whose value is lost. ngspice 45 drops the resistor with a warning and runs
* on, so only the first half drives VVPWR.
.subckt sumplace__header_1 SLEEP VGND VNB VPB VPWR VVPWR
XMP1 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=5.36 l=0.15
XMP2 VVPWR__t1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=5.365 l=0.15
Rw0 VVPWR__t1 VVPWR
.ends
