* Inverter with the topology of sky130_fd_sc_hd__inv_1.
* Widths are the kit's capped at the table range, so no device is wider than the kit's.
.subckt density__inv A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
.ends
