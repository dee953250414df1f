* A second run of the header's disable arc at one grid point
* The test adds the kit's models, the tt corner and the extracted netlist with
* benchDeck. SLEEP rises with a 0.122 ns slew from 20% to 80%, and VVPWR falls
* into 8.8 fF and the stated 10 kOhm pull-down. Delay and slew are measured at
* 50%, 20% and 80% of the 1.8 V supply, as the Liberty's thresholds are.
xdut sleep vgnd vnb vpb vpwr vvpwr sumplace__header_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
* a 0.122 ns slew from 20% to 80% is a 0.20333 ns straight ramp
vsleep sleep 0 pwl(0 0 2n 0 2.20333n 1.8)
cload vvpwr 0 8.8f
rpull vvpwr 0 10k
.option noinit method=gear reltol=1e-4 abstol=1e-12
.control
set num_threads=1
tran 1p 4n 0 2p
meas tran start_v find v(vvpwr) at=1.9n
meas tran disable_delay trig v(sleep) val=0.9 rise=1 targ v(vvpwr) val=0.9 fall=1
meas tran disable_slew trig v(vvpwr) val=1.44 fall=1 targ v(vvpwr) val=0.36 fall=1
meas tran end_v find v(vvpwr) at=4n
echo "disable start_v $&start_v"
echo "disable delay $&disable_delay"
echo "disable slew $&disable_slew"
echo "disable end_v $&end_v"
quit
.endc
.end
