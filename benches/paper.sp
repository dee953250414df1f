* Paper bench: one full adder in the paper's test environment, all 27 input patterns
* benches/paper.py adds the models and the netlist below this title, names the
* adder under test and lists the outputs that each pattern writes.

* KLU halves the run time on the extracted RC netlists and gives the same figures.
.option klu

* Each input comes from an ideal source through two inverters of the sizing
* rule (benches/paper_drivers.sp), and each output drives 10 fF. The inverters
* share the cell's supply, so vpwr's current is the power of the cell and its
* six inverters together.
.param edge=0.25n
.csparam supply={vdd}
.csparam edge_time={edge}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* The loop sets each source's period. Every source starts low and rises at
* time 0, so the edges of all three line up on the 5 ns grid.
va a_source 0 pulse(0 {vdd} 0 {edge} {edge} {5n - edge} 10n)
vb b_source 0 pulse(0 {vdd} 0 {edge} {edge} {5n - edge} 10n)
vcin cin_source 0 pulse(0 {vdd} 0 {edge} {edge} {5n - edge} 10n)

* Adder under test
* For a chain, benches/paper.py puts benches/paper_chain.sp in place of the
* lines up to the end of this block.
xa_driver a_source a vpwr vgnd paper_driver
xb_driver b_source b vpwr vgnd paper_driver
xcin_driver cin_source cin vpwr vgnd paper_driver

xdut a b cin vgnd vgnd vpwr vpwr cout sum CELL
ccout cout 0 10f
csum sum 0 10f
* End of the adder under test

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* One 40 ns pattern for each assignment of 100, 50 and 25 MHz to A, B and CIN.
* A pulse's width leaves out its edges, so its 50% points lie half a period apart.
foreach a_mhz 100 50 25
  foreach b_mhz 100 50 25
    foreach cin_mhz 100 50 25
      let period = 1u / $a_mhz
      let width = period / 2 - edge_time
      alter @va[pulse] = [ 0 $&supply 0 $&edge_time $&edge_time $&width $&period ]
      let period = 1u / $b_mhz
      let width = period / 2 - edge_time
      alter @vb[pulse] = [ 0 $&supply 0 $&edge_time $&edge_time $&width $&period ]
      let period = 1u / $cin_mhz
      let width = period / 2 - edge_time
      alter @vcin[pulse] = [ 0 $&supply 0 $&edge_time $&edge_time $&width $&period ]

      * A 20 ps step cap moves no delay by more than 10 ps from a 5 ps cap, in a quarter of the time.
      tran 1p 40n 0 20p
      meas tran supply_current avg i(vpwr) from=0 to=40n
      let power = -supply_current * supply
      echo "power a{$a_mhz}_b{$b_mhz}_cin{$cin_mhz} = $&power"
      wrdata a{$a_mhz}_b{$b_mhz}_cin{$cin_mhz}.txt v(a_source) v(b_source) v(cin_source) v(a) v(b) v(cin) OUTPUTS
    end
  end
end
.endc
.end
