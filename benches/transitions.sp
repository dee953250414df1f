* Transition bench: one full adder taken through every ordered pair of input states
* benches/transitions.py adds the models, the netlist and the paper bench's input
* drivers below this title, and writes the adder and the sources in.

.option klu

* The adder under test of benches/paper.sp, with its input drivers and 10 fF
* loads, goes in below the sources. Each state lasts long enough for any output
* to settle, and the outputs are read at its end.
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

SOURCES

ADDER

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The step is capped at 200 ps, twenty times the paper bench's cap, since this
* bench reads settled levels and not delays.
tran 10p STOP 0 200p
wrdata transitions.txt v(a_source) v(b_source) v(cin_source) v(a) v(b) v(cin) v(cout) v(sum)
.endc
.end
