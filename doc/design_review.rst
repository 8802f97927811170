Design review of the multiplier
===============================

This page keeps the design review of the multiplier plan as one table, set
against the hingecells architecture that the review checked. Each row gives you
one finding, the case that failed with its numbers, the severity the review gave
it, the fix that went into the plan, and the test or run that covers it. When
the cover belongs to a later part, the row names the bench or row of the plan
and the key it keeps in the pending list, so you can tell at once what exists
in this release and what is not built yet.

Findings
--------

Release 0.1, part 1, holds the SKY130 rule table and the cells triode_unit,
triode_unit_p, guard_ring, guard_ring_n and res_string, with the benches triode
and string. Only R1 and R11 touch these cells, and every other cover waits for
the multiplier of Release 0.2. The follow-up review graded only R14 and R18, so
R15 to R17 read "not graded".

.. list-table::
   :header-rows: 1
   :widths: 12 32 9 24 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The divider saturates below the input peak at slow corners.
     - With s1 and s2 at vcm and vdd at 1.62 V, nfet_01v8 has 0.81 V of gate
       drive, and its threshold reaches 0.63 V at ss and -40 C. M1 then
       saturates near 30, 16.7 and 14.4 uA at tt, ss_hot and ss at -40 C,
       while the input peaks are 27, 21 and 29 uA, so OTA B rails and vout
       clips.
     - blocker
     - Both divider terminals are held at vlo, about 0.3 V, which raises the
       gate drive to 1.3 V. The arrays are sized for a saturation current of
       1.5 times the peak current at the slowest case (R17 later moved that
       case to ss at 85 C).
     - In this release triode_unit is drawn in the substrate with its body at
       vss and no deep n-well, as the plan assumes. The triode bench prints
       triode.ron_ohm for the budgets and so covers the finding in part.
       unit_array draws the divider in the substrate too, and its array bench
       weighs the groups with s1 and s2 at vlo = 0.3 V and the gates at vdd,
       the operating point that this fix sets. Its saturation current against
       the peak is not measured by any bench of this release. The
       dc and thd benches at ss_hot and at the crossing of ss, -40 C and low
       passives, with the dc bench printing v(d) and v(s1), are not built
       yet. They belong to a later part and keep their pending rows
       ``planned:multiplier:bench/dc``, ``planned:multiplier:bench/thd`` and
       ``planned:multiplier:crossings``.
   * - R2. The noise budget does not close with the plan's noise gains.
     - An .ac run of the real arrays gave OTA B and OTA C noise gains of 3.6
       and 4.6 at the plan's sizing, and about 10 once the arrays carried the
       peak at vcm. One nfet_01v8 100/4 at 1.5 uA gives 9.5 uVrms from 10 Hz
       to 100 kHz, so the OTAs alone came to about 79 uVrms against the
       60 uVrms row, and winning it back took 34 uA in two OTAs against the
       30 uA row.
     - blocker
     - With the divider at vlo the gains drop to about 3.8 and 4.8. OTA B and
       OTA C use pfet_01v8 pairs, and each OTA may add at most 5.6 uVrms. If
       noise and current still cannot both close, a one-signed divider with a
       complementary array is the fallback.
     - The noise bench at every corner and the noise_crosscheck row, with the
       sympy budget taking Ron at vin = vcm. Not built yet. This belongs to a
       later part and keeps the pending rows
       ``planned:multiplier:bench/noise`` and ``planned:multiplier:budget``.
   * - R3. b5 = 0 selected the inverting weight.
     - The path from s1 to vout does not invert, as in eq. 3 of the paper, yet
       the plan called straight the branch that copies the input pair and so
       sinks i from s1. At tt with code 010111 and vin = 1.44 V this gives
       vout = 0.499 V and a slope of -0.742 where +23/31 is wanted.
     - blocker
     - The straight branch sources into s1 the current that enters x, b5 = 0
       selects it, and the gain carries the factor (1 - 2 b5).
     - The dc bench at codes 010111 and 101001, and the test against the
       paper's weight table. Not built yet. Both belong to a later part and
       keep the pending rows ``planned:multiplier:bench/dc`` and
       ``planned:multiplier:weight_table_test``.
   * - R4. The mirror copies at the wrong drain voltages.
     - The branches of one sign ran through a second mirror whose diode node
       sits a Vgs from a rail, while x stays at vcm. A half with NMOS 4/1 and
       PMOS 12/1 copied with errors of -1.6 % at 1 uA and -3.7 % at 27 uA at
       tt, and -6.5 % to -7.4 % at ss, -40 C and 1.62 V. At code 111111 that
       alone puts 0.03 to 0.07 on the slope error.
     - blocker
     - Every mirror device is cascoded, with one shared gate bias on each side,
       so a main device and its copy drain at the same voltage whichever node
       their cascodes drive.
     - The mirror_ab_ratio and mirror_ab_thd rows on both branches up to
       30 uA, and slope_error at code 111111 at every corner. In this release
       mirror_class_ab cascodes every device with the shared biases cn and
       cp, and its mirror_ab bench meets mirror_ab_ratio on both branches at
       every corner with out held at vlo (worst 0.510 % at ss_hot). The
       mirror_ab_thd row keeps its pending row
       ``primitives:spec:mirror_ab_thd``, and the slope row belongs to a
       later part with ``planned:multiplier:bench/dc``.
   * - R5. A plain deck cannot break a loop in the extracted netlist.
     - Signoff simulates the flat extracted netlist, and a deck can only probe
       its nets. At x, s1 and s2 an OTA input gate sits on its own loop node,
       so no series probe source fits there and the phase_margin row could not
       run.
     - serious
     - The loop bench is a command bench. It copies the extracted netlist,
       moves the one gate on the loop node to a new net and inserts the probe
       between the two.
     - The loop bench figure compared with a schematic probe at codes 011111
       and 000000. Not built yet. This belongs to a later part and keeps the
       pending row ``planned:multiplier:bench/loop``.
   * - R6. OTA A loses phase margin at large signal.
     - The gm of the class-AB pair grows from 20 uS at 0.5 uA to 222 uS at
       27 uA, so gm R1 goes from 0.4 to 4.4 and the crossover of OTA A rises
       elevenfold. A loop with 79 degrees at vcm keeps only about 37 degrees
       at full scale.
     - serious
     - OTA A is compensated for the peak gm. The loop bench runs at vin = vcm
       and at vcm ± 0.3 vdd, as the locked phase_margin row now states.
     - The loop bench at the three input levels, and a full-scale step
       transient checked for ringing. Not built yet. This belongs to a later
       part and keeps the pending row ``planned:multiplier:bench/loop``.
   * - R7. The bench sizes did not fit the 60-minute CI.
     - The mismatch slope row asked for 64 sweeps and 64 .ac runs on each of
       40 samples, and ngspice spent 4 s on loading the models alone. At three
       minutes a run this comes to 129 CPU-minutes.
     - serious
     - The dc bench runs all 64 codes in one ngspice session with alterparam,
       each bench stays under a minute at one corner, and CI prints the time
       of each bench. The stretch slope row runs 20 samples and make mc runs
       300.
     - The CI log of bench times. The review could not measure them because
       no netlist existed. Not built yet. This belongs to a later part and
       keeps the pending rows ``planned:multiplier:bench/dc`` and
       ``planned:multiplier:make_mc``.
   * - R8. Matching cannot meet the plan's split within the area row.
     - res_xhigh_po mismatch is 4.64 % over the root of w l in um. A
       20 kOhm resistor 1 um wide is about 9.5 um long, which gives R2/R1 a
       sigma of 2.1 %. The mirror halves copy with a sigma near 0.85 % and
       1.5 % at 20 um2.
     - serious
     - Matching is budgeted as sigma, each resistor holds at least 300 um2,
       and the mismatch slope row becomes a stretch row.
     - The 20-sample slope_error_mismatch row of the dc bench, and make mc.
       Not built yet. Both belong to a later part and keep the pending rows
       ``planned:multiplier:bench/dc`` and ``planned:multiplier:make_mc``.
       The same area rule sizes res_string in this release, at 299 um2 a
       segment, and its tap error over mismatch is in doc/characterisation.md.
   * - R9. The loads and peak currents of OTA B and OTA C were underestimated.
     - OTA B drives Ron1 in parallel with Ron2 and carries (1 + \|w\|) times
       the input current, up to 70 uA at ff_cold with the plan's R1. OTA C
       carries R2 and the next R1. A class-AB output at 2 uA quiescent into
       2.8 kOhm has a gain of only 0.33.
     - serious
     - Each OTA is budgeted at its real load and peak current, and the mirror
       primitive is rated to 30 uA.
     - The loop bench printing the loop gain at 1 kHz, and the thd bench at
       ff_cold. Not built yet. Both belong to a later part and keep the
       pending rows ``planned:multiplier:bench/loop`` and
       ``planned:multiplier:bench/thd``.
   * - R10. The DNL row as worded fails an ideal multiplier.
     - The 64 codes give only 63 weights, because 000000 and 100000 are both
       zero. Sorting all 64 slopes leaves a zero step, so an ideal multiplier
       shows DNL = -1 LSB.
     - serious
     - The two zero codes are averaged into one point, as the locked dnl row
       now states.
     - Tests of the DNL measurement that feed ideal slopes (DNL = 0) and the
       slopes of a halved MSB group (-10.4 LSB at the step from 15 to 16).
       Not built yet. These belong to a later part and keep the pending rows
       ``planned:multiplier:bench/dc`` and
       ``planned:multiplier:fault/msb_halved_dnl``.
   * - R11. Opening one resistor contact may not fail LVS.
     - A resistor head with several contacts stays connected when only one of
       them is removed, so a fault that opens a single contact can pass LVS.
     - minor
     - The planted fault removes every contact at one end of an active
       segment. In this release res_string draws each head as its own step,
       so one patch can take out all the contacts of that head.
     - In this release the fault resistor_head_contacts of
       signoff/primitives.toml removes every slot of one res_string head.
       Signoff's lvs and drc stay clean on it, because Magic reads a
       res_xhigh_po head as its contact from the poly alone, so the fault is
       caught by ``make checks`` (hingecells.layout.heads), which
       tests/test_heads.py covers. The fault on the multiplier's R1 or R2
       belongs to a later part and keeps the pending row
       ``planned:multiplier:fault/resistor_contact``.
   * - R12. The bandwidth stretch row needs more OTA C current than budgeted.
     - OTA C closes its loop at a noise gain near 4.8, so 1 MHz into 2 pF
       needs a GBW near 4.6 MHz and an output gm near 130 uS.
     - minor
     - The budget states GBW_C against the real noise gain.
     - The ac bench at ss_hot for the bandwidth row. Not built yet. This
       belongs to a later part and keeps the pending rows
       ``planned:multiplier:bench/ac`` and ``planned:multiplier:budget``.
   * - R13. Moving the divider to vlo rested the output at vlo.
     - With R2 from vout to s2 and s2 at vlo, vout sits at vlo (0.3 V)
       rather than vcm at w = 0. Centring it with a resistor or a sink draws
       (vcm - vlo)/R2, which is 30 uA at 20 kOhm and uses up the whole current
       row.
     - blocker
     - A second conveyor, OTA C with a class-AB mirror, holds s2 at vlo and
       copies the M2 current to y, where OTA D and R2 turn it into vout around
       vcm. The block now has four amplifiers, and the current and noise
       budgets were redone for them.
     - The offset and supply benches, and the dc bench printing v(y) and
       v(s2). Not built yet. These belong to a later part and keep the
       pending rows ``planned:multiplier:bench/offset``,
       ``planned:multiplier:bench/supply`` and
       ``planned:multiplier:bench/dc``.
   * - R14. The loop of OTA C has no resistive load at code 000000.
     - With every M2 unit off, s2 sees only cascoded drains and an OTA input,
       so the loop becomes a second integrator on C_s2. With OTA C at 80 dB
       and 3 MHz, the pair at 30 uS and 2 pF on s2, the margin was 88 degrees
       at 011111, 10 degrees at 000001 and 0 at 000000. A Miller wrap mends
       000000, but the pair's gain at 011111 is only 0.16, and an OTA C gain
       of 100 gave a slope error of -1.8 % and a THD of -47.5 dB.
     - blocker
     - OTA C is compensated around its pair, its margin is held at codes
       000000, 000001 and 011111, and its loop gain at 1 kHz at code 011111
       stays above 1000.
     - The loop bench at those three codes and the three input levels, and a
       transient of the offset case at code 000000 checked for oscillation.
       Not built yet. These belong to a later part and keep the pending rows
       ``planned:multiplier:bench/loop`` and
       ``planned:multiplier:bench/offset``.
   * - R15. The noise and current splits could not both close.
     - A pfet pair of 400/8 at 2.5 uA a side gave 7.6, 9.1 and 6.0 uVrms at
       tt, ss_hot and ff_cold where 6.6 was allowed, and R1/Ron1 is 5.5 at
       ff_cold rather than 3.8. An nfet pair of 400/8 at 1.25 uA a side gave
       14.6 to 17 uVrms against about 9.6. With all four amplifiers at these
       sizes the input noise is 49 to 54 uVrms, inside the 60 uVrms row but
       above the 45 uVrms budget, and the pairs cover 25,600 um2. Keeping the
       old split needed about 46 uA.
     - not graded
     - The budget is closed at every corner with ff_cold deciding, and the
       pairs are made large. Area is spent before current, because area is
       only a stretch row.
     - The noise bench at every corner and the noise_crosscheck row. Not built
       yet. This belongs to a later part and keeps the pending rows
       ``planned:multiplier:bench/noise`` and ``planned:multiplier:budget``.
   * - R16. The distortion of the two conveyors adds.
     - With ideal gate drive, nfet 40/2 under 40/0.5 cascodes and pfet 120/2
       under 120/0.5, each conveyor gave -67 dB and the two in series
       -62.9 dB. The best bias per corner gave -64.9, -64.2 and -66.6 dB, and
       a cascode bias 50 mV off gave -50 dB at tt and -46 dB at ss_hot. Equal
       drains give -108 dB, so the drain mismatch is the cause, and 80/2 under
       80/0.5 reached -72.6 dB.
     - not graded
     - The nfet cascodes are wide, with a W/L of 160 or more. Their bias comes
       from a replica of a copy at vlo that carries the peak current, and the
       THD budget sums both conveyors.
     - The thd bench at every corner and crossing, and the mirror_ab rows with
       one drain at vlo. Not built yet. These belong to a later part and keep
       the pending rows ``planned:multiplier:bench/thd``,
       ``planned:multiplier:crossings`` and
       ``planned:primitives:cell/mirror_class_ab``.
   * - R17. The divider sizing used the wrong crossing.
     - At ss and 85 C the saturation current is 27 % lower than at -40 C
       (39.5 against 53.8 uA at W/L 0.96), so sizing for 1.5 times the peak
       at -40 C leaves only 1.15 times at 85 C. At W/L 0.96 and vlo = 0.3 V,
       d falls to 0.09 V at the 28.6 uA peak while OTA B sinks 57 uA, and to
       0.05 V at W/L 0.80.
     - not graded
     - The sizing rule and the vlo margins are taken at ss, 85 C and 1.62 V
       with low resistors. vlo tracks inside about 0.31 to 0.36 V, and the
       output device of OTA B sinks 57 uA with d at 0.05 V.
     - The dc and thd benches at that crossing, printing the minimum of v(d).
       Not built yet. These belong to a later part and keep the pending rows
       ``planned:multiplier:bench/dc``, ``planned:multiplier:bench/thd`` and
       ``planned:multiplier:crossings``.
   * - R18. The tied branch of the output conveyor sets the sign.
     - At tt with code 010111 and vin = 1.44 V, copying the current of the
       output pair straight into y gives vout = 0.50 V and a slope of -0.74.
       Only the branch that sinks the current from y gives +0.74.
     - minor
     - The generator ties sel to the straight branch and says so, and the
       budgets count four mirror stages.
     - The dc bench at codes 010111 and 101001, and a netlist test of the tied
       branch. Not built yet. These belong to a later part and keep the
       pending rows ``planned:multiplier:bench/dc`` and
       ``planned:multiplier:cell/multiplier``.

Second review of the plan
-------------------------

A second review of the plan raised five cases after R1 to R18. Each was
checked with the shortest simulation that decides it, in
studies/second_review (run ``python3 studies/second_review/run.py``). The
multiplier is not built yet, so each rule went into doc/multiplier.md and each
case into a row of signoff/multiplier.toml or the reason of a pending row.

.. list-table::
   :header-rows: 1
   :widths: 14 34 12 40

   * - Case
     - What the study found
     - Verdict
     - Rule and cover
   * - 1. Half-cycle mismatch in the class-AB mirrors
     - Forty 80/2 nfet_01v8 mirrors at 27 uA copy with a gain sigma of
       0.69 %. Four mirrors a half-cycle give a gain difference with a sigma
       of 1.96 %, and the second harmonic is 0.212 times that difference, so
       a typical chip sits near -47.6 dB.
     - holds
     - The thd bench runs 40 mismatch samples against -60 dB (row
       thd_mismatch), and the budget counts the half-cycle mismatch
       (``planned:multiplier:budget``). Not built yet.
   * - 2. OTA C's noise-sized pair against its loop
     - One pfet_01v8 400/8 at 2.5 uA with its gate at 0.3 V shows 5.7 to
       6.5 pF at its gate, against the 0.65 pF that 45 degrees allows at
       30 uS and 7.3 MHz.
     - holds
     - The budget closes noise, loop gain and margin together with the pair's
       capacitance, and the loop bench prints OTA C's loop gain at 1 kHz
       (row loop_gain_c). Not built yet.
   * - 3. Crossings that carry no signal current
     - The peak input current is 21.2 uA at ss_hot and 28.6 uA at ss, 85 C,
       1.62 V with low resistors, so the binding case of R17 is not a
       sign-off corner.
     - holds
     - That crossing is a corner of signoff/multiplier.toml
       (ss_hot_low_res), and the crossings run the dc, thd, noise and loop
       benches (``planned:multiplier:crossings``). Not built yet.
   * - 4. No bench loads vout with the next R1
     - At ff_cold R1 is 17.0 kOhm, so OTA D carries 35 uA into R2 and 35 uA
       into the next R1. The benches and rows name only 2 pF.
     - holds
     - The dc, thd, loop, ac and startup benches load vout with 2 pF and a
       copy of R1 to vcm (their pending rows). Not built yet.
   * - 5. Bits that drive the M2 gates directly
     - A triode unit whose gate sits 50 mV below vdd loses 6.4 % of its
       conductance at ss_hot and 5.1 % at tt, against the 8 % of the case,
       and still thirty times the 0.002 share of the divider ratio.
     - partly holds
     - The block buffers b0 to b5 on its own vdd, and the dc bench also
       drives the bits high at vdd - 50 mV (row slope_error_low_bits). Not
       built yet.

The study also found that ngspice drops the temperature coefficient of the
res_xhigh_po body, because the kit writes its value as a function of node
voltages. doc/multiplier.md states what that changes and what the budget must
do about it.

Review of the revised plan
--------------------------

After the second review the plan changed in four places: OTA C holds s2 at
s1, the bits are buffered inside the block, vout carries 2 pF and a copy of R1
in every bench, and the conveyor topology is left to the sympy budget. One
pass reviewed that revision and raised R19 to R23. Release 0.2 part 1 covers
each with a row of the budget (``make budget``, written in
hingecells/analysis) or a test, and the benches of later parts cover them
again on the drawn block.

.. list-table::
   :header-rows: 1
   :widths: 12 32 9 24 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19. The pfet copy that matches well enough cannot carry the peak.
     - A 1000 um2 pfet_01v8 copy of 55/18 matches to 0.074 % at tt but
       carries only 14.6 uA at ss, -40 C, 1.62 V with its gate at 0.1 V,
       against a 26 uA peak. The smallest 1000 um2 copy that carries it,
       100/10, matches to 0.126 %.
     - serious
     - Every copy is sized for its peak at ss, -40 C, 1.62 V with OTA A's
       real swing, and its sigma is taken from the kit's mismatch section at
       that size.
     - The budget's row copy_drive (each candidate's copies at ss_cold with
       their gates 0.10 V from the rail, from studies/devices) and its
       thd_mismatch row, which takes each copy's sigma from the mismatch
       data. The transistor-level check in studies/conveyor sweeps both
       conveyors to the peak at ss_cold with clamped gate drive.
   * - R20. OTA C's pair loads s2 with 7 to 8 pF and s1 with 4 to 8 pF.
     - A 400/8 pfet pair at 2.5 uA a side loads one gate with 7.1 to 8.0 pF,
       and its noise lets it shrink by at most 2.14 times, while 45 degrees
       at 30 uS allows 0.65 pF. The other gate puts a pole at 2.7 to 5 MHz
       into OTA B's loop.
     - serious
     - OTA C is compensated against the measured C_s2, and OTA B's margin
       counts the s1 pole.
     - The budget's phase_margin row (every loop at codes 000000, 000001
       and 011111, at rest and at the peak, with C_s2 and C_s1 built from
       the pair's measured gate capacitance) and its loop_gain_c row. The
       loop bench of a later part (``planned:multiplier:bench/loop``).
   * - R21. The THD-over-mismatch row left no room for the systematic part.
     - At D = 0.47 % the second harmonic is 0.1 %, and with the systematic
       -64 dB the sum is -58.5 dB or -55.8 dB in phase.
     - serious
     - The limit is split, and the budget adds the worst of 40 samples in
       phase with the systematic D.
     - The budget's thd and thd_mismatch rows, with the step model and the
       worst-of-40 factor tested in tests/test_budget.py. Row thd_mismatch of
       signoff/multiplier.toml on the drawn block.
   * - R22. The resistor temperature paragraph named the wrong model set.
     - The combined set that signoff simulates drops the res_xhigh_po
       coefficients, while libs.tech/ngspice keeps them (1.110 and 0.924 of
       the 27 C value at -40 and 85 C). A hand correction on top of a value
       that carries them would count R1 at ff_cold 1.23 times instead of 1.11.
     - serious
     - The budget states every absolute resistor figure as simulated and
       with the kit's tc1 and tc2 applied once.
     - studies/devices simulates the resistor in both model sets and reads
       tc1 and tc2 from the kit's files. tests/test_budget.py holds one
       resistor at -40, 27 and 85 C in both treatments, so that a double or
       a missing correction fails. ``make budget`` prints every row under
       both treatments.
   * - R23. The top of the vlo window is about 0.33 V for the noise-sized pair.
     - At ss, -40 C, 1.62 V the 400/8 pair at 2.5 uA has its tail at 1.487 V
       with its gates at 0.3 V, which leaves about 0.13 V for the tail.
     - minor
     - vlo is budgeted against the chosen pair with OTA B's offset, and the
       startup bench runs at ss, -40 C, 1.62 V among the crossings.
     - The budget's vlo_window row (the pair's source voltage at ss_cold from
       studies/devices, OTA B's offset at 3 sigma, and the floor of d at
       ss_hot_low_res). The startup bench of a later part
       (``planned:multiplier:bench/startup``).

Review of the chosen topology
-----------------------------

The budget chose the cascoded class-AB conveyors with OTA C on s1
(doc/multiplier.md). One reviewer who had no part in the budget got only the
plan, the locked limits, doc/multiplier.md and the printed budget, and worked
cases through it with short ngspice runs of single devices, OTA stages and a
lumped copy of the conveyor at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V. It
did not run the loops, start-up, noise or mismatch, because no OTA is designed
yet. Its six findings are R24 to R29. The figures after each fix come from
``make budget``.

.. list-table::
   :header-rows: 1
   :widths: 12 32 9 24 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24. The OTA loads did not fit between the rails.
     - The pfet 2/20 load over 320 kOhm of OTA A and OTA D needed 2.07 V at
       ss, -40 C, 1.62 V, and OTA C's nfet diode sat above its pfet pair's
       source at every corner. The first-stage gains that the budget assumed
       described stages that could not bias.
     - blocker
     - The loads are now pfet 4 x 10/8 over 40 kOhm (OTA A, OTA D) and nfet
       2 x 10/8 over 100 kOhm (OTA B) and 200 kOhm (OTA C). The budget gained
       the row ota_headroom, each pair's drain-source voltage beyond vdsat at
       every corner and at ss, -40 C, 1.62 V, with a 50 mV floor. It reads
       0.091 V at worst, and noise stays met at 57.2 uV.
     - Row ota_headroom of ``make budget`` and its hand checks in
       tests/test_budget.py. The OTA part draws these loads.
   * - R25. The output conveyor's switch did not conduct at vcm.
     - At ss, -40 C, 1.62 V the 5/0.5 transmission gate into y at 0.81 V had
       neither device on. The output conveyor alone then gave half-cycle
       differences of 0.16 % to 0.32 % and THD of -66.4 to -60.3 dB at peaks
       of 21.8 to 26 uA, and -87.1 dB with the gate shorted.
     - serious
     - The output conveyor is a straight-only variant of the generator with
       no switches (``switched=False`` in hingecells/blocks/sizing.py).
     - ``planned:multiplier:cell/multiplier``, and the thd bench at the
       crossings (``planned:multiplier:crossings``).
   * - R26. The drawn output conveyor drew more than budgeted.
     - With sel tied, the inverting branch of mirror_class_ab still conducts
       through its floating node, 4.79 to 4.93 uA against the 4 uA budgeted,
       which left 0.1 to 0.2 uA of the current row.
     - serious
     - The same straight-only variant, which has four stacks, as the budget
       counts them.
     - ``planned:multiplier:cell/multiplier`` and the supply bench.
   * - R27. OTA D's output transconductance could not be reached.
     - 100 uS needs more than the 1 uA left after OTA D's pair. The slope
       term and OTA D's margin rested on it.
     - serious
     - The budget reads each class-AB output stage's transconductance from
       the device data at its rest current (37 to 51 uS for OTA D at 1 uA).
       slope_error becomes 0.00699 and the worst margin 56.3 degrees, OTA D
       at ff_cold, both met.
     - Rows slope_error and phase_margin of ``make budget``, and the loop
       bench of a later part.
   * - R28. The top of the vlo window ignored OTA B's pair.
     - OTA B's 20/2 pair has its source at 1.487 V at ss, -40 C, 1.62 V,
       which puts the top of the window at 0.333 V, 33 mV above vlo, not
       47 mV.
     - minor
     - The window's top is the lower of OTA B's and OTA C's edges.
     - Row vlo_window of ``make budget`` (32.6 mV) and its hand check in
       tests/test_budget.py.
   * - R29. The area stretch row was not in the budget and is exceeded.
     - The three 400/8 pairs take 19,200 um2 and the capacitors about
       5,400 um2 before the conveyors, the divider and routing.
     - minor
     - The budget prints the stretch row area. It reads 85,400 um2 against
       20,000 um2, most of it the two conveyors. A stretch row gates nothing,
       and the miss is listed in doc/multiplier.md.
     - Row area of ``make budget``, and the stretch row area of
       signoff/multiplier.toml on the drawn block.

Cases that held in the review: the input conveyor's THD alone (-99.1 dB at
ss, -40 C, -77.9 dB at ss_hot_low_res, -81.6 dB at ff_cold with the best
cascode bias), the output conveyor's nfet stack at s2 = 0.3 V, the input
conveyor's gate drive inside the rails at ss, -40 C, OTA C's pair source
(1.467 V against the budget's 1.469 V), OTA A's and OTA D's tail headroom, and
a cascode bias window of about 50 mV each way.

Faults found by the transistor-level check
------------------------------------------

studies/conveyor compares the budget with a transistor-level run of the chosen
signal path (doc/multiplier.md, section Transistor-level check). Its
comparisons showed three faults in the budget itself. The figures come from
``make budget`` and from ``.venv/bin/python studies/conveyor/run.py``.

.. list-table::
   :header-rows: 1
   :widths: 12 32 9 24 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30. The output conveyor's half-cycles were taken the wrong way round.
     - On the path's positive half M2 draws current from s2, which the output
       conveyor supplies with its pfet pair device. The budget counted its nfet
       path instead, so the output conveyor's D had the wrong sign at tt and
       ff_cold and the two conveyors' systematic D added instead of cancelling.
     - minor
     - The budget orients each conveyor as the path runs. The path's
       systematic D now cancels, as the study shows (+0.005 % at tt).
     - The test of the output conveyor's positive half in
       tests/test_budget.py, and the D comparisons of studies/conveyor.
   * - R31. The cascode step model missed the nfet cascode leaving saturation
       near 0.3 V.
     - The first-order gds step gave the input conveyor 0.010 % at ss_hot and
       ss_hot_low_res against 0.027 % and 0.040 % simulated.
     - minor
     - studies/devices measures each cascoded stage's current against its
       drain, and the budget reads every copy error from those curves and fits
       each half-cycle by least squares. The input conveyor's D now agrees at
       every corner.
     - The stage tests in tests/test_budget.py and tests/test_device_data.py,
       and the D comparisons of studies/conveyor. Two output-conveyor
       comparisons at ss_hot and ss_hot_low_res still miss, below 0.03 %.
   * - R32. Every harmonic of the gate drive was divided by the loop gain at
       1 kHz.
     - Harmonic k sits at k kHz, where a compensated first stage has about k
       times less gain. The thd row read -65.6 dB and is -55.1 dB with each
       harmonic at its own frequency.
     - major
     - The budget takes each harmonic at its own frequency and adds the
       admittance of the loop's node. thd is now a missed row with its first
       recorded attempt in signoff/pending. The study's 1 kHz THD is dominated
       by the mirrors' lag at the crossover, which the budget does not hold
       yet, so the 1 kHz comparisons miss by 16 to 20 dB and are listed.
     - The gate-drive test in tests/test_budget.py, and the 1 kHz THD
       comparisons of studies/conveyor.

Review of the copy-free alternative and audit of the budget
-----------------------------------------------------------

The plan gained a copy-free alternative after the budget above missed thd,
thd_mismatch and loop_gain_c (architecture, Copy-free alternative). One review
pass of that section, given the requirements and the revised plan, worked cases
by hand and with linear decks, and a separate audit recomputed five terms of
the budget at tt with the kit's models. Both ran outside the project, and their
eight findings are R33 to R40 of the plan's review record. This part entered
each into the budget or a study, and the figures after each fix come from
``make budget`` unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 12 32 9 24 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33. No R closes the copy-free core's noise and current together.
     - At w = 1 the input noise is 4kT B R (6 + 2 rho) + (3 + rho)^2 e_D^2
       with rho = R/Ron1. With rho = 3.8 and a 400/8 pfet pair for OTA D,
       OTA D alone gives 51.7 uVrms, so R must stay under 41 kOhm, where R2
       draws 14.6 uA and the block needs at least 34.6 uA.
     - blocker for the candidate
     - The budget carries the core at R of 60, 100, 150 and 185 kOhm with
       the divider resized for each R, every row at every corner, and the DC
       current of vin and of a chained block beside quiescent_current. With
       the divider's saturation margin held at 1.5, R/Ron1 is 4.4 to 5.7 at
       tt and 2.3 to 8.7 over the corners. 60 to 150 kOhm miss both noise and quiescent_current. 185 kOhm
       meets quiescent_current at 29.78 uA and misses noise at 88.4 uV,
       and its terms other than OTA D already add to 67.4 uV, so no R meets
       both. The topology chosen is therefore a conveyor one.
     - The copy-free columns of ``make budget``, the noise and current tests
       of tests/test_copy_free.py, and studies/copy_free.
   * - R34. At w = 0 the copy-free output is 3 v(s2).
     - 10 mV of vlo error gives 30 mV at vout, and 1 mV of offset in OTA B
       or OTA D 3 mV each. A vlo from a bias current through res_xhigh_po
       moves by 15 % over the corners.
     - blocker as written
     - vlo is 8/21 of vcm, taken from vdd by a string of equal segments,
       and R1, R2 and both sinks are drawn from one segment (13 and 8 of
       them), so the ratio holds at every corner. The offset row passes
       OTA B's and OTA D's offsets and the string's error with 1 + R/Rs and
       adds the R2 to sink ratio error times vcm - vlo. OTA B's pair is
       400/8 in the core for that reason.
     - The copy-free offset row of ``make budget`` and the offset and vlo
       tests of tests/test_copy_free.py.
   * - R35. With the sign on a second array, M2 must turn off when b5 is
       high.
     - At 101001 M2 draws 9/31 of I1 from s2 and the mirror returns 9/31
       into it, so the slope is 0 instead of -0.290, and OTA B carries
       (1 + 2 abs(w)) I1.
     - blocker as written
     - M2's gates take each bit AND NOT b5 and M2n's each bit AND b5
       (hingecells/blocks/sizing.py), so OTA B carries (1 + abs(w)) I1,
       which its peak row counts.
     - The copy-free ota_b_peak row of ``make budget``. The weight-table test
       at transistor level and the dc bench at negative codes belong to the
       multiplier's later parts (planned:multiplier:bench/dc).
   * - R36. OTA D's peak current was stated as OTA B's.
     - At ff_cold with vout at 1.584 V, R2 carries 1.254/R and the bench's
       R1 to vcm another 0.594/R, and a chain of copy-free blocks needs
       2.51/R.
     - serious
     - The copy-free ota_d_peak row carries R2 and the bench's R1 returned
       to vlo at the output's peak, plus the 2 pF load.
     - The OTA D peak test of tests/test_copy_free.py.
   * - R37. vlo = vcm/3 is 0.27 V at 1.62 V, under the floor for d.
     - At vlo = 0.31 V d already reaches 0.05 V at the peak at ss, 85 C,
       with low resistors.
     - serious
     - The sink is 8/13 of R, so vlo is 0.309 V at 1.62 V, and the vlo
       window, lowest_vd and saturation_margin rows hold the core at its own
       vlo at every corner. The gain from OTA D's input falls from 3 + rho
       to 2.625 + rho.
     - The copy-free vlo_window, lowest_vd and saturation_margin rows of
       ``make budget``, and the vlo and resizing tests of
       tests/test_copy_free.py.
   * - R38. The budget's OTA A gate-drive term read about 10 dB high.
     - The forward gain from x to the gates was taken with Miller
       compensation, while OTA A and OTA C use cascode compensation, and the
       drive's spectrum used the nfet's slope for both halves, so it had no
       even harmonics.
     - serious
     - The loop model's forward gain follows each OTA's compensation and
       reads 435, 278 and 159 at 3, 5 and 9 kHz at tt. The drive comes from
       each pair device's own curve of the device data at each corner. The
       conveyors' own distortion with ideal drive is a budget term, read
       from the transistor-level runs of studies/drive.
     - The ac-deck test of the forward gain and the drive tests of
       tests/test_budget.py, and the comparison of the drive with
       studies/drive's 1 kHz transient, harmonic by harmonic.
   * - R39. The class_a candidate's noise came from a divider it never
       resized.
     - With R1 at 740 kOhm and Ron1 at 4.97 kOhm, OTA C reached the input
       with a gain of 149. Each conveyor's bias still gives about 456 uVrms,
       and R1 gives 35.0 uVrms.
     - minor
     - class_a stacks 34 divider units in series, the most that keep the
       saturation margin, so R1/Ron1 is 4.4, and doc/multiplier.md gives
       the conveyors' bias noise as the reason it misses the noise row.
     - The class A noise test and the resizing test of
       tests/test_copy_free.py.
   * - R40. The kit's res_xhigh_po body makes no noise in ngspice.
     - 23.6 kOhm read 0.297 uVrms from its heads alone against 6.259 uVrms
       by hand.
     - serious for the noise bench
     - The later noise bench adds each resistor's thermal noise as a
       parallel noise current from its simulated value
       (hingecells/analysis/noise.py), so that noise_crosscheck compares
       like with like.
     - studies/resistor_noise and tests/test_resistor_noise.py.

Review of the choice of cascoded_follower
-----------------------------------------

The choice moved to cascoded_follower, which adds a follower to OTA C. A
reviewer who had no part in the choice got only the plan, the locked limits,
doc/multiplier.md and the printed output of ``make budget``, worked eleven
cases by hand from them, and ran no simulation. Its findings follow, each with
what this part did about it. The figures after each fix come from
``make budget`` unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 12 32 9 24 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1. No row held the follower's level shift.
     - At ss, -40 C, 1.62 V a pfet-pair first stage tops out near its
       pair's source less its vdsat, about 1.37 V, and an nfet follower on
       the substrate loses its vgs and its body effect from that, which
       leaves the output conveyor's nfet gate short of the 0.64 V it needs
       at the peak.
     - blocker as written
     - Row gate_swing holds each loop's reach against the gate voltage at
       the peak, at every corner and at ss, -40 C, 1.62 V. On the substrate
       a follower of four 10/1 units misses by 0.041 V at ss_hot_low_res and
       0.056 V at ss, -40 C, 1.62 V. It is now four units of 10/1 in an
       isolated p-well with its body at its source, and the row reads
       97 mV at ss_hot_low_res and 101 mV at ss, -40 C, 1.62 V.
     - Row gate_swing of ``make budget`` and its two tests in
       tests/test_budget.py, one of them a follower on the substrate that
       fails the row. The OTA part's bench prints the swing at
       ss, -40 C, 1.62 V (planned:multiplier:cell/ota).
   * - F2. The page called thd met while saying the budget lacked the
       crossover lag.
     - The page kept part 1's sentence that the budget held no term for the
       mirrors' lag at the crossover. With the own terms of studies/drive
       added, the budget agreed with the path simulation within 0.06 to
       0.74 dB at three corners.
     - serious for the page
     - The own distortion of each drawn conveyor is the lag term, read from
       studies/drive. The page's section on the signal path now compares
       studies/conveyor's THD with the mended budget and drops the
       sentence.
     - doc/multiplier.md, Signal path of the conveyor topology, and
       studies/conveyor/results.md.
   * - F3. The quiescent current meets its row with no margin.
     - The eight allocations add to 30.0 uA against 30 uA, and the plan's
       27 uA budget is spent. The spread of class-AB rest currents, the
       bias branch of OTA B's and OTA D's output stages, the follower's
       reference and leakage are not in the sum.
     - serious
     - No change to the sizes. doc/multiplier.md states the zero margin and
       the currents the sum leaves out, and says how the cascode bias fits
       2 uA.
     - planned:multiplier:budget says the row has no margin. The amplifier
       part measures each amplifier's supply current at every corner
       (planned:multiplier:cell/ota).
   * - F4. The phase margin missed the codes where OTA C's capacitor
       switches.
     - With the capacitor switched at code 000100 the budget had no figure
       there. Evaluated at every code, OTA C's loop read 13.8 degrees at
       000100 and stayed under 45 degrees up to about 011000 with the small
       capacitor.
     - blocker as written
     - The row takes every code from 000000 to 011111. OTA C's capacitor
       is 2.5 pF from code 011000 up and 10 pF below, and its loop reads
       55.4 degrees or more at every code. loop_gain_c reads 1107.
     - Row phase_margin of ``make budget`` and the every-code test of
       tests/test_budget.py, which also shows the loop at 000100 failing
       with the capacitor switched at code 4.
   * - F5. The peak input exceeds the conveyor's 30 uA rating at ff, 85 C,
       1.98 V.
     - The silicon resistors at 85 C give 0.924 of their 27 C value, so
       0.594 V over 20.09 kOhm times 0.924 is 32.0 uA. No corner or crossing
       holds that case.
     - minor
     - No change. mirror_ab's transfer reaches 239 uA at ff_cold, so the
       cell conducts the current, but its distortion is not characterised
       there.
     - planned:multiplier:crossings names the case.
   * - F6. The chosen candidate spends the plan's reserve on five rows.
     - Current 30.0 against 27 uA, noise 57.16 against 54 uV, slope
       0.00623 against 0.006, thd -60.45 against -64 dB and phase margin
       against 55 degrees (now 55.37).
     - serious
     - doc/multiplier.md puts the plan's budget beside each figure and says
       which rows have spent their reserve.
     - doc/multiplier.md, Figures of the chosen topology. The amplifier
       part measures the amplifiers these rows rest on.
   * - F7. The stretch rows thd_negative and slope_error_mismatch are not in
       the budget.
     - From the printed sigma of D the slope over mismatch would read about
       2.5 % against 1 %.
     - minor, stretch rows
     - doc/multiplier.md gives both rows' estimates and why the budget
       holds no figure for them.
     - Not covered yet. The mismatch and thd benches of later parts
       measure them.
   * - F8. The claim that thd_mismatch is out of reach rested on a 0.96 dB
       systematic margin.
     - With no systematic distortion at all, sigma of D must still fall ten
       times, about 100 times the copies' gate area.
     - minor
     - doc/multiplier.md states both bounds, and signoff/multiplier.toml
       marks the row out_of_reach with its three attempts.
     - doc/multiplier.md, Attempts at thd_mismatch.
   * - F9. vlo's generator has no allocation for its spread.
     - vlo is exact in the budget, and the window leaves 32.6 mV above it
       and 71.3 mV below.
     - serious for the block
     - No change. The vlo generator must hold vlo inside that window at
       every corner and over mismatch.
     - Not covered yet. The block's dc bench prints vlo
       (planned:multiplier:cell/multiplier).
   * - F10. thd, slope, phase margin and loop gain are not taken at
       ss, -40 C, 1.62 V.
     - Only copy_drive, gate_swing, vlo_window and ota_headroom use that
       crossing.
     - minor
     - No change. ss_hot_low_res is a corner of signoff/multiplier.toml,
       which adds it to the locked limits' three corners.
     - planned:multiplier:crossings runs the benches there.
   * - F11. Page text that the table did not support.
     - The thd terms quoted mixed the two resistor treatments, and the
       figures behind the rules came from an earlier R1.
     - minor
     - The terms are now those of the silicon treatment, and the table of
       figures behind the rules says which R1 it was taken with.
     - doc/multiplier.md.
