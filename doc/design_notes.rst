Design notes
============

These notes record each failure met while the first transistor-level version
was brought up, with its cause and fix. Every figure is a schematic figure on
the cells of that moment. Row figures come from
``signoff sim signoff/macslew.toml BENCH --corner CORNER``. Operating-point
figures (device currents, Vsg, Vds against Vdsat) come from a plain ngspice
``.op`` of the unity-gain buffer at 0.9 V or 0.2 V at that corner, a scratch
deck that is not kept in the project. The ac bench now prints the same
operating-point margins. The DC gain row and the two stretch rows missed their
limits on the way, and each attempt at them is recorded with the figure before
and after.

Quiescent current above budget
------------------------------

The first operating point at tt drew 577 uA from VDD, with 341 uA in the
output pair against the planned 250 uA. The class-AB loop sets the output
current through the ratio of the 15 uA diode stacks to the output devices, and
the series switch drop and the output devices' larger Vds put the real ratio
above the width ratio. Widening the stack devices that copy the output pair
(XMP3 and XMN5 of the class-AB block) by 1.36 gave 495 uA (.op at tt).
The limit of 600 uA was met throughout, so this is a budget note. After
the later resizing of the output pair the supply bench reads 440.5 uA at tt,
with about 206 uA in the output pair.

DC gain at ff_hot
-----------------

The ac bench at ff_hot met the 66 dB limit at no common mode. The output PMOS
(120/0.35) ran at a Vsg of only 0.20 V with the NMOS pair off, because its
short channel lowers its threshold at a large Vds, so the PG-side top cascode
had 55 mV across it and sat in triode. This is the case of review finding R2.

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - Attempt
     - Change
     - Least gain before
     - Least gain after
   * - 1
     - Output PMOS 120/0.35 to 80/0.5, with its stack diode scaled to match
     - 38.8 dB
     - 64.4 dB (vicm 0.2 V only)
   * - 2
     - Top and bottom summing cascodes to L = 1 with twice the width
     - 64.4 dB
     - 64.6 dB
   * - 3
     - Output NMOS 60/0.5 to 100/0.5 for a lower Vdsat at a 0.2 V output, with
       the bottom mirror and stack diode scaled to match
     - 64.6 dB
     - 63.9 dB
   * - 4
     - Cascode gates moved (XMB5 3/1, XMB7 0.6/1) so the top source and the
       bottom cascode are no longer at the edge of saturation
     - 63.9 dB
     - 69.3 dB

The operating point after attempt 3 showed the cause. The top source had
Vds 0.134 V against a Vdsat of 0.128 V and the bottom cascode 0.200 V against
0.145 V, so each side of the first stage lost most of its cascode gain. The
wider output NMOS of attempt 3 was kept because it lets the bottom mirror be
wider for offset. With the later input pair and compensation changes the
clean-clone run reads 71.2 dB at ff_hot and 0.2 V.

Phase margin after the input pairs were widened
-----------------------------------------------

The input pairs were widened (NMOS 6/0.5 to 16/0.5, PMOS 12/0.5 to 30/0.5) to
bring the offset sigma and the noise under their stretch limits. The larger
gm raised the unity-gain frequency and the phase margin at ss_cold fell from
60.0 to 55.5 degrees at a 0.7 V common mode, just above the 55 degree limit.
Each Miller capacitor went from 1.3 pF to 1.8 pF, which gave 66.8 degrees at
ss_cold and 71.7 degrees at ff_cold. The slew rate fell with it, to
14.4 V/us on the falling edge at ss_cold.

Offset and noise (stretch rows)
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - Attempt
     - Change
     - Before (tt)
     - After (tt)
   * - 1
     - The four DC gain attempts and the stack diode retuning above
     - 5.91 mV, 19.9 nV/rtHz
     - 5.62 mV, 20.3 nV/rtHz
   * - 2
     - Input pairs widened as above
     - 5.62 mV, 20.3 nV/rtHz
     - 3.995 mV, 15.8 nV/rtHz

The offset sigma now meets its stretch limit with almost no margin. The
bottom mirror (27/0.5 LVT) is the next contributor, and it cannot simply be
made longer because it must keep the output NMOS density.

Power-down figure withheld
--------------------------

With the first output PMOS (120/0.35) the supply bench at tt printed no
power-down figure. After 25 us asleep the floating output was still charging
the load at 48 nA, above the 10 nA the bench accepts. With the 80/0.5 output
PMOS the leakage is lower and the output charges more slowly, so at ff_hot
the output still carried 231 nA after 25 us and the row was not measured. The
bench now holds power-down for 100 us. The output then reaches VDD at ff_hot
and the figure is 0.152 uA.

Noise measure on the noise plot
-------------------------------

A ``meas noise`` on the input-referred spectrum found nothing in ngspice, and
indexing the spectrum of a one-point sweep failed because ngspice stores it as
a scalar. The noise bench runs a one-point ``.noise`` at 1 MHz and reads the
scalar directly.
