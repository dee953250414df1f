* A divider whose extracted netlist has lost the value of one resistor
* ngspice 45 drops Rw2 with a warning, runs to the end and prints about 0.9 V,
* where the netlist as drawn would give 0.6 V.
.subckt nokit_divider top middle bottom
Rw0 top middle__t0 1k
Rw1 middle__t0 middle 1
Rw2 middle bottom
Rw3 middle bottom 1k
.ends

vtop top 0 1.8
xdivider top middle 0 nokit_divider

.control
op
echo "middle_v = $&v(middle)"
.endc
.end
