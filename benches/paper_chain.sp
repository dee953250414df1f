* Four adders in a ripple chain, in place of the single adder of benches/paper.sp
* Each adder takes A and B through a driver of its own, so that every input pin
* has the drive and the load of the single-adder bench. The first adder's pins
* are a, b and cin, as in that bench, and benches/paper.py times every event
* from them. The chain adds 15 a + 15 b + cin, so a = 1, b = 0 and cin = 1
* ripple a carry through all four. The supply's power is that of the four
* adders and their eighteen inverters.
xa_driver a_source a vpwr vgnd paper_driver
xa1_driver a_source a1 vpwr vgnd paper_driver
xa2_driver a_source a2 vpwr vgnd paper_driver
xa3_driver a_source a3 vpwr vgnd paper_driver
xb_driver b_source b vpwr vgnd paper_driver
xb1_driver b_source b1 vpwr vgnd paper_driver
xb2_driver b_source b2 vpwr vgnd paper_driver
xb3_driver b_source b3 vpwr vgnd paper_driver
xcin_driver cin_source cin vpwr vgnd paper_driver

xadder0 a b cin vgnd vgnd vpwr vpwr carry1 sum0 CELL
xadder1 a1 b1 carry1 vgnd vgnd vpwr vpwr carry2 sum1 CELL
xadder2 a2 b2 carry2 vgnd vgnd vpwr vpwr carry3 sum2 CELL
xadder3 a3 b3 carry3 vgnd vgnd vpwr vpwr cout sum3 CELL

csum0 sum0 0 10f
csum1 sum1 0 10f
csum2 sum2 0 10f
csum3 sum3 0 10f
ccout cout 0 10f
