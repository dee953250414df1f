* On-resistance of the sleep switch's pfet_01v8_hvt with 80 mV across it, in ohm um of gate width
* Run by make switch-resistance, whose log must hold both figures and no error.
* One finger at the PMOS fold limit, of which the header draws eleven, and the schematic's one 10.725 um device,
* each with its gate at VGND.
.param across=0.08
.csparam drop={across}
vpwr vpwr 0 {vdd}
vrail_finger rail_finger 0 {vdd-across}
vrail_device rail_device 0 {vdd-across}
xfinger rail_finger 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
xdevice rail_device 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=10.725 l=0.15

.control
set num_threads=1
op
let finger_ohm_um = drop / i(vrail_finger) * 0.975
let device_ohm_um = drop / i(vrail_device) * 10.725
echo "finger_ohm_um = $&finger_ohm_um"
echo "device_ohm_um = $&device_ohm_um"
.endc
.end
