* Ripple carry through four extracted adders of each kind
* Each chain propagates: every stage has A and B apart, so the carry-in of the
* first stage reaches the carry-out and the sum of the last. The first carry-in
* is a straight ramp of 0.18 ns from 20% to 80%, and the last COUT and SUM
* each drive 2.3 fF: OpenSTA gives about these at the same pins of the routed
* block, where a kit buf_2 drives the carry-in and takes each output. Each
* delay runs from the carry-in's 50% to the output's 50%. Both settings of A
* and B run, each prints every delay straight from its own measure, and
* `sumplace compare-cascade` takes the slower setting's.

.param ramp=0.3n

* A = 1 and B = 0 at every stage; the second run swaps them.
va a 0 {vdd}
vb b 0 0
vin cin 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 61n {vdd} {61n+ramp} 0)
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

x28t0 a b cin    vgnd vgnd vpwr vpwr c28t0 s28t0 sumplace__fa_ccmos28t_1
x28t1 a b c28t0  vgnd vgnd vpwr vpwr c28t1 s28t1 sumplace__fa_ccmos28t_1
x28t2 a b c28t1  vgnd vgnd vpwr vpwr c28t2 s28t2 sumplace__fa_ccmos28t_1
x28t3 a b c28t2  vgnd vgnd vpwr vpwr c28t3 s28t3 sumplace__fa_ccmos28t_1
c28tc c28t3 0 2.3f
c28ts s28t3 0 2.3f

x26t0 a b cin    vgnd vgnd vpwr vpwr c26t0 s26t0 sumplace__fa_hybrid26t_1
x26t1 a b c26t0  vgnd vgnd vpwr vpwr c26t1 s26t1 sumplace__fa_hybrid26t_1
x26t2 a b c26t1  vgnd vgnd vpwr vpwr c26t2 s26t2 sumplace__fa_hybrid26t_1
x26t3 a b c26t2  vgnd vgnd vpwr vpwr c26t3 s26t3 sumplace__fa_hybrid26t_1
c26tc c26t3 0 2.3f
c26ts s26t3 0 2.3f

x16t0 a b cin    vgnd vgnd vpwr vpwr c16t0 s16t0 sumplace__fa_ss16t_1
x16t1 a b c16t0  vgnd vgnd vpwr vpwr c16t1 s16t1 sumplace__fa_ss16t_1
x16t2 a b c16t1  vgnd vgnd vpwr vpwr c16t2 s16t2 sumplace__fa_ss16t_1
x16t3 a b c16t2  vgnd vgnd vpwr vpwr c16t3 s16t3 sumplace__fa_ss16t_1
c16tc c16t3 0 2.3f
c16ts s16t3 0 2.3f

.control
set num_threads=1
tran 5p 121n 0 0.5n
meas tran supply find v(vpwr) at=1n
let middle = supply / 2
set supply = "$&supply"
set half = "$&middle"
meas tran ccmos28t_cout_rise trig v(cin) val=$half rise=1 targ v(c28t3) val=$half rise=1
let ccmos28t_cout_rise_ns = ccmos28t_cout_rise * 1e9
print ccmos28t_cout_rise_ns
meas tran ccmos28t_cout_fall trig v(cin) val=$half fall=1 targ v(c28t3) val=$half fall=1
let ccmos28t_cout_fall_ns = ccmos28t_cout_fall * 1e9
print ccmos28t_cout_fall_ns
meas tran ccmos28t_sum_fall trig v(cin) val=$half rise=1 targ v(s28t3) val=$half fall=1
let ccmos28t_sum_fall_ns = ccmos28t_sum_fall * 1e9
print ccmos28t_sum_fall_ns
meas tran ccmos28t_sum_rise trig v(cin) val=$half fall=1 targ v(s28t3) val=$half rise=1
let ccmos28t_sum_rise_ns = ccmos28t_sum_rise * 1e9
print ccmos28t_sum_rise_ns
meas tran hybrid26t_cout_rise trig v(cin) val=$half rise=1 targ v(c26t3) val=$half rise=1
let hybrid26t_cout_rise_ns = hybrid26t_cout_rise * 1e9
print hybrid26t_cout_rise_ns
meas tran hybrid26t_cout_fall trig v(cin) val=$half fall=1 targ v(c26t3) val=$half fall=1
let hybrid26t_cout_fall_ns = hybrid26t_cout_fall * 1e9
print hybrid26t_cout_fall_ns
meas tran hybrid26t_sum_fall trig v(cin) val=$half rise=1 targ v(s26t3) val=$half fall=1
let hybrid26t_sum_fall_ns = hybrid26t_sum_fall * 1e9
print hybrid26t_sum_fall_ns
meas tran hybrid26t_sum_rise trig v(cin) val=$half fall=1 targ v(s26t3) val=$half rise=1
let hybrid26t_sum_rise_ns = hybrid26t_sum_rise * 1e9
print hybrid26t_sum_rise_ns
meas tran ss16t_cout_rise trig v(cin) val=$half rise=1 targ v(c16t3) val=$half rise=1
let ss16t_cout_rise_ns = ss16t_cout_rise * 1e9
print ss16t_cout_rise_ns
meas tran ss16t_cout_fall trig v(cin) val=$half fall=1 targ v(c16t3) val=$half fall=1
let ss16t_cout_fall_ns = ss16t_cout_fall * 1e9
print ss16t_cout_fall_ns
meas tran ss16t_sum_fall trig v(cin) val=$half rise=1 targ v(s16t3) val=$half fall=1
let ss16t_sum_fall_ns = ss16t_sum_fall * 1e9
print ss16t_sum_fall_ns
meas tran ss16t_sum_rise trig v(cin) val=$half fall=1 targ v(s16t3) val=$half rise=1
let ss16t_sum_rise_ns = ss16t_sum_rise * 1e9
print ss16t_sum_rise_ns
alter va dc = 0
alter vb dc = $supply
tran 5p 121n 0 0.5n
meas tran ccmos28t_cout_rise trig v(cin) val=$half rise=1 targ v(c28t3) val=$half rise=1
let ccmos28t_cout_rise_ns = ccmos28t_cout_rise * 1e9
print ccmos28t_cout_rise_ns
meas tran ccmos28t_cout_fall trig v(cin) val=$half fall=1 targ v(c28t3) val=$half fall=1
let ccmos28t_cout_fall_ns = ccmos28t_cout_fall * 1e9
print ccmos28t_cout_fall_ns
meas tran ccmos28t_sum_fall trig v(cin) val=$half rise=1 targ v(s28t3) val=$half fall=1
let ccmos28t_sum_fall_ns = ccmos28t_sum_fall * 1e9
print ccmos28t_sum_fall_ns
meas tran ccmos28t_sum_rise trig v(cin) val=$half fall=1 targ v(s28t3) val=$half rise=1
let ccmos28t_sum_rise_ns = ccmos28t_sum_rise * 1e9
print ccmos28t_sum_rise_ns
meas tran hybrid26t_cout_rise trig v(cin) val=$half rise=1 targ v(c26t3) val=$half rise=1
let hybrid26t_cout_rise_ns = hybrid26t_cout_rise * 1e9
print hybrid26t_cout_rise_ns
meas tran hybrid26t_cout_fall trig v(cin) val=$half fall=1 targ v(c26t3) val=$half fall=1
let hybrid26t_cout_fall_ns = hybrid26t_cout_fall * 1e9
print hybrid26t_cout_fall_ns
meas tran hybrid26t_sum_fall trig v(cin) val=$half rise=1 targ v(s26t3) val=$half fall=1
let hybrid26t_sum_fall_ns = hybrid26t_sum_fall * 1e9
print hybrid26t_sum_fall_ns
meas tran hybrid26t_sum_rise trig v(cin) val=$half fall=1 targ v(s26t3) val=$half rise=1
let hybrid26t_sum_rise_ns = hybrid26t_sum_rise * 1e9
print hybrid26t_sum_rise_ns
meas tran ss16t_cout_rise trig v(cin) val=$half rise=1 targ v(c16t3) val=$half rise=1
let ss16t_cout_rise_ns = ss16t_cout_rise * 1e9
print ss16t_cout_rise_ns
meas tran ss16t_cout_fall trig v(cin) val=$half fall=1 targ v(c16t3) val=$half fall=1
let ss16t_cout_fall_ns = ss16t_cout_fall * 1e9
print ss16t_cout_fall_ns
meas tran ss16t_sum_fall trig v(cin) val=$half rise=1 targ v(s16t3) val=$half fall=1
let ss16t_sum_fall_ns = ss16t_sum_fall * 1e9
print ss16t_sum_fall_ns
meas tran ss16t_sum_rise trig v(cin) val=$half fall=1 targ v(s16t3) val=$half rise=1
let ss16t_sum_rise_ns = ss16t_sum_rise * 1e9
print ss16t_sum_rise_ns
.endc
.end
