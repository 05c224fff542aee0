Design notes
============

These notes record each failure met while the amplifier was brought up,
closed over the corners, drawn and modelled, with its cause and fix. Up to
Drawn blocks every figure is a schematic figure on the cells of that moment.
From Drawn blocks on, each section says whether its figures are schematic or
extracted, and the figures of Device comments against the operating point
are schematic figures of ``make op``. Row figures come from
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

Class-AB stack headroom at slow PMOS and cold
---------------------------------------------

The corner lock moved to sf_cold (slow PMOS, fast NMOS, -40 C, 1.62 V, low
passives), where the first version had 46.2 degrees of phase margin at a
0.6 V common mode. The operating point there showed the cause. VFP sat at
15 mV, so the stack sink XMN3 was in triode (Vds - Vdsat = -0.085 V) and
carried 3.5 uA instead of 15 uA. The floating control PMOS XMP2 carried 3.2 uA
and the output pair 53 uA instead of about 200 uA, and the output pole fell
with its transconductance.

In equilibrium the stack gives VFP = VDD - Vsg(output PMOS) - Vsg(floating
PMOS), so only those two gate voltages set the sink's headroom. Two things
raised the floating device's Vsg. Its body was on VDD while its source sat
near PG, about 0.8 V lower, and it ran at about 2.2 uA/um at L = 0.5.
A DC sweep of pfet_01v8_lvt at sf and -40 C (Vsd 0.82 V) gave these Vsg
values:

.. list-table::
   :header-rows: 1

   * - Current density
     - L = 0.35
     - L = 0.5
     - L = 1
     - L = 2
   * - 0.1 uA/um
     - 0.52 V
     - 0.64 V
     - 0.73 V
     - 0.79 V
   * - 0.3 uA/um
     - 0.58 V
     - 0.70 V
     - 0.79 V
     - 0.86 V
   * - 1 uA/um
     - 0.65 V
     - 0.78 V
     - 0.88 V
     - 0.97 V
   * - 2.5 uA/um
     - 0.72 V
     - 0.85 V
     - 0.97 V
     - 1.09 V

The floating PMOS devices (XMP1, XMP2) and the stack diode that copies them
(XMP4) now sit in wells tied to their own sources, at L = 0.35 and about
0.4 uA/um. The output PMOS keeps its density, because the top summing stack
above PG needs its Vsg at fs_hot. Each step was run with the ac bench and an
operating-point deck at the locked corners (the operating-point prints are now
``make op``).

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Attempt
     - Change
     - sf_cold before
     - sf_cold after
   * - 1
     - Wells of XMP1, XMP2 and XMP4 on their sources
     - VFP 15 mV, stack 3.5 uA, output 53 uA (0.6 V)
     - VFP 41 mV, stack 7.9 uA, output 80 uA (0.6 V); phase margin not run
   * - 2
     - XMP1 and XMP2 from 10/0.5 to 30/0.5, XMP4 from 6.67/0.5 to 18/0.5
     - as above
     - VFP 65 mV, stack 10.7 uA, output 108 uA (0.6 V); phase margin not run
   * - 3
     - The same three devices at L = 0.35
     - as above
     - VFP 145 mV, stack 13.7 uA, output 129 uA (0.6 V); least phase margin
       66.3 degrees over 0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.2 and 1.42 V
   * - 4
     - XMP1 and XMP2 to 60/0.35, XMP4 to 36/0.35
     - as above
     - VFP 182 mV and sink margin 81 mV (0.9 V), stack 14.0 uA, output
       140 uA; least phase margin 66.0 degrees over the 17-point grid
       (1.42 V)

The later bottom-mirror change for offset (below) lowered the least phase
margin at sf_cold to 64.3 degrees. Short-channel effects are strong at
L = 0.35, and the diode XMP4 runs at a smaller Vsd than XMP2, so the
class-AB loop no longer copies current densities exactly. The output-pair
quiescent current at 0.9 V reads 250 uA at tt, 140 uA at sf_cold and ss_cold
and 347 uA at ff_hot. That is within a factor of two of tt, and the
quiescent-current row is judged at tt only.

DC gain at fs_hot
-----------------

At fs_hot (fast PMOS, 85 C, 1.62 V) the gain was 65.56 dB at a 0.2 V common
mode, because the output PMOS Vsg left the PG-side top source and cascode only
35 mV and 32 mV above Vdsat.

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - Attempt
     - Change
     - Least gain before
     - Least gain after
   * - 1
     - Class-AB stack change above (the output PMOS now runs at a slightly
       higher Vsg)
     - 65.56 dB
     - 70.70 dB (fs_hot, 0.2 V)
   * - 2
     - Cascode gate diode XMB5 from 3/1 to 2.2/1, so the top source gets
       more Vds (margin 37 to 71 mV) and the cascode less (104 to 67 mV)
     - 70.70 dB
     - 70.98 dB
   * - 3
     - Bottom mirror change for offset (below)
     - 70.98 dB
     - 72.04 dB

With 30 mismatch samples at fs_hot and 0.2 V the least gain was 67.2 dB
(``dc_gain_mismatch``, after attempt 2). At 0.2 V the output NMOS has only
79 mV of Vds above Vdsat at fs_hot, which limits the second stage's gain.

Missing bias current
--------------------

With EN high and no bias current the class-AB stacks carry nothing, so PG and
NG are held by nothing. The missing-bias bench (``nobias``) ramps the supply
in 10 us with EN tied high, once with IBIAS open and once with a source that
starts 30 us late. With the class-AB changes above and the power-down block of
the first version it read 446.5 uA at sf_cold and 477.3 uA at ss_cold while
the bias was missing.

The power-down block now has a bias detector. A half-size copy of the
reference diode, gated by IBIN, pulls a node low against a long PMOS pull-up
while the bias current flows. The core enable ENI is the NOR of the inverted
enable and that node, so every clamp except the IBIN and VBN clamps, the two
floating-pair switches and the one-shot wait for the bias. The IBIN and VBN
clamps follow EN alone. On ENI a VBN clamp would take the arriving bias current
through the 10 kohm filter resistor (0.65 V across 10 kohm is 65 uA, against
10 uA), so IBIN would never reach the detector's threshold. The bench now
reads at most 0.69 uA with the bias missing (ff_hot), and the late amplifier
settles to within 0.02 mV of its input 29 us after its bias arrives.

Bias input switch
-----------------

The 4/0.15 SVT switch sat at threshold with its source on the reference
diode. A 20/0.15 LVT switch dropped under 4 mV, but its leakage with the
IBIAS pin pulled up in power-down raised the power-down figure at ff_hot from
0.152 uA to 0.248 uA. At 20/0.5 the figure is 0.163 uA and the drop is 1.6 mV
(ff_hot) to 3.8 mV (fs_hot), which leaves 0.89 V or more for the outside
source at every locked corner.

Offset
------

Injecting 1 mV in series with one gate of each matched group gave the offset
gain of that group at tt and 0.9 V. A fixed-seed run of each group as a pair of
diodes at its own current (300 samples) gave its threshold mismatch. The
product of the two is the group's share of the offset sigma.

.. list-table::
   :header-rows: 1

   * - Group
     - Gain to the input
     - Pair sigma
     - Share
   * - NMOS input pair 16/0.5 LVT
     - 0.611
     - 2.98 mV
     - 1.82 mV
   * - PMOS input pair 30/0.5 LVT
     - 0.389
     - 3.48 mV
     - 1.35 mV
   * - Top sources 162/1
     - 1.30
     - 0.647 mV
     - 0.84 mV
   * - Bottom mirror 27/0.5 LVT
     - 1.54
     - 2.00 mV
     - 3.08 mV
   * - Cascodes and floating pairs
     - under 0.05
     -
     - negligible

The shares add in quadrature to 3.91 mV, against 4.01 mV from 300 samples of
the whole amplifier (``make offset300`` before the change). The bottom mirror
took the area.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Attempt
     - Change
     - Before (300 samples, tt)
     - After
   * - 1
     - Bottom mirror 27/0.5 to 54/1
     - 4.01 mV
     - 2.86 mV, but the least phase margin at sf_cold fell to 62.2 degrees
       (59.9 degrees over 30 samples at 1.42 V) from the mirror pole
   * - 2
     - Bottom mirror 40.5/0.75
     - 2.86 mV
     - 3.20 mV; least phase margin at sf_cold 64.3 degrees

Quiescent current
-----------------

The class-AB stack change raised the output-pair current at tt from about
206 uA to 250 uA and the supply bench's figure from 440.5 uA to 485.6 uA,
against 600 uA.

Drawn blocks
------------

Each block is drawn by its own module under layout/, reading every W and L
from the block's SPICE file when it draws, and layout/assembly.py places the
five blocks and draws the wires between them. Before any block was drawn, one
cell of each device kind (the four MOS flavours, a two-finger MOS,
cap_mim_m3_1 and res_high_po at W = 1.41 and W = 0.35) was extracted by Magic
and matched by netgen through ``signoff run`` of a configuration of kind
analog. Each came out as the schematic's device with its sizes, and the
dummies of the resistor and the MOS rows are dropped by the match.

The kit's current density depends on finger width, far more than the drawn
width would suggest. A DC sweep at tt (equal Vgs, Vds 0.9 V) gave these
densities relative to a 40 um device:

.. list-table::
   :header-rows: 1

   * - Device
     - 2.25 um
     - 3 um
     - 6 um
     - 12 um
   * - pfet_01v8, L = 1
     - 1.69
     - 1.50
     - 1.17
     - 1.05
   * - nfet_01v8, L = 2
     - 0.84
     - 0.84
     - 0.96
     - 0.99
   * - nfet_01v8_lvt, L = 0.5
     - 0.76
     - 0.78
     - 0.94
     - 0.99
   * - pfet_01v8_lvt, L = 0.5
     - 1.23
     - 1.16
     - 1.02
     - 1.00

A mirror therefore copies its ratio only where every device of the family is
drawn at the same finger width. The bias references are drawn at 3 um
(PMOS) and 2.25 um (NMOS) fingers, and so are the input tails and top sources.
The first class-AB layout drew the VFP sink and the VFN source at 4.5 um
fingers. By the sweep above those would have carried about 16 uA and 13 uA
instead of 15 uA, so both were redrawn at their references' finger widths
before any run of the whole amplifier. The stack devices that copy the output
pair and the floating pair use their originals' finger widths too. The bench
of each block alone feeds it from devices drawn as the bias block draws its
references.

The input stage's schematic carried four estimated wire loads (FL, FR, BL and
BR), which LVS refuses as ideal elements. They were removed, and the extracted
block now gives those nets 88 to 90 fF (FL, FR) and 40 to 41 fF (BL, BR)
against the 15 fF and 10 fF of the estimates. The top cell's wire loads come
from Magic's extraction of the assembly's straps alone (``make wires``) and
are 0.2 to 11.4 fF to ground, against the 15 to 50 fF estimated before. The
coupling of those straps to the metal of the blocks under them is not
counted.

Extracted against schematic
---------------------------

The same rows on the schematic (``signoff sim signoff/macslew.toml BENCH
--schematic --corner C``, one bench at one corner, 2026-12-25) and on the
extracted blocks (the CI run of commit 73d9519, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Row, corner
     - Schematic
     - Extracted
   * - Phase margin, sf_cold, least over the grid
     - 64.91 deg
     - 64.47 deg
   * - DC gain, fs_hot, 0.2 V
     - 72.04 dB
     - 69.93 dB
   * - Unity-gain bandwidth, fs_hot, 0.9 V
     - 25.68 MHz
     - 24.00 MHz
   * - Phase margin, 30 mismatch samples, sf_cold, 0.6 V
     - 67.56 deg
     - 65.54 deg
   * - DC gain, 30 mismatch samples, fs_hot, 0.2 V
     - 69.66 dB
     - 67.33 dB
   * - Slew rate, rising and falling, ss_cold
     - 17.17 and 14.43 V/us
     - 16.44 and 14.29 V/us
   * - Quiescent current, tt
     - 485.6 uA
     - 479.0 uA
   * - Voltage left for the bias source, tt
     - 1.119 V
     - 1.106 V

The schematic meets the design target of 70 dB at fs_hot and 0.2 V;
the extracted blocks lose 2.1 dB there and give 69.93 dB, which meets the
specification's 66 dB. The loss was not traced to a device. One possible
cause, not tested here, is that the top sources and the output pair are drawn
at finger widths whose current density differs from the schematic's single
device (see Drawn blocks), which would move the summing stack's Vds - Vdsat;
``make op`` reads device probes on the schematic only, because extraction
renumbers the devices. On the schematic the least of the 30 mismatch samples
is 69.66 dB.

Device comments against the operating point
-------------------------------------------

A reading of the device comments against ``make op`` found four ranges that
the circuit no longer gave. The precharge boost was given as 15 to 50 uA and
the one-shot as about 200 ns from about 1 uA of pull-up, while a woken
amplifier on the schematic averages 13.7 uA (sf_cold) to 43.8 uA (ff_hot) of
boost over a one-shot of 89 ns (ff_hot) to 246 ns (ss_cold), with 0.72 to
2.17 uA into the delay capacitor. The class-AB switches drop 2.4 to 15.4 mV
and 2.4 to 11.7 mV, and the control NMOS carries 13.2 to 29.4 uA. The comments
were written from the first lock's corners. They now give these ranges, and
``make op`` prints the boost, the delay pull-up, the one-shot and the bias
detector's pull-up (0.30 to 0.85 uA), so the next change of the power-down
block is read against them.

The same reading found that ``make op`` passed its top common mode as
``1.8-0.2``, so the 1.62 V corners were probed at 1.6 V instead of
VDD-0.2 V. The target now passes ``vdd-0.2``, which each corner evaluates at
its own supply. No figure in these notes or in the design review came from
that common mode.

Behavioural model
-----------------

The model (macslew/model.py) treats the buffer as a leaky integrator whose
rate is clipped at the slew rate of the pairs that conduct, followed by the
output pole. The unity-gain frequency, DC gain and output pole follow the
input common mode, and the slew rate depends on the edge and on the pairs
that conduct. The NMOS pair conducts while the higher input is above vn_on
and the PMOS pair while the lower input is below vp_off.

The model bench fits it from four block simulations at the corner: the open
loop over the common-mode grid (gain, crossover and phase margin, from which
the unity-gain frequency and the output pole of a two-pole loop follow), one
unity-gain step from 0.2 V to VDD-0.2 V and back (the slope in each zone of
conducting pairs, between 15 % and 85 % of the step), .noise at 0.9 V, and a
wake from sleep with the output at each rail (the power-down current from the
sleeping operating point, and one delay for the bias lines, chosen so that the
model reaches 10 mV of its final output as late as the slower block run
does). These decks wire the five blocks themselves (benches/model) and never
read the top cell. The bench then runs the follow bench on the whole circuit,
drives the model with the same input and enable, and compares the 1 mV
settling time of each edge.

The first fit at ff_hot failed. Its PMOS pair turns off only above 1.71 V and
its NMOS pair turns on at 0.51 V, so the steps never show a pair alone for
long enough to read its rate. Where only one pair conducts each edge gets
that pair's tail current, so a single-pair rate that the steps do not reach
is now taken from the same pair's other edge, or as the rest of the
both-pairs rising rate. With neither pair seen alone the two tails, drawn
equal, share that rate. model.json lists every rate found this way.

The model against the transistors (``make model``, ``signoff sim`` of the
model bench at the five corners on the extracted blocks, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising edge, transistors and model
     - Falling edge, transistors and model
     - Error
   * - tt
     - 59.1 and 58.8 ns
     - 115.8 and 112.1 ns
     - 3.1 %
   * - ss_cold
     - 86.4 and 82.4 ns
     - 135.3 and 128.4 ns
     - 5.1 %
   * - sf_cold
     - 76.1 and 74.5 ns
     - 91.3 and 86.3 ns
     - 5.5 %
   * - fs_hot
     - 76.4 and 75.0 ns
     - 153.6 and 140.4 ns
     - 8.6 %
   * - ff_hot
     - 48.1 and 45.7 ns
     - 87.0 and 94.9 ns
     - 9.0 %

The row holds the model to 15 % at tt. The model is slightly fast on most
falling edges, since it has no pole of the folding nodes or the bottom mirror.

The planted fault for this row wires the class-AB block's VBN port to the
cascode line in the top cell. In a ``signoff sim`` of the model bench with the
fault applied the falling edge at tt settled in 148.9 ns against the model's
111.9 ns, an error of 24.9 %. The other planted circuit fault puts both Miller
capacitors on PG. With it the phase margin at tt fell to 27.3 degrees at
0.9 V (``signoff sim`` of the ac bench).

Burst replay and the wake disturbance
-------------------------------------

The burst record (tests/cases/burst_record.csv) holds 14 bursts over
166.5 us, with EN high 40.5 % of the time and a 2 us guard from EN rising to
the first data. ``make burst`` replays it on the model at the five corners
and once on the extracted blocks at tt (``signoff sim`` of the burst bench,
2026-12-25). Every output error at the start of the data is under 0.11 mV.
The mean supply current at tt is 198.6 uA on the model and 202.8 uA on the
transistors.

The first replay read the mean supply current 5.4 % low. Each wake draws
about 145 pC from VDD beyond the quiescent current and the load's charge, and
the quiescent current falls to about 450 uA at 0.5 V and 1.3 V against
479 uA at 0.9 V. The model now takes a wake charge, fitted from the wake
block run, and a quiescent current that follows the input common mode, from
the operating points of the open-loop run. The gap fell to 2.1 %.

The transistor run shows what the model leaves out on waking. For about
80 ns after EN rises the output moves up to 122 mV away from its new level,
then overshoots by up to 199 mV and rings with a period of about 5 ns for
about 30 ns. It is within 10 mV about 0.2 us after EN rises, so the wake row
and the 2 us guard hold, but a threshold line sees the disturbance. Its
cause has not been traced. The model holds the output still for the bias
delay and then slews and settles without ringing.

A wake from a sleeping output at tt with the inner lines saved (a
``signoff sim`` of a copy of the wake bench, extracted blocks, 2026-12-25)
shows the bias lines far from their settled values while the one-shot is
high, for about 150 ns after EN rises: VBN at 0.84 V against 0.69 V, VCN at
1.31 V against 0.87 V, VCP at 0.15 V against 0.46 V and VFN at 1.59 V
against 1.33 V. VFN also dips to -0.42 V about 60 ns after EN rises, which
forward-biases the junctions on that line for a few tens of nanoseconds. The
supply current peaks at 1.96 mA. The output rings just after VCN and VFN
rise from near VSS to their boosted levels, about 80 ns after EN rises. A one-shot that boosts
the reference less, or only the mirror lines and not the cascode lines,
would be the first thing to try. It has not been tried, since the wake row
is met with a large margin (0.169 us at ss_cold against 2 us).

Second version
--------------

The second version adds the slew boost and brings the bandwidth and the
output pair's current down to what the rows need. Every figure in this part
is a schematic figure of ``signoff sim signoff/macslew.toml BENCH --corner
CORNER --schematic``, or of ``signoff run signoff/macslew.toml``, on the
cells of that moment, since the changed blocks lost their layout keys.

Output pair, compensation and top sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top sources went from 67.5 uA to 55 uA, the class-AB stacks from 15 uA
to 5 uA, the output pair from 80 and 100 um to 30 and 33 um at the first
version's density, and each Miller path to 3.6 pF. Before the boost was
added the supply bench read 287.5 uA at tt with the first version's bias
block, and the bottom mirror kept at least 6.7 uA during the fall at
ss_cold (``make op``). The nulling resistors were swept on the ac bench over
the grid at sf_cold with no boost in the circuit:

.. list-table::
   :header-rows: 1

   * - res_high_po length
     - Least phase margin at sf_cold
   * - 5.5 um (about 1.5 kohm)
     - 57.2 deg
   * - 7.3 um (about 2 kohm)
     - 62.2 deg
   * - 9.5 um (about 2.5 kohm)
     - 68.2 deg
   * - 12 um (about 3 kohm)
     - 73.2 deg
   * - 15 um (about 3.7 kohm)
     - 78.9 deg, with 21.9 MHz at tt, over the 20 MHz band

The 12 um resistor was kept. Its zero sits near the unity-gain frequency, so
the settling has a slow doublet tail (see the model below), but it holds the
phase margin once the boost adds its gain.

Slew boost, sense circuit
~~~~~~~~~~~~~~~~~~~~~~~~~

Three sense circuits failed before the one in the cell.

* Flipped voltage followers holding each sense source worked at 0.9 V but
  regulate only over about 0.4 V of input. Above that window the held node
  drops to the shunt's Vgs and the sense device turns on at rest: 28 uA of
  rest current into the gates at tt and 59 uA at ff_hot, and 229 to 410 fC
  of charge after turn-off.
* Class-AB holders behind a two-device level shift need the input at least
  Vgs,n + Vsg,p from the rail, so at ss_cold and sf_cold both senses starve
  between about 0.57 V and 1.05 V: 1 to 8 uA of boost and a dead zone of
  0.35 to 0.7 V at 0.9 V.
* Class-A pairs with a high-gain mirror behind a current rectifier reach the
  rows' boost from a few microamperes of tail, and a diode-connected mirror
  turns itself off with its own current, but the first cut missed on three
  counts. The LVT rectifier copy leaked 33 uA at fs_hot and ff_hot at rest,
  because a pfet_01v8_lvt at zero Vsg still conducts there. A mirror of one
  1.2 um diode to one 4.8 um copy gave a ratio of 2.3, because the kit bins
  the models by width. And 8 um by 1 um loads at 1.5 uA took 10 to 20 ns to
  swing, so 1000 fC of charge followed the zero crossing.

The cell keeps the class-A pairs. Each pair's drain goes straight onto its
rectifier, so the pair's tail is the only standing current. The loads and
the rectifier run at L = 1, against the leakage and the drain-induced
barrier lowering at fs_hot, with an SVT switch in series so that no LVT PMOS
stands across the supply asleep. Every ratio is a bank of equal units.
Bleeds at BN and BP cut the mirrors' subthreshold tails, and 0.1 uA
keep-alives hold the loads and the rectifiers just on, so they turn on
without slewing their gates. The block bench then read 5.8 to 9.6 uA
standing, under 1.5 nA into the gates at rest and 25 to 185 fC after
turn-off over the five corners.

Slew boost over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The first ``signoff run`` on the amplifier missed the phase margin over 30
mismatch samples (23.9 deg at sf_cold and 0.6 V) and the offset stretch row
(8.56 mV). Over 30 samples of the boost block alone, the dead zone spread by
27 to 50 mV, and in a few samples the falling side was on at rest, with up
to 35 uA into the gates. The falling side's bleed, 2 uA against 0.6 uA of
keep-alive through its gain of 6, left too little margin against the
mismatch of its 2/0.5 copy mirror. The bleed went to 3 uA, the copy mirror
to 4/1, and the falling gain from 16 to 19 to keep the slew. Over 30 samples
the rest current into PG is then at most 1.4 nA at every corner. A first
fix with a 4 uA bleed left the falling edge at 28.3 V/us at ss_cold, and
one with larger rising loads (4/2) doubled the rising turn-off charge.

An input stage with a larger bottom mirror (44/1) and top sources (198/1.5)
cut the offset to 3.34 mV over 30 samples, but the same run lost the rising
slew at ss_cold (36.9 V/us), the ringing row (1.98 mV at ff_hot) and the
small-step overshoot (59.8 mV at ff_hot), so it was not kept.

Unboosted bias lines and the boost enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The IBIN diode now makes the unboosted VBN2, and the one-shot feeds PRE, a
half-unit diode of its own behind which VBN and VBP are made. Three failures
were met on the way, each on the schematic with the first version's other
blocks and no boost.

* VBP2 first had the low-voltage cascode on VCP. VCP takes about 300 ns to
  slew the top cascodes' gates on a wake, and the cascode stayed off until
  then, so VBP2 undershot to 0.78 V against 0.99 V and drove VCN to 1.42 V
  and VFN to 1.62 V at ff_hot. The VBP2 diode and its copy lost the cascode.
  The copy reads 2 to 3 % low at 0.5 V of Vsd.
* The precharge source kept at 3/2 ran the half-unit diode up to 9.8 times
  its current and left 110 mV of overshoot on a quick re-enable at ff_hot.
  At 1.5/2 it gives 7 to 24 uA and 9.1 mV.
* Halving the cascode-gate devices by width moved VCP up 49 mV and VCN down
  30 mV, so XMB5 was halved by length and XMB7 set to 0.55/2.2, within 15 mV
  of the first version's levels.

ENB is the NOR of ENIB and the delayed one-shot node, so it rises 92 to
257 ns after ENI and falls with it, and a 20 ns low on EN restarts the
one-shot. The bias block draws 23.0 uA at tt (block bench).

Power-down figure withheld at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the smaller output PMOS the output charges its load more slowly in
power-down. After 100 us the supply bench at ff_hot still saw 42.7 nA of
load current and withheld the figure, so the row had no value. The bench now
sleeps 300 us, and reads 0.177 uA at ff_hot.

Device comments of the second version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make op`` on the final cells (schematic, five corners, 0.2 V, 0.9 V and
VDD-0.2 V) gives an output quiescent current of 37 to 124 uA (97.8 uA at tt
and 0.9 V), stack currents of 4.1 to 5.0 uA, at least 0.107 V across the VFP
sink (sf_cold), 1.5 to 9.5 mV across the class-AB switches, at least 6.6 uA
in the bottom mirror during the fall, 7.5 to 23.8 uA of precharge and a
one-shot of 90 to 247 ns. The comments on the two switches and on the
floating control NMOS were corrected to these ranges. The boost's devices are
not probed by ``make op``; their comments rest on the block bench.

Rising turn-off charge: shorter rectifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rising side turned off slowest at ff_hot: the LVT PMOS rectifier RP and
its six copies, at L = 1, hold about 35 fF, which the pair's differential
current alone lifts back to VDDB after the error crosses zero. Each change
was run with ``signoff sim`` of the block bench at the five corners, the
slew bench at the five corners, the small-step bench and the held-boost ac
bench at sf_cold and ff_hot (schematic):

.. list-table::
   :header-rows: 1

   * - Rectifier and copies
     - Keep-alive on RP
     - Charge after turn-off, ff_hot
     - Standing current, ff_hot
     - Rising slew, ss_cold
   * - L = 1 (before)
     - 0.1 uA
     - 185.3 fC
     - 9.43 uA
     - 40.71 V/us
   * - L = 0.5
     - 0.1 uA
     - 160.2 fC
     - 11.79 uA, with 51.8 mV of small-step overshoot at ff_hot
     - 41.62 V/us
   * - L = 0.75
     - 0.1 uA
     - 149.7 fC
     - 10.01 uA
     - 41.93 V/us
   * - L = 0.75 (kept)
     - 0.05 uA
     - 133.6 fC
     - 9.64 uA
     - 41.00 V/us

At L = 0.5 the copies' drain-induced barrier lowering lets them carry
several times the keep-alive into the bleed at ff_hot, which is standing
current. Halving the rectifier's keep-alive removes most of what L = 0.75
still drew. The small-step overshoot at ff_hot went from 48.5 mV to 38.9 mV
with the kept change.

Dead zone over the common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block bench reads the dead zone at 0.9 V only. The boost_zone bench
sweeps the error at every 10 mV of common mode from 0.2 V to VDD-0.2 V,
with INP held between the rails, and ``python3 -m macslew.measure zone``
reads the least error at which 1 uA leaves or enters PG. A first form swept
the common mode and the error in one nested DC sweep and took over ten
minutes for one corner, stepping gmin at the points where INP left the
rails; a loop of one error sweep per common mode, with INP kept between the
rails and 4 mV error steps, runs the five corners in about eight minutes
(``signoff sim signoff/macslew.toml boost_zone``, schematic, five corners,
on the kept cells):

* the least dead zone is 86.1 mV rising (ff_hot) and 96.1 mV falling
  (ff_hot), so no common mode brings it under 60 mV;
* the rising side's dead zone is 200 mV or less from 0.33 V (ff_hot) to
  0.46 V (ss_cold) upwards, and the falling side's up to 1.05 V (ss_cold,
  sf_cold) to 1.78 V (ff_hot); each side widens to 310 to 445 mV towards
  the rail its pair cannot follow.

The two range rows (at most 0.2 V from the rail) miss by 0.26 V rising and
0.37 V falling: a single NMOS pair for rising outputs and a single PMOS pair
for falling ones cannot see steps near the rail they face. The
specification's plan of sense pairs summed before one mirror a side needs a
second pair on each side, and with it a tail of its own inside the 10 uA
standing budget; that is not built.

One attempt at the range rows split each pair's tail: three units at
L = 4 (NMOS) and L = 2 (PMOS) into each source, with the two degeneration
resistors in series between the sources, so that no tail current crosses
them at balance and the tail keeps 0.15 V more headroom. On the five
corners (block, zone, slew, small-step and held-boost benches, schematic)
the rising side then acted from 0.26 to 0.39 V up (gap 0.39 V at ss_cold,
from 0.46 V) and the falling side to 0.2 to 0.48 V below VDD (from 0.57 V),
the boost at a 1 V error rose to 182.9 uA rising at ss_cold and the standing
current fell to 8.9 uA at ff_hot, but the least dead zone fell to 63.4 mV
(ss_cold, 0.61 V) and the falling slew read 37.9 V/us at ss_cold and
32.3 V/us at fs_hot. Not kept.

The falling slew row rests on the first dive of the output. On the kept
cells the boosted fall reaches 0.58 V at ss_cold before the gates recoil
(slew bench, ss_cold), 20 mV under the step's 80 % point at 0.6 V, and the
row reads 121.1 V/us; a dive that stops above 0.6 V reads 30 to 40 V/us,
because the rest of the fall is the slow settling after the recoil. The
split tails stopped the dive at 0.61 V at ss_cold and 0.62 V at fs_hot.

Device comments of the boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make op`` does not probe the boost. Its comments gave the design values of
its tails (3 uA), bleeds (5 and 3 uA) and keep-alives (0.1 uA), taken as
units of the 10 uA lines. An operating point of the supply bench's deck at
0.9 V at the five corners (schematic, run by hand on the signoff run's
decks at 209302f), and of the block bench's with the boost on, read
otherwise: the NMOS tail's units carry 0.58 to 0.89 uA (1.7 to 2.7 uA in
all), the PMOS tail's 1.30 to 1.37 uA at tt and the hot corners but 0.40 to
0.49 uA at ss_cold and sf_cold, where it has little room at 0.9 V, the
bleeds 3.2 to 4.7 uA (sink side) and 4.4 to 4.8 uA (source side) once on,
and the PMOS keep-alives 0.18 to 0.20 uA: a unit of 0.9/2 does not carry a
tenth of what the 9/2 diode on the same line carries. The comments now give
these ranges, and the pair comments give where each side acts from the
boost_zone bench.

Dead zone over mismatch
~~~~~~~~~~~~~~~~~~~~~~~

Over 30 mismatch samples at 0.9 V (``signoff sim signoff/macslew.toml
block_boost --samples 30``, five corners, schematic, on the kept cells) the
rising dead zone spans 18.6 to 163 mV (least at sf_cold) and the falling one
25.0 to 249 mV (least at ff_hot), against 60 to 200 mV; the same samples draw
5.1 to 12.5 uA standing and leave 5 to 349 fC after turn-off, while the rest
current into the gates stays under 2.3 nA. The threshold is the pair's
differential current reaching a sixth of the bleed, 0.5 to 0.8 uA of a
1.7 to 2.7 uA tail (the operating points below), and the load mirrors run in weak inversion, where a few millivolts of
threshold mismatch move their current by 10 to 20 %; through the 100 kohm
degeneration that is tens of millivolts of dead zone. Loads of 1/2 (rising)
and 1/4 (falling) in strong inversion lowered that gain, but their larger
Vsg put the rising pair's drains at different voltages at high common mode,
and the boost turned on at rest: 63 uA into NG at ff_hot (block bench, five
corners), with 288 fC after turn-off at sf_cold. The loads were put back,
and the dead zone over mismatch stands open in signoff/pending.

Class-A comparison at equal current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search of ``make classa`` first meets every locked row with 13 source
units, 36 um of MIM and 13 um of nulling resistor, at 275.3 uA at tt. The
least-current cell now has those sizes. The equal-current cell has the same
capacitor and resistor and 12.81 units, set between the search's 12 and 13
units (266.3 and 275.3 uA) to Macslew's quiescent current; it draws
273.6 uA against Macslew's 273.4 uA, and misses the rising slew row at
ss_cold. The script first refused two cells of one source size, because it
separates the fixed current of the bias block and input stage from the
output source by the two cells' sizes; with 12.81 and 13 units it can. Its
test now reads two cells of its own case folder.

Crossings of the second version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` first stopped because ``signoff sim`` exits with 1 when
any row misses, and the second version's own rows miss at some crossings.
The script now reads the values of such a run, and lists the project's own
rows that the same benches judge below the locked rows' table. Every locked
row holds at the 32 crossings; the rising slew with the boost falls to
29.3 V/us (sf, 1.62 V, cold, high passives), the overshoot rises to
96.8 mV (sf, 1.98 V, cold, high), the excursion after 100 ns to 3.04 mV
(ss, 1.62 V, hot, low) and the unity-gain frequency at 0.9 V to 26.1 MHz
(fs, 1.98 V, cold, high). Those rows are judged at the five locked corners,
where they hold; the crossings stand open in signoff/pending.

Bias and power-down cells of the layout script
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

layout/macslew.py reads the second version's netlists for these two blocks
too, but its bias drawing places one res_high_po where the unboosted lines
need two, and its power-down drawing labels none of ENB, VBN2, VBP2, BN and
BP. A trial ``signoff run --only drc,lvs`` of a scratch configuration
holding the two cells (2026-12-26) found both clean in DRC and both failing
LVS on those counts. They stay out of the layout configuration until they
are drawn again; the fix belongs to the drawing of the second version.

Stale fault patch
~~~~~~~~~~~~~~~~~

The planted fault that swaps the boost's sense inputs is a patch of
cells/macslew_boost.py, and its context held the two pairs' comments. When
those comments were corrected to the operating-point ranges, the patch no
longer applied and the faults check of the CI run at f1af81f ended in an
error (SIGNOFF FAIL, CI red). The patch was typed out again from the
corrected script with the same swap; every planted patch was then checked
with ``patch --dry-run`` on an export of the tree.

Rows missed after three attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row below stands in signoff/pending with its best figure. The
"committed" row of each table gives the kept cells' figure in
``signoff run signoff/macslew.toml`` on the working checkout at commit
209302f (schematic, 2026-12-26).

Model against the transistors (``model_settle``, at most 15 % at tt). The
boosted slew ends where the error falls back into the dead zone, about
0.1 V from the final value; the boost's current through the 3 kohm nulling
resistor has held each output gate about I x Rz past the Miller capacitor's
side, so the gates recoil when it stops and the output stalls (rising) or
moves back by up to 300 mV (falling). The rest is the loop's own linear
settling: 20 mV steps on the follow bench's deck at tt settle to 1 % of
the step in 60 ns at 1.4 V and 131 ns at 0.4 V, the time constant of the
unity-gain frequency there (about 13 and 30 ns). The model slews and
settles without the recoil, and its 1 mV settling time moves by tens of
per cent with the fitted turn-off delay.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Error before
     - Error after
   * - 1
     - Boost rate added to the clipped first-stage rate, with a first-order
       lag fitted from the block's charge after turn-off
     - 3.1 % (first version)
     - 19.2 %
   * - 2
     - The lag replaced by a turn-off delay, and the boost table taken at
       the 0.4 V and 1.4 V levels of the steps
     - 19.2 %
     - 25.4 %
   * - 3
     - One delay for each direction, with the falling ramp read in the
       model's sign
     - 25.4 %
     - 53 %
   * - 4
     - The nulling zero of the Miller paths in the model, from the
       compensation block's Rz and Cc
     - 53 %
     - 24.6 %
   * - 5
     - In the circuit, 2 kohm nulling resistors (7.3 um)
     - 24.6 %
     - 5.8 %, but the rising slew fell to 37.3 V/us at ss_cold, the
       overshoot rose to 62.8 mV at ff_hot and the phase margin with the
       boost partway on to 6.9 deg, so the circuit change was not kept
   * - 6
     - In the circuit, the boost's outputs moved from PG and NG to the
       Miller capacitors' side of the nulling resistors, so that no boost
       current crosses Rz
     - 32.4 %
     - the follow bench settled in 161.9 ns at tt (against 200.4 ns), but
       the phase margin with the boost held partway on fell to -38.2 deg,
       the overshoot rose to 217.7 mV and the ringing to 24.1 mV, because
       the boost's current then reaches the output through Cc ahead of the
       output stage; not kept, the model bench not run
   * - 7
     - In the model, on the kept cells (52.1 % as fitted): the turn-off
       delay set by hand from 0 to 12 ns in place of the fitted 4.5 and
       4.1 ns
     - 52.1 %
     - rising -4.8 % and falling -20.8 % at 0 ns, 9.5 % and -20.0 % at
       8 ns, 41.3 % and -0.8 % at 12 ns; no delay meets both edges
   * - 8
     - In the model, an output stage whose current grows as the sinh of its
       drive (a class-AB pair), v_ab from 0.03 V to 1.5 V output-referred
     - 52.1 %
     - 35.2 % and -10.5 % at 0.03 V, 11.9 % and -14.9 % at 0.5 V only,
       0.1 % and -20.0 % at 0.8 V; the output devices' quiescent
       transconductance gives about 0.07 V, where the error is 31 %, so a
       v_ab of 0.5 V would be a fit to the row and was not kept
   * - 9
     - In the circuit, anti-parallel LVT PMOS diodes (8/0.35, each in a well
       on its source) across each nulling resistor, to cut the gates'
       recoil
     - 52.1 %
     - the follow bench's deck at tt, run by hand on a copy of the cells,
       settled rising in 110.9 ns (against 81.5 ns) and falling in
       196.3 ns (against 200.5 ns); the model bench not run; not kept
   * - committed
     - The rectifier change above, model as in attempt 4
     -
     - 52.1 % (rising 39.0 ns against 81.5 ns, falling 136.1 ns against
       200.5 ns)

Attempts 7 and 8 ran the model on the follow bench's record of the kept
cells at tt (``signoff sim signoff/macslew.toml model --corner tt
--schematic``) with the fitted parameters changed in a scratch script, not
in macslew/model.py.

Phase margin with the boost held partway on (``phase_margin_boost``, at least
45 deg at sf_cold and ff_hot). A DC source of 0.25 V in series with the
boost's INP leaves the boost's own error at 85 to 200 mV, inside its soft
rise, while the input stage takes up its standing current 100 to 130 mV off
balance, with its own gain reduced. The loop's unity-gain frequency then
doubles to 20 to 36 MHz. At sf_cold, 0.4 V and -0.25 V the falling boost's
mirror diode carries 0.82 uA for 13.6 uA into each gate (an operating point
of the held bench), so the mirror's gate line, 38 units of 1/0.25, has a
pole near 40 MHz, and the boost's own transconductance is about 0.76 mS
against the input stage's 0.3 mS. The transient rows do not show it: the
steps of 60 to 600 mV ring by at most 0.47 mV after 100 ns.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least phase margin before
     - After
   * - 1
     - First boost that met the slew and overshoot rows
     - none
     - 23.2 deg (sf_cold, 0.4 V, -0.25 V)
   * - 2
     - Degeneration resistors 100 um to 160 um, bleeds 5 and 2 uA to 3 and
       1 uA, for a softer rise at the same dead zone
     - 23.2 deg
     - 31.3 deg, with the rising slew at 37.5 V/us at ss_cold and 3.3 uA of
       rest current at fs_hot
   * - 3
     - Output mirror gains 17 and 16 down to 12 and 11
     - 23.2 deg
     - 38.5 deg, with 28.8 V/us at ss_cold
   * - 4
     - Falling mirror gain 19 down to 10
     - 14.3 deg
     - 41.3 deg on the falling side (sf_cold, 0.5 V), the rising side
       unchanged at 28.7 deg (ff_hot, 1.1 V); the falling slew fell to
       21.2 V/us at fs_hot, because the falling edge then no longer passes
       20 % of its step before the gates recoil
   * - 5
     - Output mirror units 0.5/0.25 and 1/0.25 shrunk to 0.42/0.15 and
       0.6/0.15, for a faster mirror gate line
     - 14.3 deg
     - 26.8 deg, with 188 nA of rest current into NG at ff_hot, 32.3 V/us
       rising at ss_cold and 64.6 mV of small-step overshoot at ff_hot
   * - 6
     - Boost outputs on the Miller capacitors' side of Rz (model attempt 6)
     - 14.3 deg
     - -38.2 deg
   * - committed
     - Falling gain 19, mirror units as before
     -
     - 14.3 deg

Charge after turn-off, rising (``boost_charge_rise``, at most 175 fC at
ss_cold and ff_hot, the error ramped through zero at 50 V/us on the block
bench). The row was missed after three attempts and is met by the fourth.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Charge at ff_hot before
     - After
   * - 1
     - Sink mirror gain 16
     - none
     - 170.6 fC, with 38.3 V/us rising at ss_cold
   * - 2
     - Sink mirror gain 17, for the slew at ss_cold
     - 170.6 fC
     - 185.3 fC
   * - 3
     - Gains 12 and 11
     - 185.3 fC
     - 116.1 fC, with 28.8 V/us at ss_cold
   * - 4 (kept)
     - Gain 17, rectifier and copies at L = 0.75, its keep-alive 0.05 uA
       (above)
     - 185.3 fC
     - 133.6 fC, with 41.0 V/us at ss_cold
