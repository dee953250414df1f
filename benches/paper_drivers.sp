* Input driver of the paper's test bench, two inverters of the sizing rule
.subckt paper_inverter in out vpwr vgnd
xup out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
xdown out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt paper_driver in out vpwr vgnd
xfirst in middle vpwr vgnd paper_inverter
xsecond middle out vpwr vgnd paper_inverter
.ends
