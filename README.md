# Illico-DAC

Illico-DAC is an 8-bit buffered voltage DAC macro for a low-power
microcontroller on IHP SG13G2 (sg13_hv MOS, AVDD 3.0 to 3.6 V, -40 to
85 C). An R-2R ladder of rppd units sets the code's voltage between the
references (0.2 V and 1.7 V, so 1 LSB is 5.86 mV), and a two-stage Miller
buffer drives it into 50 kOhm parallel with 20 pF. The buffer wakes from
power-down to within 0.5 LSB at any code in 0.25 to 0.65 us at the three
corners with a bias source that turns on in 25 ns (up to 0.83 us at tt and
slow with the 0.3 us turn-on that the datasheet allows in its section 2,
boost_cycles 2, and longer with a shorter boost), well inside the
specification's 4 us, so firmware can duty-cycle it between samples.
Its nulling resistor is a triode NMOS in series with a cap_cmim, and the
NMOS's gate comes from a replica of the second stage, so the zero follows
the second stage's gm while the bias ramps and while the wake boost is on.
At EN, plates of the code's top three bits and a base plate step from AVSS
to AVDD and put Cc's starting charge on it, so that the output neither
overshoots below mid-scale nor waits for the first stage to charge Cc. The
boost doubles the output stage and the replica and raises the tail x1.5,
and it is released over a few microseconds after BOOST falls. While the
core supply DVDD is off, a detector on AVDD pulls every level shifter low,
so the macro stays in power-down in every order of its supplies. The
buffer, with its replica, compensation and start-charge plates, is drawn
and signed off on its extracted netlist; the other blocks are schematics.

## 1 Block diagram

```
 DVDD 1.2 V domain                  |  AVDD 3.3 V domain (sg13_hv)
                                    |
 EN_REQ --+                         |          VREFH 1.7 V   VREFL 0.2 V
 CLK 4M --+--[ wake_seq ]-- EN -----+--[LS]--+      |             |
 BOOST_CYCLES[3:0]   |  +-- BOOST --+--[LS]--|--+   |             |
                     |  +-- READY   |        |  |  |             |
 D[7:0] ----------------------------+--[LS x8]-----[ r2r_ladder ]---+ VDAC
                                    |        |  |                   |
 IBIAS 5 uA --------------------------------[ bias ]-- PB, PBB     |
                                    |                     |         v
                                    |                   [ buffer + compensation ]--- VOUT
                                    |                      Cc (cap_cmim) + Mz (triode NMOS, replica gate)
                                    |                      ^ start-charge plates
 D[7:5], EN (shifted) ----------------------[ precharge ]--+
```

| Block | File | Contents |
|---|---|---|
| `r2r_ladder` | `cells/r2r_ladder.spice` | 8 legs of 2R, 25 kOhm rppd units, PMOS switches to VREFH and NMOS switches to VREFL, dummies in every series arm and the termination |
| `bias` | `cells/bias.spice` | IBIAS diode behind an enable switch, PMOS rail PB, boost-only rail PBB whose fingers are released by a constant sink over a few us |
| `buffer` | `cells/buffer.spice`, `layout/buffer.py` | PMOS-input two-stage Miller amplifier (pair well on AVDD), Cc 5 pF in series with Mz, replica stack for Mz's gate, boost fingers on PBB for the output PMOS, the replica and the tail, start-charge plates on Mz's Cc node; drawn |
| `precharge` | `cells/precharge.spice` | NANDs of bits 5 to 7 with EN that hold the start-charge plates in power-down and lift them at EN |
| `level_shifter` | `cells/level_shifter.spice` | DVDD to AVDD, source-driven input, no static path from DVDD, a pull-down that holds the output low while DVDD is absent |
| `dvdd_detect` | `cells/dvdd_detect.spice` | DVDD-present detector: a 1 mm PMOS strip gated by DVDD sets a mirror of a few nA against DVDD's own NMOS, and its output enables the shifters' pull-downs |
| `illico_dac` | `cells/illico_dac.spice` | top level with ten shifters, the detector, the start-charge drive and estimated wire loads |
| model | `model/illico_dac.va` | Verilog-A model of the macro, fitted to the transistors at each corner |
| `wake_seq` | `rtl/wake_seq.sv` | synchroniser, boost counter, and READY at the later of 1 cycle after the boost and 4 after the synchronised request |

## 2 Results

The table gives each row of the specification with its worst figure over
the corners (tt 3.3 V 27 C, slow ss 3.0 V -40 C, fast ff 3.6 V 85 C) and
the fixed-seed mismatch run. The figures come from `.ci/run` on a clean
clone at commit 7507e36. The buffer's configuration ends in `SIGNOFF
PASS`, and the DAC's in `SIGNOFF OPEN`, because six of the project's own
rows stand in `signoff/pending` (below), while every row of the
specification is met. The datasheet (`doc/datasheet.md`) gives each row at
each corner. In every row the buffer is its extracted layout, while the
ladder, the bias block, the level shifters, the DVDD detector and the
start-charge drive are schematics, with estimated wire loads between the
blocks. Every wake and READY figure of this section has IBIAS 5 uA, turned
on with EN_REQ with a 25 ns time constant from a pin at AVDD.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Wake to 0.5 LSB, mid-scale | 4 us | 0.531 us | tt | extracted buffer in the DAC | met |
| Full-scale step settling | 5 us | 1.31 us | slow | extracted buffer in the DAC | met |
| Phase margin, codes 0, 128, 255 | 55 deg | 75.4 deg | fast, code 255 | extracted buffer in the DAC | met |
| Phase margin, 20% bias, code 0 | 55 deg | 84.7 deg | fast | extracted buffer in the DAC | met |
| Phase margin of the buffer alone, VIN 0.2, 0.95, 1.7 V | 55 deg | 75.3 deg | fast, 1.7 V | extracted buffer | met |
| DNL, 20 samples | 0.75 LSB | 0.161 LSB | fast, sample 5 | extracted buffer in the DAC | met |
| Mid-code error, 20 samples | 3 LSB | 0.74 LSB | slow, sample 17 | extracted buffer in the DAC | met |
| Active supply current | 150 uA | 97.8 uA | tt, code 128 | extracted buffer in the DAC | met |
| Power-down supply current | 100 nA | 11.6 nA | fast | extracted buffer in the DAC | met |
| Function at typical | 0 failures | 0 | tt | extracted buffer in the DAC | met |
| Function at every corner, AVDD 3.0 and 3.6 V | 0 failures | 0 | all | extracted buffer in the DAC | met |
| Wake within 2 us (stretch) | 2 us | 0.531 us | tt | extracted buffer in the DAC | met |
| PSRR at 100 kHz (stretch) | 40 dB | 44.0 dB | slow | extracted buffer in the DAC | met |
| Model wake against transistors, 12 cases | 10% | 5.28% | tt | model against extracted buffer in the DAC | met |
| Sequencer testbench | 0 failures | 0 | | logic (Icarus) | met |
| Sequencer reset test | 0 unknown outputs | 0 | | logic (Icarus) | met |
| Sequencer route | 0 violations | 0 | | ORFS flow | met |
| Sequencer setup slack, 5% derate | 0 ns | 149.35 ns | slow | ORFS flow | met |
| Sequencer hold slack, 5% derate | 0 ns | 0.176 ns | fast | ORFS flow | met |

The project's own targets for the wake at every code, the release and the
supplies stand beside these rows, from the same run. The unmet ones stand
in `signoff/pending` with their reasons and recorded attempts
(`doc/design_failures.rst`, sections 1.12, 1.13, 1.17 and 2.13).

| Own row | Target | Worst figure | Where | Status |
|---|---|---|---|---|
| Wake to 0.5 LSB at codes 0, 64, 128 and 255, both request phases | 0.8 us | 0.651 us | tt, code 255 | met |
| Overshoot in the wake, the same codes | 10 LSB | 6.8 LSB | slow, code 0 | met |
| Error at READY, code 0, boost_cycles 0 to 2, both phases | 0.5 LSB | 0.24 LSB | fast | met |
| EN_REQ to READY at boost_cycles 2 | 1.5 us | 1.492 us | every corner (sixth edge) | met |
| DC loop gain at codes 0 and 255, boosted and not | 60 dB | 69.4 dB | fast, code 0, boosted | met |
| Phase margin with BOOST held, codes 0 and 255 | 70 deg | 86.2 deg | fast, code 255 | met |
| Every locked phase-margin row | 70 deg | 75.3 deg | fast | met |
| Spread of Rz x gm5, 20% to 100% bias and the boost | 1.6 | 1.55 | fast | met |
| Active supply current at tt | 100 uA | 97.8 uA | tt | met |
| Charge per sample below the always-on charge at 100 kS/s, codes 0, 128, 255 | 1 | 0.44 | slow, code 0 | met |
| Sequencer clock limit | 4 MHz | 4.2 MHz | | met |
| Model against transistors at fast | 10% | 5.27% | fast | met |
| Pin currents with DVDD absent, AVDD ramped | 100 nA | 20.9 nA | fast | met |
| Shifters and ladder after four supply sequences | 0 misses | 0 | all | met |
| Last supply edge to pin currents of 100 nA | 10 us | 3.32 us | fast, DVDD falling | met |
| VOUT's move as the boost is released, codes 0, 128, 255 | 0.25 LSB | 0.27 LSB | fast, code 255 | unmet, pending |
| AVDD current 2 us after BOOST falls, codes 0, 128, 255 | 20% | 46.9% | slow, code 255 | unmet, pending |
| Charge per sample, tt, codes 0, 128, 255 | 400 pC | 430 pC | tt, code 0 | unmet, pending |
| Model against transistors at slow | 10% | 47.7% | slow, code 128 | unmet, pending |
| Reference pins in power-down | 100 nA | 32.9 uA | fast, code 128 | unmet, pending |
| Largest gate voltage at 3.6 V | 3.3 V | 3.98 V | fast | unmet, pending |

Three more own rows hold at every corner: the output is within 0.5 LSB
when READY rises at codes 128 and 255 (ready_settled, 0 failures), every
level shifter output sits on its rail at every code of the linearity
sweep (shifters_on_rail, 0 in all 60 samples), and the model's mid-code
error stays within 3 LSB (model_midcode_error, 0.096 LSB). The drawn
buffer passes signoff's DRC and LVS, and the seven planted faults of the
DAC and the buffer's layout fault are caught (`doc/design_notes.rst`,
section 3). Extraction moves the phase margin by at most 0.4 degrees
against the schematic (section 5 of the same notes). Each block's shortest
bench meets every limit at the ten crossings of the specification's ranges
except three of the project's wake targets at code 255 (section 7), and
the wake records over nine codes (`make wake-codes`) and over codes 0, 128
and 255 with boost_cycles 0, 1 and 2 and both request phases (`make
wake-boost`) at the corners and crossings have their slowest wakes at
0.807 us and 0.921 us (sections 8 and 12).

The wake through the sequencer at tt is plotted below by `make wake`
(extracted buffer, code 128, EN_REQ 10 ns after a rising clock edge, boost
of two cycles).

![Wake at tt](doc/plots/wake_tt.png)

The stress bench finds 183 of 260 transistors above the kit's 3.3 V
rating for sg13_hv gates (process specification, sections 2.4 and 2.5) at
the fast corner, at most 3.98 V: every logic gate on AVDD, the power-down
clamps, and the output and replica PMOS, whose drains sit at or decay to
0 V in power-down. Three pulled-in gate-drive rails broke the ladder and
the function row at slow, and the datasheet (section 9) lists the devices.
In power-down the code stays on the ladder, so the references carry 27.5
to 32.9 uA at code 128, because holding the code at 0 moved the wake by 35
to 80 ns and the model could no longer follow it within the locked 10%.
The boost's release moves the output by up to 0.27 LSB and leaves the
AVDD current up to 47% above settled 2 us after BOOST falls, a trade of
the first stage's Cc dX/dt / gm1 (design notes, section 12).

## 3 Layout

`layout/buffer.py` draws the whole buffer (126 by 90.9 um) with the kit's
PCells: the input pair in common centroid in its own n-well, the mirror and
the degeneration resistors interdigitated, Mz's four 2 um units around
Mr1's one between dummies, Mr2 between the two halves of M5, Cc with its
top plate on zc, tie rings around the NMOS region and the whole block, and
ties in each n-well. Every port ends on Metal3 at the block's edge.
signoff's DRC, which runs the kit's main deck without its antenna rules and
without density rules on the block (left to the chip's fill), finds no
violation, LVS matches all 29 devices and 13 ports, and the
capacitance-only extraction adds 484.3 fF of wiring (`signoff run
signoff/buffer.toml`). The worst N+ point lies 19.3 um from a substrate
tie, against the rule's 20 um, by the own LU.b check (`make rules`).

![Layout of the buffer](doc/plots/buffer_layout.png)

## 4 Use

Two commands do all the set-up on a fresh clone.

| Command | What it does |
|---|---|
| `make wake` | the main job: installs the Python packages of `requirements.txt`, builds the sequencer, the model and the buffer's layout, runs the wake through the sequencer at tt and plots VOUT, EN, BOOST and READY to `doc/plots/wake_tt.png` |
| `make check` | the tests, as CI runs them: installs the packages, builds, runs pytest, the own rule checks on the drawn buffer, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

While designing, `make sim BENCH=loop CORNER=slow` runs one bench at one
corner. `make layout` draws the buffer to `build/gds/buffer.gds` and its
plot, and `make rules` runs the own LU.b and wide-metal checks on it. The
targets below run outside CI and record what the documents quote.

| Command | What it runs |
|---|---|
| `make crossings` | each block's shortest bench, the supply sequences among them, at the ten crossings of the specification's ranges (about 25 minutes), table in `build/crossings/table.rst` |
| `make wake-boost` | the wake at codes 0, 128 and 255, boost_cycles 0, 1 and 2 and both request phases at the corners and crossings (about 30 minutes), table in `doc/records/wake_boost.csv`, and the sequencer bench's macro from it (`tests/seq/dac_wake_runs.svh`) |
| `make wake-codes` | the wake at nine codes from 0 to 255 at the corners and crossings, against the wake, overshoot and READY targets (about 15 minutes), table in `doc/records/wake_codes.csv` |
| `make bias-turn-on` | READY's output error against the turn-on time constant of the core's bias source, at tt and slow, codes 0, 128 and 255 (about 5 minutes), table in `doc/records/bias_turn_on.csv` |
| `make nulling` | Mz's resistance against 1/gm5 with the bias frozen along its ramp and at the boost, with the replica and with a fixed rppd (about 5 minutes), table in `doc/records/nulling.csv` and plot |
| `make records` | the datasheet's transistor curves, and the phase margin against bias with the replica-driven Mz and with a fixed resistor (about 10 minutes) |
| `make model-records` | the model's wake at every code and the average current against sample rate, with transistor runs at three rates (about 3 minutes), tables in `doc/records` |
| `make datasheet RUN="..."` | the datasheet's plots and tables from the records and the last `make signoff`, which RUN names |

The project needs these tools on the machine: `signoff` (the sign-off
command, installed with the machine), ngspice 45 with XSPICE and d_cosim,
Icarus Verilog 13, OpenVAF, Yosys with its built-in read_slang, OpenROAD
with the stock OpenROAD flow under `$FLOW_HOME`, the ihp-sg13g2 kit under
`$PDK_ROOT` (its KLayout PCells draw the layout), and Python 3 with the
packages of `requirements.txt`. The stock flow's own `make lvs` fails as
installed, so the sequencer's flow stops before it. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every row,
bench, cell and fault not yet met or built, with its reason.

## 5 Documents

- `doc/datasheet.md`: the datasheet, with its characteristics, timing, curves, layout and the application note on duty-cycled use.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/design_notes.rst`: leakage, linearity with mismatch off, the planted faults, the layout and its extraction, the own rule checks, the crossings of the specification's ranges, the wake against boost length, the sequencer's verification and the model.
- `doc/design_failures.rst`: each design failure met, with its cause and fix.
