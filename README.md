# Macslew

Macslew is a rail-to-rail class-AB buffer amplifier for SKY130. It drives the
decision-threshold and common-mode lines of a burst-mode optical receiver,
slews both edges into 10 pF at 40 V/us or more at the five sign-off corners,
and sleeps between bursts. It runs from 1.62 V to 1.98 V between -40 C and
85 C.

The amplifier is a two-stage Miller design. Complementary LVT input pairs are
summed in a folded cascode. A floating class-AB control (two floating LVT
transistors between PG and NG) drives the common-source output pair, and a
copy of the same two transistors in the other summing branch acts as a
floating current source. A slew boost senses INP - INN with a class-A NMOS
pair for rising outputs and a PMOS pair for falling ones. Inside a dead zone
of about 90 to 160 mV (block bench at 0.9 V, schematic) it is off; beyond it, it pulls equal currents out of
PG and NG (or pushes them in) through one mirror for each direction, so the
class-AB output delivers CL dV/dt on both edges from an idle current of about
98 uA at tt (make op on the cells of e606a2b, schematic; the class-AB block has not changed since). Enable-driven clamps put every bias line and both output gates at a
rail in power-down. A one-shot boosts the input tails' and top sources' bias
lines for about 100 to 250 ns on wake-up, while the cascode generators, the
class-AB stacks and the slew boost hang on unboosted lines, and the boost is
enabled only once the one-shot has ended. A bias detector holds the
amplifier in power-down while no current flows into IBIAS, so a missing or
late bias source leaves the output pair off.

```
                 EN        IBIAS (10 uA in)
                 |           |
          +------v-----------v------+
          | power-down: enable      |  ENI, ENB, clamps on every bias line,
          | buffer, one-shot, IBIAS |  PG, NG and the boost mirrors
          | switch, clamps          |
          +------------+------------+
                       | IBIN, PRE
          +------------v------------+
          | bias: cascoded mirrors  |  VBN VCN VBP VCP (boosted on wake)
          |                         |  VBN2 VBP2 (never boosted)
          +------------+------------+
                       |
  INP --->+------------v------------+  PA NA  +-----------------------+
  INN --->| input: LVT NMOS and     |-------->| class AB: floating    |
    |     | PMOS pairs, folded      |  PG NG  | source, floating      |---+---> OUT
    |     | cascode summing         |-------->| control, output pair  |   |
    |     +-------------------------+    ^    +-----------+-----------+   |
    |                                    |      PG, NG    |               |
    |     +-------------------------+    |    +-----------+-----------+   |
    +---->| slew boost: dead-zone   |----+    | compensation: 2 x     |<--+
          | sense pairs, rectifiers |         | (3.6 pF MIM + Rz)     |
          | and one mirror a side   |         +-----------------------+
          +-------------------------+
```

## Results

The figures are from `signoff run signoff/macslew.toml` on the second
version, run in the working checkout at commit 209302f (2026-12-26);
`.ci/run` on clean clones of commits 257840a and 7020c27, with an empty
HOME (553 s and 542 s), printed the same figures for all 40 rows. Every block of the second version is simulated from its schematic,
with the top cell's estimated wire loads, because each changed block lost
its layout key: every figure is a **schematic** figure. The last line of
that run is SIGNOFF OPEN, not a sign-off: every item that fails stands in
signoff/pending (below). Where a row runs over the common-mode grid, the
figure given is the least over the grid. The corners are the five of the
locked specification. Input steps are driven through 1 kohm with 5 ns
edges.

| Row | Limit | Worst figure | Corner | Typical (tt) |
|---|---|---|---|---|
| Slew rate, rising | at least 8 V/us | 41.00 V/us | ss_cold | 91.16 V/us |
| Slew rate, falling | at least 8 V/us | 121.1 V/us | ss_cold | 250.5 V/us |
| Unity-gain bandwidth at 0.9 V | at least 8 MHz | 13.23 MHz | fs_hot | 16.29 MHz |
| Phase margin, 0.2 V to VDD-0.2 V | at least 55 deg | 73.79 deg | sf_cold, VDD-0.2 V | 84.28 deg |
| DC gain, 0.2 V to VDD-0.2 V | at least 66 dB | 72.05 dB | fs_hot, 0.2 V | 83.23 dB |
| Wake-up to within 10 mV | at most 2 us | 0.306 us | ss_cold | 0.234 us |
| Power-down current | at most 0.5 uA | 0.192 uA | ff_hot | not judged |
| Quiescent current | at most 600 uA | 273.4 uA | tt | 273.4 uA |
| 1 mV settling, woken from sleep, typical | at most 500 ns | 200.5 ns | tt | 200.5 ns |
| 1 mV settling, woken from sleep, every corner | at most 1000 ns | 273.3 ns | fs_hot | 200.5 ns |
| Behavioural model against transistors, 1 mV settling | at most 15 % | **52.1 %, missed** | tt | 52.1 % |
| Offset sigma, 30 samples (stretch) | at most 4 mV | **4.03 mV, missed** | tt | 4.03 mV |
| Noise at 1 MHz (stretch) | at most 20 nV/rtHz | 17.31 nV/rtHz | fs_hot | 14.44 nV/rtHz |

The project's own rows, in the same run:

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| Slew rate with the boost, each edge | at least 40 V/us | 41.00 V/us rising | ss_cold |
| Overshoot on the 0.4 V to 1.4 V step | at most 50 mV | 22.58 mV | ff_hot |
| Excursion past the final value after 100 ns, that step | at most 1 mV | 0.89 mV | tt |
| Overshoot on steps of 60 to 600 mV about 0.9 V | at most 50 mV | 38.87 mV | ff_hot |
| Excursion past the final value after 100 ns, those steps | at most 1 mV | 0.47 mV | sf_cold |
| Quiescent current of the second version | at most 300 uA | 273.4 uA | tt |
| Slower edge x 10 pF / quiescent current | at least 1300 (V/us)pF/mA | 3334 | tt |
| Phase margin with the boost held partway on | at least 45 deg | **14.30 deg, missed** | sf_cold, 0.4 V |
| Overshoot after a quick re-enable (EN low 20 ns, 60 ns into a wake from a rail) | at most 50 mV | 45.69 mV | ff_hot |
| Boost alone: charge after turn-off, rising | at most 175 fC | 133.6 fC | ff_hot |
| Boost alone: charge after turn-off, falling | at most 175 fC | 119.4 fC | ff_hot |
| Boost alone: current at a 1 V error, rising and falling | at least 100 uA | 135.0 uA rising | ss_cold |
| Boost alone: current into PG and NG at rest | at most 20 nA | 0.45 nA | ff_hot |
| Boost alone: standing current | at most 10 uA | 9.64 uA | ff_hot |
| Boost alone: dead zone, 0.2 V to VDD-0.2 V in 10 mV steps | at least 60 mV | 86.1 mV rising, 96.1 mV falling | ff_hot |
| Boost alone: distance from the rail where the boost stops acting | at most 0.2 V | **0.46 V rising, 0.57 V falling, missed** | ss_cold |
| Unity-gain bandwidth at 0.9 V, the second version's band | 10 to 20 MHz | 13.23 to 16.63 MHz | fs_hot, tt |
| Phase margin, target | at least 60 deg | 73.79 deg | sf_cold |
| DC gain, target | at least 70 dB | 72.05 dB | fs_hot, 0.2 V |
| Supply current, EN high, IBIAS open or 30 us late | at most 5 uA | 0.50 uA | ff_hot |
| Output error 29 us after a late bias current | at most 10 mV | 0.039 mV | fs_hot |
| Voltage left for the outside bias source | at least 0.5 V | 0.888 V | ss_cold |
| Phase margin at 0.6 V, each of 30 mismatch samples | at least 55 deg | 66.50 deg | sf_cold, sample 19 |
| DC gain at 0.2 V, each of 30 mismatch samples | at least 66 dB | 68.78 dB | fs_hot, sample 19 |

The quick re-enable row covers a low of EN inside the wake only. A 20 ns
low of EN while the output stands settled at 0.9 V overshoots by 80.0 mV at
fs_hot and by 49.7 mV at ff_hot (signoff sim of a scratch deck driven as the
re-enable bench, one amplifier awake 3 us before the low, schematic, cells of
4498078). With 1 ns input edges the 600 mV fall of the steps bench
overshoots by 55.9 mV at ff_hot, more than 50 mV (signoff sim of a copy of
that bench with 1 ns edges, schematic, cells of 4498078).

In the same run the planted faults were caught: both Miller capacitors on
PG by the phase margin row, the bias block wired past the bias input switch
by the power-down row, and the boost's sense inputs swapped by the boost
block's rising current row (the swapped block gives no rising current, so
the bench's dead-zone measure finds nothing). The fourth, the class-AB
stack's sink on the cascode line, moves the model row, which is missed
without it too, so it stands open.

`signoff run signoff/macslew_layout.toml` in the CI runs of 257840a and 7020c27
checks the input, class-AB and compensation blocks as layout/macslew.py
draws them from their second-version netlists, and finds them clean in DRC
and matching in LVS, and the dropped via in the input stage is caught by
LVS. Its block rows still hold the first version's values, so the class-AB
and compensation rows miss, and the bias and power-down blocks are not drawn
again. Its block rows run on the extracted blocks. Its last line is SIGNOFF OPEN.

## Open items

signoff/pending, which CI prints, lists every item not met with its reason:
the layout of the second version, the model row, the phase margin with the
boost held partway on, the boost's range near each rail, its dead zone over
mismatch, the block rows of the layout configuration, the class-AB sink
fault, the crossings and the datasheet. The design notes record the
attempts at each missed row. The offset stretch row, at 4.03 mV against
4 mV, gates nothing and is printed as missed.

The boost acts (a dead zone of 200 mV or less) on rising outputs from 0.33
to 0.46 V up and on falling outputs up to 0.2 to 0.57 V below VDD, over the
corners (boost_zone bench in the signoff run above, schematic), which
includes the 0.4 V to 1.4 V step. Steps wholly near the rail
a sense pair cannot follow slew on the input tails alone. Over 30 mismatch
samples at 0.9 V the dead zone falls to 18.6 mV rising (sf_cold) and 25.0 mV
falling (ff_hot), and the same samples draw up to 12.5 uA standing and
leave up to 349 fC after turn-off at ff_hot (`signoff sim` of the block
bench with 30 samples at the five corners on the cells of 209302f,
schematic).

The falling slew row (121.1 V/us at ss_cold) rests on the output's first
dive: at ss_cold the boosted fall reaches 0.58 V before the output gates
recoil, 20 mV under the step's 80 % point (`signoff sim` of the slew bench
at ss_cold on the cells of 209302f, schematic), and a dive that stops above
it reads 30 to 40 V/us (the design notes' split-tail and falling-gain
runs).

## Model, burst replay, class-A comparison and datasheet

The behavioural model (macslew/model.py) is a leaky integrator clipped at the
slew rate of the conducting pairs, with the slew boost's rate added on top,
followed by the output pole and the nulling zero of the Miller paths, with a
bias delay and a wake charge on waking. The boost's current against the
error, with its dead zone and soft rise, and each direction's turn-off delay
are fitted from a run of the boost block alone, and the nulling zero from the
compensation block. The tails' own slew rates come from a step of the
amplifier without its boost. On the follow bench at tt, in the signoff run
above (model bench, schematic transistors), the model settles the
rising edge to 1 mV in 39.0 ns against the transistors' 81.5 ns, and the
falling edge in 136.1 ns against 200.5 ns, so the model row misses with
52.1 %. In the transistors the boosted slew ends at the dead zone's edge,
about 0.1 V from the final value, and the output gates, held about the boost
current times the nulling resistor past the Miller capacitors, recoil when
it stops; the rest is the loop's own linear settling. The model slews and
settles without that recoil, and its settling time moves by tens of per
cent with the turn-off delay. The design notes record nine attempts.
`make model` was not rerun at the other corners on the final cells.

`make classa` runs two class-A Miller amplifiers built on Macslew's own
bias block and input stage, with one LVT NMOS common-source output on a PMOS
source, through the same slew, ac and supply benches at the five corners
(Class-A comparison, every figure schematic). Its search of output sizings
first meets every locked row with 13 source units, 36 um of MIM and a 13 um
nulling resistor at 275.3 uA, and the least-current cell has those sizes.
The equal-current cell, at 12.81 units, draws 273.6 uA against Macslew's
273.4 uA and misses the rising slew row at ss_cold. At equal current the
class-A amplifier's slower edge is 8.0 V/us at ss_cold against Macslew's
41.0 V/us, and the figure of merit at tt is 352 (V/us)pF/mA against
Macslew's 3334. The class-A amplifier needs about Macslew's current just to
meet the locked rows, and Macslew slews five times faster at it.

`make crossings` ran on the second version (Corner crossings, schematic,
on the cells of 209302f): every
locked row holds at the 32 crossings of process, supply, temperature and
passives. Four of the project's own rows, judged at the five locked corners
only, miss at some crossings: the rising slew with the boost (29.3 V/us),
the overshoot (96.8 mV), the excursion after 100 ns (3.04 mV) and the
unity-gain frequency's band (26.1 MHz); they stand open under crossings.

`make burst` and `make datasheet` were not rerun on the second version.
The datasheet and the burst replay plot give the first version's figures,
and stand open in signoff/pending.

## Use

Python 3.11 with the packages in requirements.txt, ngspice and the SKY130 PDK
under `$PDK_ROOT` are needed, and so is `signoff`, the sign-off command of the
project. Only a run whose last line is SIGNOFF PASS is signed off.

```
python3 -m pip install -r requirements.txt
make sim
make check
```

`make sim` builds the GDS first and then runs every bench at the typical
corner (`make sim CORNER=sf VDD=1.62 T=-40` picks another locked corner).
The second version's blocks run from their schematics. Its recipe exits
with 1, and make stops with an error, while any bench misses a row. On a
fresh clone of 257840a, in a new virtual environment with an empty HOME,
the two lines above ran and `make sim` took 7 min 37 s at tt, with four
rows missed there: the phase margin with the boost held partway on
(41.2 deg at 0.5 V), the offset stretch row and the boost's range on each
side. `make check` runs the unit tests and then `signoff run` on each
configuration in signoff/; it was not run by hand on that clone (CI runs
it).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP | input | non-inverting input |
| INN | input | inverting input, tied to OUT in the application |
| OUT | output | drives up to 10 pF, floats in power-down |
| EN | input | high enables, 1.8 V CMOS levels |
| IBIAS | input | sinks 10 uA from an outside source, switched off inside in power-down; the source keeps at least 0.89 V (ss_cold, schematic), against the project's 0.5 V |

## Other targets

| Target | Function |
|---|---|
| `make tables` | gm/ID, fT and gain-per-length tables of the four core devices at each process corner, under build/tables |
| `make size DEV=nfet GMID=14 L=0.5 ID=20e-6` | width and Vgs from those tables |
| `make cmsweep` | ac bench at ss_cold from 0.60 V to 1.00 V common mode in 10 mV steps |
| `make op` | the review's device probes (summing-stack and VFP-sink margins, stack and floating currents, output-pair current, floating devices asleep, bottom mirror on the falling step, bias detector pull-up, and the precharge boost and one-shot of a third amplifier woken at 1 us) at the five corners and three common modes, schematic only, under build/op |
| `make crossings` | ac, slew and the missing-bias bench at the 32 crossings; writes doc/crossings.rst |
| `make offset300` | the offset bench with 300 fixed-seed samples at tt |
| `make pdtable` | every transistor asleep at ff_hot; writes doc/powerdown_table.rst |
| `make gds` | the first version's five blocks and assembly, drawn by layout/macslew.py from the present netlists, under build/gds |
| `make layout` | `make gds`, then DRC, LVS, extraction and each block's own row (signoff/macslew_layout.toml) |
| `make wires` | capacitance of the assembly's wires between blocks, from Magic, for the top cell's wire loads |
| `make picture` | doc/layout.png from the assembly |
| `make model` | the model bench at the five corners; parameters and settling comparison under build/model |
| `make burst` | the burst record on the model at the five corners and on the transistors at tt; doc/burst_replay.png |
| `make classa` | the class-A comparison, doc/classa_comparison.rst |
| `make datasheet` | `make model`, `make burst` and `make classa`, then the datasheet's own runs and doc/datasheet.md |

Macslew has no synthesisable logic: the enable path is transistors in the
power-down block, so no RTL or digital flow is built. The constant-gm
input stage and the 3.3 V variant on g5v0d10v5 devices are later work and
are not built.

## Layout

The second version is not drawn yet. python3 cells/macslew_boost.py types out
cells/macslew_boost.spice, whose mirror outputs are banks of equal units.

layout/macslew.py draws each block as its own cell with gdstk, reading every
W and L from the block's SPICE file. The input, class-AB and compensation
cells it writes match their second-version netlists in LVS (layout
configuration, in the CI runs named under Results). The bias and
power-down cells it writes fail LVS against their second-version netlists:
the bias cell lacks one of the two res_high_po the unboosted lines need,
and the power-down cell has no labels for ENB, VBN2, VBP2, BN and BP (a
trial `signoff run --only drc,lvs` on the two cells, 2026-12-26; DRC was
clean). They are not in the layout configuration, and the boost has no
cell.
Its placement code orders the fingers so that both input pairs are
common-centroid with dummies and the top sources, bottom mirror and cascodes
are interdigitated, places the floating source and control pairs side by
side, the output pair multi-finger, the MIM capacitors, res_high_po with
dummies, guard rings and taps, and labels every port on metal. Those
arrangements are what the code lays out; no script reads them back from the
GDS yet (the review's R19 and R20 ask for that read-back, open under the
layout item). layout/assembly.py places the five cells and draws the wires
between them. No GDS and no extraction output is committed: CI builds
the GDS from the script.

The design review table is in doc/design_review.rst and the design notes in
doc/design_notes.rst.
