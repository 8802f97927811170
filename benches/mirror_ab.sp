* mirror_ab bench: copy ratio and 1 kHz distortion of mirror_class_ab, straight and inverting branch
Xdut in gn gp out sel cn cp vdd 0 mirror_class_ab
Vsupply vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* Hold the output at vlo and select the branch, 0 straight and 1 inverting
Vout out 0 0.3
Vbranch branch 0 0
Bsel sel 0 V = v(branch) * v(vdd)

* Bias cn: a cascode unit as a diode over two long nfets in triode
Icn vdd cn 1u
XBC cn cn bn 0 sky130_fd_pr__nfet_01v8 w=10 l=1
XBN1 bn cn bn1 0 sky130_fd_pr__nfet_01v8 w=10 l=20
XBN2 bn1 cn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=20

* Bias cp: a pfet cascode unit as a diode under three long pfets in triode
Icp cp 0 1u
XBCP cp cp bp vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XBP1 bp1 cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20
XBP2 bp2 cp bp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=20
XBP3 bp cp bp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=20

* Set vgn0 and vgp0 with replicas of Mn1 and Mp1 at 0.5 uA
Ign vdd rn 0.5u
Igp rp 0 0.5u
XRN1 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN2 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN3 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN4 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN5 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN6 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN7 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN8 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN9 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN10 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN11 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN12 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN13 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN14 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN15 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRN16 rn rn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
XRP1 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP2 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP3 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP4 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP5 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP6 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP7 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP8 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP9 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP10 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP11 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRP12 rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2

* OTA A, gn = vgn0 + A (v(x) - vdd/2) and gp = vgp0 + A (v(x) - vdd/2) with A = 1e4, in two modes.
* Mode 0, for the sweeps: the gates take vgn0 + delta and vgp0 + delta, Bhold sets x to
* vdd/2 + delta/A through 1 S (30 uV low at 30 uA), and no loop is left for Newton's method.
* Mode 1, for the sine: the loop closes around in, and Cloop (A x 0.5 pF) is its dominant pole.
* Vport reads the current that reaches in.
Vmode mode 0 0
Vdelta delta 0 0
Egn gn rn poly(3) delta 0 x vcm mode 0 0 1 0 0 0 0 0 0 1e4 0
Egp gp rp poly(3) delta 0 x vcm mode 0 0 1 0 0 0 0 0 0 1e4 0
Bhold 0 x I = (1 - v(mode)) * (v(vcm) + v(delta) / 1e4 - v(x))
Isig 0 x sin(0 30u 1k)
Vport x in 0
Cloop x vcm 5n

.control
foreach branch 0 1
  alter vbranch dc = $branch

  * Sweep past the rated current both ways and take the worst ratio from 1 uA to 30 uA
  dc vdelta -0.3 0.25 5m
  let iin = i(vport)
  let iout = i(vout)
  let sign = 1 - 2 * $branch
  let band = (abs(iin) ge 1u) and (abs(iin) le 30u)
  let error = 100 * abs(iout - sign * iin) / (abs(iin) + 1e-15)
  let worst = vecmax(band * error)

  * Add the ends of the range, which the grid of the sweep misses
  meas dc end_positive find error when iin=30u
  meas dc end_negative find error when iin=-30u
  meas dc start_positive find error when iin=1u
  meas dc start_negative find error when iin=-1u
  let ends = vector(5)
  let ends[0] = worst
  let ends[1] = end_positive
  let ends[2] = end_negative
  let ends[3] = start_positive
  let ends[4] = start_negative
  let worst = vecmax(ends)
  let top = vecmax(iin)
  let bottom = vecmin(iin)
  if top lt 30u
    let worst = 100
  end
  if bottom gt -30u
    let worst = 100
  end
  set worst_$branch = $&worst
  meas dc rest find v(delta) when iin=0
  let fine_low = rest - 3m
  let fine_high = rest + 3m
  set fine_low = $&fine_low
  set fine_high = $&fine_high

  * Resolve 10 nA both ways around the rest point
  dc vdelta $fine_low $fine_high 0.2m
  let iin = i(vport)
  let iout = i(vout)
  meas dc small_positive find iout when iin=10n
  meas dc small_negative find iout when iin=-10n
  let sign = 1 - 2 * $branch
  let small = 100 * abs(small_positive / 10n - sign)
  let small_other = 100 * abs(small_negative / -10n - sign)
  let small = (small + small_other + abs(small - small_other)) / 2
  set small_$branch = $&small
end

* Take the worse branch
let a = $worst_0
let b = $worst_1
let ratio_error_pct = (a + b + abs(a - b)) / 2
let a = $small_0
let b = $small_1
let ratio_error_10na_pct = (a + b + abs(a - b)) / 2
print ratio_error_pct
print ratio_error_10na_pct

* Run the sine on each branch and write two whole periods after one of settling
alter vdelta dc = 0
alter vmode dc = 1
alter vbranch dc = 0
tran 0.9765625u 3m 1m 0.9765625u
linearize i(vout) i(vport)
wrdata mirror_ab_thd_0.txt i(vout) i(vport)
alter vbranch dc = 1
tran 0.9765625u 3m 1m 0.9765625u
linearize i(vout) i(vport)
wrdata mirror_ab_thd_1.txt i(vout) i(vport)
.endc
.end
