* One bare finger of the header switch, for the switch bench's second methods
* The header is header_w of pfet_01v8_hvt drawn as fingers of finger_w, each
* with its half of a 0.30 um shared diffusion. The test adds the kit's models
* and the corner with benchDeck, and no netlist. Every finger is taken to carry
* an equal share of the load, so the droop is the drop across one finger at
* load x finger_w / header_w. The leakage is header_w times what an off finger
* draws per micron from the source and the n-well with VDD across it.
.param header_w=10.725 finger_w=0.975 load=100u
.csparam finger_current={load * finger_w / header_w}
.csparam width={finger_w}
.csparam supply={vdd}

* On, its drain held below the source by vdrop
xon drain_on gate_on source_on well_on sky130_fd_pr__pfet_01v8_hvt w={finger_w} l=0.15 ad=0.14625 pd=1.275 as=0.14625 ps=1.275
vsource_on source_on 0 {vdd}
vwell_on well_on 0 {vdd}
vgate_on gate_on 0 0
vdrop source_on drain_on 0

* Off, its drain at VGND
xoff drain_off gate_off source_off well_off sky130_fd_pr__pfet_01v8_hvt w={finger_w} l=0.15 ad=0.14625 pd=1.275 as=0.14625 ps=1.275
vsource_off source_off 0 {vdd}
vwell_off well_off 0 {vdd}
vgate_off gate_off 0 {vdd}
vdrain_off drain_off 0 0

* At the default gmin of 1 pS each junction would pass about 1.8 pA, as much
* as the finger leaks.
.option gmin=1e-15

.control
set num_threads=1

* Drop across the on finger at its share of the load
dc vdrop 0 0.3 0.5m
let current = -i(vdrop)
meas dc drop when current=$&finger_current
let finger_drop_mv = drop * 1e3
echo "finger_drop_mv = $&finger_drop_mv"

* Off current per micron. The off finger sees none of the sweep, so its first point serves.
let off_current = -(i(vsource_off) + i(vwell_off))
let off_current_pa_per_um = off_current[0] / width * 1e12
echo "off_current_pa_per_um = $&off_current_pa_per_um"
.endc
.end
