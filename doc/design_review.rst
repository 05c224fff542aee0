Design review
=============

The plan was reviewed before any device was sized, and the cases below were
worked by hand against its budgets. Each row names the run that now covers the
case. The figures quoted are schematic figures from ``signoff sim`` runs of the
named bench at the named corner, on the cells of the first transistor-level
version. Those that are row figures (71.2 dB, 66.8 degrees) were the same in
the ``signoff run`` of the clean-clone CI run.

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
     - The slew bench prints each edge and the least bottom-mirror input and
       cascode current during the fall (``fall_mirror_min_ua``,
       ``fall_cascode_min_ua``). It runs at every corner. At ss_cold the mirror
       input falls to 21.4 uA, not to zero, and the falling edge slews at
       14.4 V/us.
   * - R2
     - At ff and 85 C the output PMOS Vsg is too small for the top source and
       cascode above PG, so the cascode enters triode and the first stage loses
       its gain.
     - Serious
     - The output PMOS is 80/0.5 (first cut 120/0.35), which holds its Vsg near
       0.39 V at ff_hot with the NMOS pair off. The cascode gates were moved so
       both top devices keep a margin.
     - The ac bench prints ``pg_source_margin_v`` and ``pg_cascode_margin_v``
       (Vds minus Vdsat) at every common mode and corner. At ff_hot and a
       0.2 V common mode they are 0.037 V and 0.091 V, and the gain is
       71.2 dB.
   * - R3
     - In power-down each floating LVT PMOS holds the whole supply at Vgs = 0.
     - Serious
     - An SVT NMOS switch in series on the NG side of each floating pair opens
       in power-down.
     - The supply bench prints the drain current of the four floating devices
       while asleep. At ff_hot each is under 0.1 nA. The table of every
       device's terminal voltages in power-down is not written yet.
   * - R4
     - At ss_cold the PMOS pair is off above about 0.82 V, so the 0.9 V rows
       run on one pair.
     - Serious
     - One pair alone is sized for the bandwidth at ss_cold.
     - ``make cmsweep`` runs the ac bench at ss_cold from 0.60 V to 1.00 V in
       10 mV steps. The last run gave 17.7 MHz to 25.7 MHz and at least 66.6
       degrees. The 17 common modes of the locked grid run at every corner.
   * - R5
     - The output pole is lower than planned once the output gate capacitance
       is counted, and two parallel nulling paths halve the resistance.
     - Serious
     - Each Miller path has its own resistor (about 1.7 kohm with 1.8 pF). The
       whole loop, with every internal pole, is judged by the ac bench.
     - The ac bench at every corner over the common-mode grid. The least phase
       margin is 66.8 degrees at ss_cold. A pole-zero run of the broken loop is
       not built.
   * - R6
     - With the NMOS pair off the branch current and the floating source bias
       move, and an SVT mirror diode would leave the floating NMOS nearly off.
     - Serious
     - The bottom mirror is LVT at the output NMOS density (27/0.5 against
       100/0.5), so V(NA) tracks V(NG).
     - The ac bench prints the four floating currents, V(PA) - V(PG),
       V(NA) - V(NG) and the output current at every common mode and corner.
       At ff_hot V(NA) - V(NG) stays within 40 mV from 0.2 V to 1.78 V.
   * - R7
     - In a configuration of kind models the extracted rows are met on the
       schematic before any layout exists.
     - Moderate
     - The key ``layout`` stands in signoff/pending until the amplifier is
       drawn, and the results table marks every figure as a schematic one.
     - signoff/pending, printed by CI. The configuration of kind analog comes
       with the layout.
   * - R8
     - The power-down figure can read the current that charges the floating
       output.
     - Moderate
     - The supply bench holds power-down for 100 us, averages the last 2 us and
       prints no ``ipd_ua`` unless CL dV(OUT)/dt is under 10 nA.
     - The supply bench at ff_hot. With 25 us of power-down the output was
       still charging at 231 nA and no figure was printed. The comparison with
       5 us and 20 us is not run.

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
       to the VDD current. The planted fault ``ibias_switch_closed`` ties the
       switch gate to VDD. At ff_hot the VDD current alone then reads 0.15 uA,
       and the sum 10.2 uA, so the row fails as it must.

Runs still to come
------------------

Every bench named above exists now. In ``signoff run`` the slew, ac, wake,
follow and noise benches run at the five locked corners, the supply bench at
tt and ff_hot (the corners of its rows) and the offset bench at tt with 30
samples. ``make cmsweep`` runs at ss_cold only, by hand. These runs are not
built yet and come with the corner closure and the layout: the table of every
device's terminal voltages and leakage in power-down (R3), a pole-zero run of
the broken loop (R5), the supply bench with 5 us against 20 us of power-down
(R8), and the configuration of kind analog on the drawn amplifier (R7). The
corner crossings outside the locked corners (slow and cold at high supply,
fast and hot at low supply, passives against transistors) are not run yet.
