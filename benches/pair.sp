* pair bench: input offset of the pfet matched pair at equal drain currents of 5 uA
Xdut d1 d2 g1 g2 s vdd matched_pair
Vsupply vdd 0 {vdd}

* Feed the common source and hold g1 at vlo
Itail vdd s 10u
Vgate g1 0 0.3

* Hold both drains at vss, where the sources read the drain currents
Vdrain1 d1 0 0
Vdrain2 d2 0 0

* Steer g2 until the drain currents are equal: more current in M2 raises its gate.
* The gain is 0.1 mV per pA near balance, and tanh holds the swing to 0.5 V, since an
* unbounded source let two of forty samples settle at a false point with g2 near 218 V.
Bbalance g2 0 V = v(g1) + 0.5 * tanh(2e8 * (i(Vdrain2) - i(Vdrain1)))

.control
op
let offset_mv = 1000 * (v(g2) - v(g1))
let residual_pct = 100 * abs(i(vdrain1) - i(vdrain2)) / 5u
print offset_mv
print residual_pct
.endc
.end
