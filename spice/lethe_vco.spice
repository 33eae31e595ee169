* leaf netlists come from the including deck

.subckt lethe_vco vdd vss vctrl ib_ring en band[2] band[1] band[0] ph0 ph1 ph2

xring vdd vss vctrl ib_ring en s0 s1 s2 ph0 ph1 ph2 lethe_ring

* one bank on every stage node
xbank0 vdd vss s0 band[2] band[1] band[0] lethe_bank
xbank1 vdd vss s1 band[2] band[1] band[0] lethe_bank
xbank2 vdd vss s2 band[2] band[1] band[0] lethe_bank

* stage wiring until the new ring is drawn: an earlier drawn ring's nodes carried 24 fF each and
* coupled by about 1.75 fF to each other node
cw_s0 s0 vss 24f
cw_s1 s1 vss 24f
cw_s2 s2 vss 24f
cc_s01 s0 s1 1.75f
cc_s12 s1 s2 1.75f
cc_s20 s2 s0 1.75f

.ends lethe_vco
