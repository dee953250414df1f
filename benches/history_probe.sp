* History probe: one edge of the extracted CCMOS 28T after its operating point and after an earlier pulse, at ss
* Run: make history-probe, which adds the kit's models, the ss corner and build/extracted/sumplace__fa_ccmos28t_1.spice.
* A rises at 1 ns and again at 21.0333 ns, each time 10 ns after the level before it settled, with B low and CIN
* high, so COUT rises and SUM falls on both. The first rise starts from the operating point, as the first edge of
* every characterisation transient does; the second is where a train of ramps would put the next point. The
* sum stage's series nodes ns2 and ps3 have no path to a rail in this state, so they keep what the last edge left.
xdut a b cin vgnd vnb vpb vpwr cout sum sumplace__fa_ccmos28t_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.6
vvpwr vpwr 0 1.6
* a 0.01 ns slew from 20% to 80% is a 0.016667 ns straight ramp
va a 0 pwl(0 0 1n 0 1.016667n 1.6 11.016667n 1.6 11.033333n 0 21.033333n 0 21.05n 1.6 31.05n 1.6 31.066667n 0)
vb b 0 0
vcin cin 0 1.6
cload_cout cout 0 0.5f
cload_sum sum 0 0.5f
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10
.control
set num_threads=1
save v(a) v(cout) v(sum) v(xdut.ns2) v(xdut.ps3) i(vvpwr) i(vvpb) i(va)
tran 5p 41.066667n 0 1n
meas tran cout_rise_first trig v(a) val=0.8 rise=1 targ v(cout) val=0.8 rise=1
meas tran cout_rise_later trig v(a) val=0.8 rise=2 targ v(cout) val=0.8 rise=2
meas tran sum_fall_first trig v(a) val=0.8 rise=1 targ v(sum) val=0.8 fall=1
meas tran sum_fall_later trig v(a) val=0.8 rise=2 targ v(sum) val=0.8 fall=2
meas tran ns2_first find v(xdut.ns2) at=0.9n
meas tran ns2_later find v(xdut.ns2) at=20.9n
meas tran ps3_first find v(xdut.ps3) at=0.9n
meas tran ps3_later find v(xdut.ps3) at=20.9n
meas tran cout_slew_fine trig v(cout) val=0.32 rise=1 targ v(cout) val=1.28 rise=1
meas tran supply_charge_fine integ i(vvpwr) from=1n to=5n
meas tran input_charge_fine integ i(va) from=11.016667n to=21.033333n
print length(time)
destroy all

* the same run at the sign-off's coarse tolerance, trtol 0.5
option trtol=0.5
tran 5p 41.066667n 0 1n
meas tran cout_rise_coarse trig v(a) val=0.8 rise=1 targ v(cout) val=0.8 rise=1
meas tran cout_slew_coarse trig v(cout) val=0.32 rise=1 targ v(cout) val=1.28 rise=1
meas tran supply_charge_coarse integ i(vvpwr) from=1n to=5n
meas tran input_charge_coarse integ i(va) from=11.016667n to=21.033333n
print length(time)
quit
.endc
.end
