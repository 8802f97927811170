* pair_n bench: input offset of the nfet matched pair at equal drain currents of 5 uA
Xdut d1 d2 g1 g2 s 0 matched_pair_n
Vsupply vdd 0 {vdd}

* Draw the common source to vss and hold g1 at vcm
Itail s 0 10u
Vgate g1 0 {vdd/2}

* Hold both drains at vdd, where the sources read the drain currents
Vdrain1 vdd d1 0
Vdrain2 vdd d2 0

* Steer g2 until the drain currents are equal: more current in M2 lowers its gate.
* The gain and the 0.5 V limit are those of the pair bench.
Bbalance g2 0 V = v(g1) + 0.5 * tanh(2e8 * (i(Vdrain1) - i(Vdrain2)))

.control
op
let offset_mv = 1000 * (v(g2) - v(g1))
let residual_pct = 100 * abs(i(vdrain1) - i(vdrain2)) / 5u
print offset_mv
print residual_pct
.endc
.end
