# Macslew

Macslew is a rail-to-rail class-AB buffer amplifier for SKY130. It drives the
decision-threshold and common-mode lines of a burst-mode optical receiver,
slews both edges into 10 pF at 14 V/us or more, and sleeps between bursts. It runs from 1.62 V to 1.98 V between -40 C and 85 C.

The amplifier is a two-stage Miller design. Complementary LVT input pairs are
summed in a folded cascode. A floating class-AB control (two floating LVT
transistors between PG and NG) drives the common-source output pair, and a
copy of the same two transistors in the other summing branch acts as a
floating current source. Enable-driven clamps put every bias line and both
output gates at a rail in power-down, and a one-shot boosts the bias reference
for about 200 ns on wake-up. A bias detector holds the amplifier in power-down
while no current flows into IBIAS, so a missing or late bias source leaves the
output pair off.

```
                 EN        IBIAS (10 uA in)
                 |           |
          +------v-----------v------+
          | power-down: enable      |  ENI, clamps on every bias line,
          | buffer, one-shot, IBIAS |  PG and NG, bias input switch
          | switch, clamps          |
          +------------+------------+
                       | IBIN
          +------------v------------+
          | bias: cascoded mirrors  |  VBN VCN VBP VCP
          +------------+------------+
                       |
  INP --->+------------v------------+  PA NA  +-----------------------+
  INN --->| input: LVT NMOS and     |-------->| class AB: floating    |
          | PMOS pairs, folded      |  PG NG  | source, floating      |---+---> OUT
          | cascode summing         |-------->| control, output pair  |   |
          +-------------------------+         +-----------+-----------+   |
                                                PG, NG    |               |
                                          +---------------+-------+       |
                                          | compensation: 2 x     |<------+
                                          | (1.8 pF MIM + Rz)     |
                                          +-----------------------+
```

## Results

The figures are from `signoff run signoff/macslew.toml`, as run by `.ci/run`
on a clean clone of main at commit 3ddd5e4 with an empty HOME (2026-12-25,
483 s for the whole CI run). The five blocks are drawn, and every figure is
**extracted**: each block's netlist is Magic's extraction of its drawn cell
with wire capacitance (parasitics "c"), and the wires between the blocks are
the top cell's loads read from the drawn assembly. The verdict of that run was
SIGNOFF PASS. Where a row runs over the common-mode grid, the figure given is
the least over the grid. The corners are the five of the locked
specification.

| Row | Limit | Worst figure | Corner | Typical (tt) | Source |
|---|---|---|---|---|---|
| Slew rate, rising | at least 8 V/us | 16.44 V/us | ss_cold | 26.31 V/us | extracted |
| Slew rate, falling | at least 8 V/us | 14.29 V/us | ss_cold | 16.65 V/us | extracted |
| Unity-gain bandwidth at 0.9 V | at least 8 MHz | 24.00 MHz | fs_hot | 28.91 MHz | extracted |
| Phase margin, 0.2 V to VDD-0.2 V | at least 55 deg | 64.47 deg | sf_cold, VDD-0.2 V | 75.92 deg | extracted |
| DC gain, 0.2 V to VDD-0.2 V | at least 66 dB | 69.93 dB | fs_hot, 0.2 V | 82.13 dB | extracted |
| Wake-up to within 10 mV | at most 2 us | 0.169 us | ss_cold | 0.116 us | extracted |
| Power-down current | at most 0.5 uA | 0.073 uA | ff_hot | not judged | extracted |
| Quiescent current | at most 600 uA | 479.0 uA | tt | 479.0 uA | extracted |
| 1 mV settling, woken from sleep, typical | at most 500 ns | 115.8 ns | tt | 115.8 ns | extracted |
| 1 mV settling, woken from sleep, every corner | at most 1000 ns | 153.6 ns | fs_hot | 115.8 ns | extracted |
| Behavioural model against transistors, 1 mV settling | at most 15 % | 3.14 % | tt | 3.14 % | model against extracted |
| Offset sigma, 30 samples (stretch) | at most 4 mV | 3.375 mV | tt | 3.375 mV | extracted |
| Noise at 1 MHz (stretch) | at most 20 nV/rtHz | 19.40 nV/rtHz | fs_hot | 16.24 nV/rtHz | extracted |

The project's own rows, in the same run:

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Supply current, EN high, IBIAS open or 30 us late | at most 5 uA | 0.359 uA | ff_hot | extracted |
| Output error 29 us after a late bias current | at most 10 mV | 0.024 mV | ff_hot | extracted |
| Voltage left for the outside bias source | at least 0.5 V | 0.871 V | ss_cold | extracted |
| Phase margin at 0.6 V, each of 30 mismatch samples | at least 55 deg | 65.54 deg | sf_cold, sample 14 | extracted |
| DC gain at 0.2 V, each of 30 mismatch samples | at least 66 dB | 67.33 dB | fs_hot, sample 10 | extracted |

The offset of 300 fixed-seed samples at tt is 3.151 mV on the extracted
blocks (the offset300 run of the datasheet) and was 3.198 mV on the schematic
(`make offset300`, run before the blocks were drawn), against the stretch
limit of 4 mV. The 32 crossings of process, supply, temperature and passives
(`make crossings`, schematic) are in doc/crossings.rst. Each meets the
limits of its rows.

Area, from `signoff run signoff/macslew_layout.toml` in the same CI run
(SIGNOFF PASS: DRC, LVS and extraction of the five blocks, one row on each
block, the layout fault caught): bias 1847.6 um2, input 4022.6 um2, class AB
3420.6 um2, compensation 2476.9 um2, power-down 919.6 um2, 12687 um2 of blocks
in all. The assembly that places them and draws the wires between them is
160.08 um by 138.69 um (22201 um2), the layout script's own figure; the
assembly is not a sign-off cell. doc/layout.png, made by layout/picture.py,
shows it.

The list of open items, signoff/pending, which CI prints, is empty. In the
same run the three planted faults were caught: both Miller capacitors on PG
by the phase margin row (10.2 degrees at fs_hot and 0.9 V), the class-AB
stack's sink on the cascode line in the top cell by the model row (24.9 % at
tt), and a dropped via in the input stage's layout by LVS. A fourth, the bias
block wired past the bias input switch, was caught by the power-down row
(10.1 uA at ff_hot).

## Model, burst replay and datasheet

The behavioural model (macslew/model.py) is a leaky integrator clipped at the
slew rate of the conducting pairs, followed by the output pole, with a bias
delay and a wake charge on waking. The model bench fits it from block
simulations at the corner (open loop over the common-mode grid, a step across
the range, noise and a wake) and compares its 1 mV settling time on the follow
bench's steps with the whole circuit's, on the extracted blocks. `make model`
gave errors of 3.1 % (tt) to 9.0 % (ff_hot) at the five corners.

The burst record (14 bursts over 166.5 us, EN high 40.5 % of the time, 2 us
guard) replayed by `make burst` gives output errors under 0.11 mV at the start
of each burst's data at every corner, and a mean supply current of 198.6 uA
on the model and 202.8 uA on the extracted blocks at tt. On waking the
extracted circuit's output moves up to 199 mV beyond its new level and rings for about 30 ns
before it settles, which the model does not show. The design notes give the
bias lines during that transient.

A class-A two-stage Miller amplifier run through the same slew, ac and supply
benches (`make classa`) slews faster than Macslew on both edges at every
corner at the same quiescent current, and meets the slew, bandwidth and phase
margin rows from 101 uA. Its figures are schematic figures, against
Macslew's extracted ones. Its single input pair covers only 0.70 V to
VDD-0.40 V, with 45 to 55 dB of gain, where Macslew keeps at least 69.9 dB
over the whole common-mode range. Into 10 pF both slew rates are set by the
first stage's current over the Miller capacitance, so Macslew's class-AB
output does not raise its slew rate above that of a class-A amplifier at the
same current.

`make datasheet` writes doc/datasheet.md from its own `signoff sim` runs and
the three results above. The committed datasheet was written by
`make datasheet` on a clean clone of main at commit dda143f (2026-12-25, 55
minutes for the whole target, model, burst replay and class-A comparison
included); the model errors, burst figures and class-A comparison of that run
are the ones given above. The generator's text was changed later to name
the source of each section, and the datasheet was rendered again from the
same runs (`python3 -m macslew.datasheet --no-run`). Its figures agree with
the results table. Every figure of that run is extracted. Asleep
with OUT held at 0.9 V by another driver, the output PMOS leaks 2.33 uA into
the line at ff_hot and 5.06 uA at fs_hot. The phase margin falls under 55
degrees at 20 pF at sf_cold and at 47 pF at every corner, so Macslew is for
loads up to 10 pF.

## Use

Python 3.11 with the packages in requirements.txt, ngspice and the SKY130 PDK
under `$PDK_ROOT` are needed, and so is `signoff`, the sign-off command of the
project. Only a run whose last line is SIGNOFF PASS is signed off.

```
python3 -m pip install -r requirements.txt
make sim
make check
```

`make sim` runs every bench at the typical corner on the extracted blocks
(`make sim CORNER=sf VDD=1.62 T=-40` picks another locked corner; `make gds`
comes first, since the blocks are extracted from the drawn cells). `make check`
runs the unit tests and then `signoff run` on each configuration in signoff/.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP | input | non-inverting input |
| INN | input | inverting input, tied to OUT in the application |
| OUT | output | drives up to 10 pF, floats in power-down |
| EN | input | high enables, 1.8 V CMOS levels |
| IBIAS | input | sinks 10 uA from an outside source, switched off inside in power-down; the source keeps at least 0.87 V (ss_cold, extracted), against the project's 0.5 V |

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
| `make gds` | the five blocks and the assembly, drawn by layout/macslew.py, under build/gds |
| `make layout` | `make gds`, then DRC, LVS, extraction and each block's own row (signoff/macslew_layout.toml) |
| `make wires` | capacitance of the assembly's wires between blocks, from Magic, for the top cell's wire loads |
| `make picture` | doc/layout.png from the assembly |
| `make model` | the model bench at the five corners; parameters and settling comparison under build/model |
| `make burst` | the burst record on the model at the five corners and on the transistors at tt; doc/burst_replay.png |
| `make classa` | the class-A comparison, doc/classa_comparison.rst |
| `make datasheet` | `make model`, `make burst` and `make classa`, then the datasheet's own runs (37 minutes on 2 cores in the run above) and doc/datasheet.md |

Macslew has no synthesisable logic: the enable path is transistors in the
power-down block, so no RTL or digital flow is built. The constant-gm
input stage and the 3.3 V variant on g5v0d10v5 devices are later work and
are not built.

## Layout

layout/macslew.py draws each block as its own cell with gdstk, reading every
W and L from the block's SPICE file: both input pairs common-centroid with
dummies, the top sources, bottom mirror and cascodes interdigitated, the
floating source and control pairs side by side, the output pair multi-finger,
MIM capacitors, res_high_po with dummies, guard rings and taps, and every
port labelled on metal. layout/assembly.py places the five cells and draws the
wires between them. No GDS and no extraction output is committed: CI builds
the GDS from the script.

The design review table is in doc/design_review.rst and the design notes in
doc/design_notes.rst.
