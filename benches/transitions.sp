* Transition bench: one full adder taken through every ordered pair of input states
* benches/transitions.py adds the models, the netlist and the paper bench's input
* drivers below this title, names the adder under test and writes the sources.

.option klu

* The inputs come through the paper bench's drivers and each output drives
* 10 fF, as in benches/paper.sp. Each state lasts long enough for any output
* to settle, and the outputs are read at its end.
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

SOURCES

xa_driver a_source a vpwr vgnd paper_driver
xb_driver b_source b vpwr vgnd paper_driver
xcin_driver cin_source cin vpwr vgnd paper_driver

xdut a b cin vgnd vgnd vpwr vpwr cout sum CELL
ccout cout 0 10f
csum sum 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The 200 ps step cap keeps each edge's ramp within a few steps. The bench
* reads settled levels, not delays.
tran 10p STOP 0 200p
wrdata transitions.txt v(a_source) v(b_source) v(cin_source) v(a) v(b) v(cin) v(cout) v(sum)
.endc
.end
