* Pass levels at ss, 100 C, 1.60 V: an nfet passing a 1 and a pfet_01v8_hvt passing a 0, each into an inverter
* Run: make pass-levels (it points the deck at the kit's models)
.lib KIT_MODELS ss
.temp 100
vdd vdd 0 1.6

* nfet passes a 1 into an inverter
xpass1 vdd vdd high 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xup1 out1 high vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
xdown1 out1 high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pfet_01v8_hvt passes a 0 into an inverter
xpass0 0 0 low vdd sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
xup0 out0 low vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
xdown0 out0 low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* leakage of the rest of a cell pulls each passed node back by 1 nA
ileak1 high 0 1n
ileak0 vdd low 1n

.control
op
echo "pass_one_v = $&v(high)"
echo "pass_zero_v = $&v(low)"
echo "inverter_of_one_v = $&v(out1)"
echo "inverter_of_zero_v = $&v(out0)"
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"
.endc
.end
