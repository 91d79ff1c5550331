* HOOT analog core

.subckt hoot_core vdd vss iref en tin ck test force1 force2 r1 r2 tin2 tin_b ck_b

* bias bank
xbias iref en vbn1 vbp1 vbn2 vbp2 vdd vss hoot_bias

* input and clock receivers
xbuf_tin tin tin_b vdd vss hoot_buf
xbuf_ck ck ck_b vdd vss hoot_buf

* ring state drivers
xdrive1 tin_b force1 test en fast1 fast1_b hold1 hold1_b vdd vss hoot_drive
xdrive2 tin2 force2 test en fast2 fast2_b hold2 hold2_b vdd vss hoot_drive

* matched ring pair
xrings vbn1 vbp1 fast1 fast1_b hold1 hold1_b r1 vbn2 vbp2 fast2 fast2_b hold2 hold2_b r2 vdd vss hoot_rings

* propagator
xqnp r1 tin_b en tin2 vdd vss hoot_qnp

* estimated wire loads between blocks
cw_tin_b tin_b vss 5f
cw_ck_b ck_b vss 5f
cw_tin2 tin2 vss 5f
cw_r1 r1 vss 5f
cw_r2 r2 vss 5f

.ends hoot_core
