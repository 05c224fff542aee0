# Macslew

Macslew is a rail-to-rail class-AB buffer amplifier for SKY130. It drives the
decision-threshold and common-mode lines of a burst-mode optical receiver,
slews both edges into 10 pF with currents far above its quiescent current, and
sleeps between bursts. It runs from 1.62 V to 1.98 V between -40 C and 85 C.

The amplifier is a two-stage Miller design. Complementary LVT input pairs are
summed in a folded cascode. A floating class-AB control (two floating LVT
transistors between PG and NG) drives the common-source output pair, and a
copy of the same two transistors in the other summing branch acts as a
floating current source. Enable-driven clamps put every bias line and both
output gates at a rail in power-down, and a one-shot boosts the bias reference
for about 200 ns on wake-up.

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
on a clean clone of the first transistor-level version. Every figure is a
schematic figure (hand-written SPICE with junction areas and estimated wire
loads). The amplifier is not drawn yet, so no figure is extracted, and the
slew, bandwidth and phase margin rows stand open for their extracted runs.
The verdict of that run was SIGNOFF OPEN. Where a row runs over the
common-mode grid, the figure given is the least over the grid.

| Row | Limit | Worst figure | Corner | Typical (tt) | Source |
|---|---|---|---|---|---|
| Slew rate, rising | at least 8 V/us | 16.9 V/us | ss_cold | 27.9 V/us | schematic |
| Slew rate, falling | at least 8 V/us | 14.4 V/us | ss_cold | 17.1 V/us | schematic |
| Unity-gain bandwidth at 0.9 V | at least 8 MHz | 24.1 MHz | ss_hot | 29.6 MHz | schematic |
| Phase margin, 0.2 V to VDD-0.2 V | at least 55 deg | 66.8 deg | ss_cold, 0.6 V | 75.2 deg | schematic |
| DC gain, 0.2 V to VDD-0.2 V | at least 66 dB | 71.2 dB | ff_hot, 0.2 V | 80.1 dB | schematic |
| Wake-up to within 10 mV | at most 2 us | 0.170 us | ss_cold | 0.107 us | schematic |
| Power-down current | at most 0.5 uA | 0.152 uA | ff_hot | not judged | schematic |
| Quiescent current | at most 600 uA | 440.5 uA | tt | 440.5 uA | schematic |
| 1 mV settling, woken from sleep | at most 500 ns (tt), 1000 ns | 133.3 ns | ss_hot | 113.6 ns | schematic |
| Behavioural model against transistors | at most 15 % | not built | | | |
| Offset sigma, 30 samples (stretch) | at most 4 mV | 3.995 mV | tt | 3.995 mV | schematic |
| Noise at 1 MHz (stretch) | at most 20 nV/rtHz | 18.7 nV/rtHz | ff_hot | 15.8 nV/rtHz | schematic |

The open items are listed in signoff/pending, which CI prints: the
behavioural model and its row, the layout, the burst replay, the datasheet,
and the planted faults that come with the model and the layout.

## Use

Python 3.11 with the packages in requirements.txt, ngspice and the SKY130 PDK
under `$PDK_ROOT` are needed, and so is `signoff`, the sign-off command of the
project. Only a run whose last line is SIGNOFF PASS is signed off.

```
python3 -m pip install -r requirements.txt
make sim
make check
```

`make sim` runs every bench on the hand-written SPICE at the typical corner
(`make sim CORNER=ss VDD=1.62 T=-40` picks another condition). `make check`
runs the unit tests and then `signoff run` on each configuration in signoff/.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP | input | non-inverting input |
| INN | input | inverting input, tied to OUT in the application |
| OUT | output | drives up to 10 pF, floats in power-down |
| EN | input | high enables, 1.8 V CMOS levels |
| IBIAS | input | sinks 10 uA from an outside source, switched off inside in power-down |

## Other targets

| Target | Function |
|---|---|
| `make tables` | gm/ID, fT and gain-per-length tables of the four core devices at each process corner, under build/tables |
| `make size DEV=nfet GMID=14 L=0.5 ID=20e-6` | width and Vgs from those tables |
| `make cmsweep` | ac bench at ss_cold from 0.60 V to 1.00 V common mode in 10 mV steps |
| `make layout`, `make model`, `make burst`, `make datasheet` | not built yet, exit with an error |

The design review table is in doc/design_review.rst and the design notes in
doc/design_notes.rst.
