* A second run of the 28T's A-to-COUT arc at a point between the grid's points
* The test adds the kit's models, the tt corner with its supply and the
* extracted netlist with benchDeck, runs it at a 0.08 ns input slew into 5 fF,
* and compares each figure with the Liberty table interpolated there.
xdut a b cin vgnd vnb vpb vpwr cout sum sumplace__fa_ccmos28t_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
* a 0.08 ns slew from 20% to 80% is a 0.1333 ns straight ramp
va a 0 pwl(0 0 1n 0 1.13333n {vdd} 11n {vdd} 11.13333n 0)
vb b 0 {vdd}
vcin cin 0 0
cload_cout cout 0 5f
cload_sum sum 0 5f
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10
.csparam supply={vdd}
.control
set num_threads=1
let middle = supply * 0.5
let low = supply * 0.2
let high = supply * 0.8
foreach side 1 2
  if $side = 2
    alter vb = 0
    alter vcin = supply
  end
  tran 5p 21n 0 0.5n
  meas tran rise_delay trig v(a) val=$&middle rise=1 targ v(cout) val=$&middle rise=1
  meas tran fall_delay trig v(a) val=$&middle fall=1 targ v(cout) val=$&middle fall=1
  meas tran rise_slew trig v(cout) val=$&low rise=1 targ v(cout) val=$&high rise=1
  meas tran fall_slew trig v(cout) val=$&high fall=1 targ v(cout) val=$&low fall=1
  meas tran rise_charge integ i(va) from=1n to=11n
  echo "offgrid $side rise_delay $&rise_delay"
  echo "offgrid $side fall_delay $&fall_delay"
  echo "offgrid $side rise_slew $&rise_slew"
  echo "offgrid $side fall_slew $&fall_slew"
  echo "offgrid $side rise_charge $&rise_charge"
  destroy all
end
quit
.endc
.end
