* HOOT ring oscillator

.subckt hoot_ring vbn vbp fast fast_b hold hold_b tap vdd vss

* stages
* While en is low, hold pulls the even nodes low and hold_b the odd nodes high, so the ring
* stops with its single edge at stage 0 (n16 and n0 both low) and restarts from there.
xs0 n16 n0 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs1 n0 n1 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs2 n1 n2 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs3 n2 n3 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs4 n3 n4 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs5 n4 n5 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs6 n5 n6 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs7 n6 n7 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs8 n7 n8 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs9 n8 n9 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs10 n9 n10 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs11 n10 n11 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs12 n11 n12 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs13 n12 n13 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs14 n13 n14 vbn vbp fast fast_b hold vdd vdd vss hoot_stage
xs15 n14 n15 vbn vbp fast fast_b vss hold_b vdd vss hoot_stage
xs16 n15 n16 vbn vbp fast fast_b hold vdd vdd vss hoot_stage

* tap buffer
xtap n16 tap vdd vss hoot_buf

.ends hoot_ring
