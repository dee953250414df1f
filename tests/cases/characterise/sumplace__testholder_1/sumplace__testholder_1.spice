* A header switch whose virtual rail holds: a bus keeper, an inverter of VVPWR
* driving a PMOS from VPWR back onto VVPWR, keeps the rail high once the switch
* is off, against the characteriser's pull resistor.
.subckt sumplace__testholder_1 SLEEP VGND VNB VPB VPWR VVPWR
XMP1 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=10.725 l=0.15
XMN_KEEP keep VVPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_KEEP keep VVPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
XMP_HOLD VVPWR keep VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.50 l=0.15
.ends
