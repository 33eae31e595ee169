* leaf netlists come from the including deck

.subckt lethe_vco vdd vss vctrl ib_ring en band[2] band[1] band[0] ph0 ph1 ph2

xring vdd vss vctrl ib_ring en s0 s1 s2 ph0 ph1 ph2 lethe_ring

* one bank on every stage node
xbank0 vdd vss s0 band[2] band[1] band[0] lethe_bank
xbank1 vdd vss s1 band[2] band[1] band[0] lethe_bank
xbank2 vdd vss s2 band[2] band[1] band[0] lethe_bank

* stage node wire, about 60 um of metal 1 and 2 from the stage to the next gate, its buffer and its bank
cw_s0 s0 vss 8f
cw_s1 s1 vss 8f
cw_s2 s2 vss 8f

* phase output wire from buffer to cell edge, the route to the loads is added above
cw_ph0 ph0 vss 3f
cw_ph1 ph1 vss 3f
cw_ph2 ph2 vss 3f

.ends lethe_vco
