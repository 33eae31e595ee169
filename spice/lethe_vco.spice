* leaf netlists come from the including deck

.subckt lethe_vco vdd vss vctrl ib_ring en band[2] band[1] band[0] ph0 ph1 ph2

xring vdd vss vctrl ib_ring en s0 s1 s2 ph0 ph1 ph2 lethe_ring

* one bank on every stage node
xbank0 vdd vss s0 band[2] band[1] band[0] lethe_bank
xbank1 vdd vss s1 band[2] band[1] band[0] lethe_bank
xbank2 vdd vss s2 band[2] band[1] band[0] lethe_bank

* the route from each stage node's track at the ring's edge to its bank's top plates, which the
* two drawn cells leave out: about 20 um of metal 3 and 4, the same for the three banks
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f

.ends lethe_vco
