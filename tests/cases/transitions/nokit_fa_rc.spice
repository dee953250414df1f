* A made-up adder whose SUM is A through 1 Mohm, into the bench's 10 fF, and
* whose COUT is B. With tau = 10 ns, SUM crosses 50% 6.93 ns after A does.
.subckt nokit_fa_rc A B CIN VGND VNB VPB VPWR COUT SUM
rsum A SUM 1meg
rcout B COUT 1
.ends
