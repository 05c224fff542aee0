Design review
=============

The plan was reviewed before any device was sized, and the cases below were
worked by hand against its budgets. Each row names the run that now covers the
case. The figures quoted come from ``signoff sim`` runs of the named bench at
the named corner on the present cells, on the extracted blocks unless they are
marked as schematic figures (``make op`` and ``make pdtable`` run on the
schematic).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - On a 1.4 V to 0.4 V step the INN NMOS takes the whole left top source,
       the bottom mirror input runs dry and only one top source reaches PG and
       NG, so the falling edge slews at half the planned rate.
     - Serious
     - Each top source carries 1.5 Itn (67.5 uA against 45 uA), so the mirror
       input keeps current through the fall.
     - The slew bench prints each edge at every corner. ``make op`` prints the
       least bottom-mirror input and cascode current during the fall
       (``fall_mirror_min_ua``, ``fall_cascode_min_ua``) on the schematic. At
       ss_cold the mirror input falls to 21.8 uA, not to zero.
   * - R2
     - At ff and 85 C the output PMOS Vsg is too small for the top source and
       cascode above PG, so the cascode enters triode and the first stage loses
       its gain.
     - Serious
     - The output PMOS is 80/0.5 (first cut 120/0.35), which holds its Vsg near
       0.39 V at ff_hot with the NMOS pair off. The cascode gates were moved so
       both top devices keep a margin.
     - ``make op`` prints ``pg_source_margin_v`` and ``pg_cascode_margin_v``
       (Vds minus Vdsat) at 0.2 V, 0.9 V and VDD - 0.2 V at every locked
       corner. At fs_hot and 0.2 V they are 0.071 V and 0.067 V (see R9).
   * - R3
     - In power-down each floating LVT PMOS holds the whole supply at Vgs = 0.
     - Serious
     - An SVT NMOS switch in series on the NG side of each floating pair opens
       in power-down.
     - ``make op`` prints the drain current of the four floating devices of
       a second amplifier asleep. At ff_hot each is under 0.1 nA, and at
       fs_hot the floating source PMOS carries 21 nA. ``make pdtable`` writes
       the table of every transistor in power-down (below).
   * - R4
     - At ss_cold the PMOS pair is off above about 0.82 V, so the 0.9 V rows
       run on one pair.
     - Serious
     - One pair alone is sized for the bandwidth at ss_cold.
     - ``make cmsweep`` runs the ac bench at ss_cold from 0.60 V to 1.00 V in
       10 mV steps. The last run, on the drawn blocks, gave 17.7 MHz to
       27.8 MHz and at least 78.2 degrees. The 17 common modes of the locked
       grid run at every corner.
   * - R5
     - The output pole is lower than planned once the output gate capacitance
       is counted, and two parallel nulling paths halve the resistance.
     - Serious
     - Each Miller path has its own resistor (about 1.7 kohm with 1.8 pF). The
       whole loop, with every internal pole, is judged by the ac bench.
     - The ac bench at every corner over the common-mode grid. The pole-zero
       run is discussed below.
   * - R6
     - With the NMOS pair off the branch current and the floating source bias
       move, and an SVT mirror diode would leave the floating NMOS nearly off.
     - Serious
     - The bottom mirror is LVT at the output NMOS density (27/0.5 against
       100/0.5), so V(NA) tracks V(NG).
     - The ac bench prints V(PA) - V(PG) and V(NA) - V(NG) at every common
       mode and corner, on the extracted blocks too. ``make op`` adds the four
       floating currents and the output current on the schematic.
   * - R7
     - In a configuration of kind models the extracted rows are met on the
       schematic before any layout exists.
     - Moderate
     - The key ``layout`` stands in signoff/pending until the amplifier is
       drawn, and the results table marks every figure as a schematic one.
     - signoff/macslew.toml now gives every block its layout, so every row
       runs on the extracted blocks. signoff/macslew_layout.toml checks DRC,
       LVS and extraction of the five blocks with one row on each.
   * - R8
     - The power-down figure can read the current that charges the floating
       output.
     - Moderate
     - The supply bench holds power-down for 100 us, averages the last 2 us and
       prints no ``ipd_ua`` unless CL dV(OUT)/dt is under 10 nA.
     - The supply bench at ff_hot with 5, 20 and 100 us of power-down (below).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 40

   * - Case
     - Failing case
     - Status
     - Fix and run
   * - 1
     - With the bias input switch held closed in power-down, the 10 uA from the
       bench source flows through the switch and the IBIN clamp to VSS, and the
       VDD current alone still meets the power-down row.
     - Held, fixed
     - The supply bench adds the mean current into IBIAS over the same window
       to the VDD current. The planted fault ``ibias_switch_bypassed`` wires
       the bias block to the IBIAS pin instead of the switched IBIN net in the
       top cell. At ff_hot the VDD current alone then reads 0.16 uA, and the
       sum 10.2 uA, so the row fails as it must.

Review of the first transistor-level version
--------------------------------------------

The first version was reviewed after its bring-up at the locked corners of
that time. Each row below names its failing case, the fix and the run that
covers it now. The figures are schematic figures from ``signoff sim`` of the
named bench, and the crossings are in the generated corner-crossings
document.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - The locked corners missed the worst ones. At sf_cold the phase margin
       was 46.2 degrees at 0.6 V, and at fs_hot the DC gain was 65.56 dB at
       0.2 V.
     - Serious
     - The lock holds tt, ss_cold, sf_cold, fs_hot and ff_hot. The class-AB
       stack (R11) and the cascode gate diode were repaired at their cause.
     - ``signoff run`` at the five corners, with the 30-sample rows
       ``phase_margin_mismatch`` (sf_cold, 0.6 V) and ``dc_gain_mismatch``
       (fs_hot, 0.2 V). ``make crossings`` runs ac, slew and the missing-bias
       bench at the 32 crossings of ss, sf, fs and ff, 1.62 and 1.98 V, -40
       and 85 C and both passive corners. The last run met every limit, with
       at least 63.9 degrees (ss, 1.62 V, -40 C, low passives) and 71.6 dB.
   * - R10
     - With EN high and IBIAS open or late the output pair conducted through,
       with OUT undriven.
     - Serious
     - A bias detector (a half-size copy of the reference diode against a
       long PMOS pull-up) gates the core enable ENI, so a missing bias is
       power-down and the one-shot cannot fire before the bias is there.
     - The ``nobias`` bench ramps the supply with EN high, IBIAS open on one
       amplifier and 30 us late on the other. Rows ``bias_missing_current``
       (at most 5 uA) and ``bias_late_start`` (at most 10 mV) at every
       locked corner and crossing. The old power-down block read 446.5 uA at
       sf_cold on this bench, and the new one at most 0.69 uA (ff, 1.98 V).
   * - R11
     - At sf_cold VFP was 15 mV, its sink in triode, the stack at 3.5 uA and
       the output pair at 53 uA.
     - Serious
     - The floating PMOS devices and the stack diode that copies them sit in
       wells on their own sources at L = 0.35 and low density.
     - ``make op`` prints the VFP sink margin, both stack currents, the four
       floating currents and the output current at every locked corner
       (81 mV, 14.0 uA and 140 uA at sf_cold and 0.9 V). The ac bench prints
       V(VFP) itself, which survives extraction.
   * - R12
     - The 4/0.15 SVT bias input switch sat at threshold, leaving the outside
       source as little as 0.22 V.
     - Serious
     - A 20/0.5 LVT switch, on an enable that follows EN alone.
     - The supply bench prints ``ibias_switch_mv`` (1.6 to 3.8 mV) and
       ``ibias_headroom_v``, with the row ``ibias_compliance`` (at least
       0.5 V; 0.871 V at ss_cold in the CI run of commit 73d9519) at every
       locked corner.
   * - R13
     - The offset stretch row stood on its limit (4.02 mV over 300 samples).
     - Moderate
     - The bottom mirror, the largest share, went from 27/0.5 to 40.5/0.75.
       Each group's share is in the design notes.
     - ``make offset300``: 3.20 mV over 300 samples at tt on the schematic,
       and 3.151 mV on the extracted blocks in the datasheet's offset300 run.
   * - R14
     - At equal current a class-A Miller amplifier slews as fast into 10 pF.
     - Serious for the product's claim
     - None in the circuit. The comparison was run and confirms the finding.
     - ``make classa`` (Class-A comparison, Findings): at 478.7 uA a class-A
       two-stage Miller amplifier slews at least 70.1 V/us rising and
       23.4 V/us falling over the five corners on the schematic, against
       Macslew's 16.4 and 14.3 V/us extracted, and 101 uA meets the slew,
       bandwidth and phase margin rows. Its single NMOS pair works only from
       0.70 V to VDD-0.40 V, with 45 to 55 dB of gain there, against
       Macslew's 69.9 dB over the whole grid.
   * - R15
     - In power-down with OUT held by another driver the output PMOS leaks.
     - Moderate
     - None in the circuit. A datasheet figure, not a row.
     - The datasheet's power-down bench, asleep with OUT held at 0.9 V
       through a source: 2.40 uA from the supply and 2.33 uA into the line
       at ff_hot, 5.13 uA and 5.06 uA at fs_hot, against 0.0725 uA with OUT
       floating at ff_hot (``make datasheet``).
   * - R16
     - Device comments contradicted by simulation, and wake and load figures
       that a user needs.
     - Moderate
     - The comments on the switches, the VFP sink, the boost source, the
       one-shot, the detector pull-up and the output pair give the ranges
       that ``make op`` prints over the five corners and three common modes. The peak wake current and
       the phase margin at 20 and 47 pF are datasheet figures.
     - Comments checked against ``make op`` (schematic) and the supply bench. The
       datasheet gives the peak wake supply current (2.84 mA at tt, 3.69 mA
       at ff_hot) and the least phase margin over the grid at 20 pF (50.7
       degrees at sf_cold, the only corner under 55) and 47 pF (35.2 to 53.0
       degrees, under 55 at every corner). Macslew is specified for 10 pF.

Runs owed from the first review
-------------------------------

R3. ``make pdtable`` writes the table of every transistor's terminal voltages
and drain current in power-down at ff_hot (the power-down terminal-voltage
document). On the schematic the operating point draws 162 nA, most of it
through the enable inverter and NOR devices at L = 0.15 that hold the full
supply. The supply bench on the extracted blocks reads 0.073 uA at ff_hot.

R5. A pole-zero run of the broken loop at tt was tried with ngspice's ``pz``
on the ac bench. It returned over a hundred copies of one spurious complex
pair at 100 MHz and no usable poles, so the run is not kept. The loop is judged
by the ac bench's phase margin over the 17 common modes at every locked corner
and at the 32 crossings.

R8. The supply bench takes the length of power-down as a parameter
(``sleep_us``, 100 us by default). At ff_hot on the extracted blocks, 5 us
gives no figure because the output still charges its load at 1141 nA, while
20 us and 100 us give 0.0745 uA and 0.0732 uA (``signoff sim`` of the supply
bench with ``--at sleep_us=5,20,100``).

Findings on the drawn version and the second-version plan
---------------------------------------------------------

R17 to R23 concern the drawn first version and R24 to R28 the plan of the
second version. Figures are schematic figures of ``signoff run
signoff/macslew.toml`` in the working checkout at commit 209302f (2026-12-26) unless a
run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - A class-A amplifier on Macslew's own bias and input stage met every
       row at less current than Macslew, and slewed faster at equal current.
     - Serious for the product's claim
     - The second version: a slew boost, the bandwidth brought down to
       13 to 17 MHz at 0.9 V, and the output pair sized from its sf_cold
       current. The supply current is 273.4 uA at tt.
     - ``make classa`` (Class-A comparison, Findings): at 273.6 uA a
       class-A amplifier on Macslew's own bias and input stage slews its
       slower edge at 8.0 V/us at ss_cold and misses the rising slew row,
       against Macslew's 41.0 V/us at 273.4 uA; the least current at which
       the class-A amplifier meets every locked row is 275.3 uA. The rows
       ``quiescent_current_boost`` (at most 300 uA) and ``slew_merit`` (at
       least 1300 (V/us)pF/mA: 3334 at tt).
   * - R18
     - The whole amplifier's layout is never checked.
     - Serious
     - Not in this version. The next layout splits the top cell into
       macslew_core and the wire-load wrapper.
     - Open, under the key layout in signoff/pending.
   * - R19
     - The bottom mirror row has no dummies.
     - Serious for offset
     - Not in this version, as R18.
     - Open, under the key layout.
   * - R20
     - The top sources are not common-centroid.
     - Moderate
     - Not in this version, as R18.
     - Open, under the key layout.
   * - R21
     - Nothing collects carriers around the output NMOS.
     - Moderate
     - Not in this version, as R18.
     - Open, under the key layout.
   * - R22
     - A quick re-enable rang at ff_hot.
     - Moderate
     - The cascode generators, the class-AB stacks and the boost hang on the
       unboosted VBN2 and VBP2, and the one-shot feeds only PRE.
     - The reenable bench (EN high 60 ns, low 20 ns, high) with the row
       ``reenable_overshoot``: 45.7 mV at ff_hot against 50 mV.
   * - R23
     - ``make sim`` failed on a fresh clone for want of the GDS.
     - Moderate
     - ``make sim`` builds the GDS first.
     - On a fresh clone of commit 257840a, in a new virtual environment
       with an empty HOME, ``python3 -m pip install -r requirements.txt``
       and ``make sim`` ran: the GDS was built and the 14 benches ran at tt
       in 7 min 37 s; the recipe exits with 1 because four rows miss at tt
       (the phase margin with the boost held partway on, the offset stretch
       row and the boost's range on each side). ``make check`` is what CI
       runs.
   * - R24
     - A lower output current at the same widths takes the DC gain.
     - Serious
     - The output PMOS keeps the first version's density (30 um at about
       95 uA at tt).
     - ``dc_gain`` and ``dc_gain_target``: 72.1 dB at fs_hot and 0.2 V;
       ``dc_gain_mismatch``: 68.8 dB over 30 samples at fs_hot.
   * - R25
     - The boost turns off too slowly for the overshoot bound.
     - Serious
     - Each direction sums its sense into one rectifier and one mirror; the
       mirrors turn themselves off with their own current, and bleeds cut
       their tails.
     - ``boost_charge_rise`` and ``boost_charge_fall`` on the block bench:
       133.6 fC rising and 119.4 fC falling at ff_hot, against 175 fC, since
       the rising rectifier went to L = 0.75. ``overshoot``: 22.6 mV at
       ff_hot. Over 30 mismatch samples the rising charge reaches 349 fC at
       ff_hot (block bench, not a row), open under boost_dead_zone.
   * - R26
     - The partly-on boost adds loop gain that the ac bench never sees.
     - Serious
     - The boost rises over about 0.3 V beyond its dead zone, through
       100 kohm of degeneration.
     - ``phase_margin_boost``: 14.3 deg at sf_cold, missed and pending, with
       six attempts in the design notes. ``overshoot_small_steps`` and
       ``ringing_small_steps``: 38.9 mV and 0.47 mV at most.
   * - R27
     - The output-pole budget failed at sf_cold.
     - Serious
     - The output pair was sized from its sf_cold current, with 3.6 pF a
       path and 3 kohm nulling resistors.
     - ``phase_margin`` and ``phase_margin_target``: 73.8 deg at sf_cold;
       ``phase_margin_mismatch``: 66.5 deg over 30 samples.
   * - R28
     - The wake change did nothing, and the one-shot boosted the boost.
     - Serious
     - VBN2 and VBP2 come from the unboosted IBIN diode, and the boost's
       enable ENB rises only when the one-shot has ended.
     - The reenable bench above, and ``wake`` (0.306 us at ss_cold).

The lesser points of the review: the dead zone on the 10 mV common-mode
sweep is the boost_zone bench, with the rows ``boost_dead_zone_rise`` and
``boost_dead_zone_fall`` (86.1 and 96.1 mV at least, ff_hot, against
60 mV) and ``boost_range_rise`` and ``boost_range_fall`` (the boost acts
from 0.46 V up and up to 0.57 V below VDD at ss_cold, against 0.2 V,
missed and pending). Over 30 mismatch samples at 0.9 V the block bench
gives down to 18.6 mV rising and 25.0 mV falling against 60 mV, so it
stands open as boost_dead_zone. The unity-gain frequency at 0.2 V with
the PMOS pair alone is 5.4 MHz at ss_cold (ac bench). The bottom mirror was
rescaled to 33/0.75 at the output NMOS's density, and V(NA) - V(NG) lies
between -52 and 32 mV over the grid at the five corners (ac bench, nominal).
The model has a turn-off delay for each direction.

Runs still to come
------------------

The drawn second version (R18 to R21) and the datasheet (see the README).
``make crossings`` ran on the second version: every locked row holds at
the 32 crossings, and four of the project's own rows miss there (Corner
crossings).
