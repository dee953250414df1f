* A delay bench of two settings whose second measure fails
* The RC output crosses half the supply in the first run. In the second the
* resistor is a hundred times larger and the output does not cross within the
* run, so the measure fails, ngspice carries on, and the figure's print finds
* no vector in the second run's plot.
vin in 0 pwl(0 0 1n 0 1.3n 1.8)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran rc_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
let rc_rise_ns = rc_rise * 1e9
print rc_rise_ns
alter r1 = 100k
tran 10p 10n
meas tran rc_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
let rc_rise_ns = rc_rise * 1e9
print rc_rise_ns
.endc
.end
