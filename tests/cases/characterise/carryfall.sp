* A second run of SS16T's CIN-to-COUT fall at a grid point, from each side state
* The test adds the kit's models, the tt corner and the extracted netlist with
* benchDeck. CIN falls at 0.651 ns into 3.4 fF on each output, from the
* operating point with CIN high, with the characteriser's solver settings.
xdut a b cin vgnd vnb vpb vpwr cout sum sumplace__fa_ss16t_1
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
* a 0.651 ns slew from 20% to 80% is a 1.085 ns straight ramp
vcin cin 0 pwl(0 1.8 1n 1.8 2.085n 0)
va a 0 pwl(0 0 1 0)
vb b 0 pwl(0 1.8 1 1.8)
cload_cout cout 0 3.4f
cload_sum sum 0 3.4f
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10
.control
set num_threads=1
foreach side 1 2
  if $side = 2
    alter @va[pwl] = [ 0 1.8 1 1.8 ]
    alter @vb[pwl] = [ 0 0 1 0 ]
  end
  tran 5p 12.085n 0 1n
  meas tran fall_delay trig v(cin) val=0.9 fall=1 targ v(cout) val=0.9 fall=1
  meas tran fall_slew trig v(cout) val=1.44 fall=1 targ v(cout) val=0.36 fall=1
  echo "carryfall $side fall_delay $&fall_delay"
  echo "carryfall $side fall_slew $&fall_slew"
  destroy all
end
quit
.endc
.end
