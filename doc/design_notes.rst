=======================
Illico-DAC design notes
=======================

These notes hold the figures that the design review asked to be kept with
the design, each simulated by the run named beside it. ``signoff run`` means
the whole sign-off run of ``signoff/illico_dac.toml``, in which the buffer
is its extracted layout and the other blocks are schematics. ``signoff
sim`` runs are single benches, on the same netlists unless marked
``--schematic``.

1 Power-down leakage
====================

Power-down current is the sum of the currents into AVDD, DVDD and IBIAS with
EN low and the bias source off. The supply bench gives the pins apart at
the fast corner (ff, 3.6 V, 85 C, ``signoff run``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Current
   * - AVDD
     - 11.64 nA
   * - DVDD
     - below 1 fA
   * - IBIAS
     - 4.1 pA
   * - Total (limit 100 nA)
     - 11.64 nA

About 9 nA of it is the DVDD-present detector's reference and mirror legs
(section 11), which carry a few nA each while DVDD is up. Before the
detector the total was 2.63 nA, and before the boost rail 1.93 nA. The 12
boost fingers of the output PMOS, the replica's boost finger and the
tail's add off width on AVDD.

The off devices are grouped below by size, from ``signoff sim
signoff/illico_dac.toml leakage --corner fast`` (power-down operating
point, code 128), with the fingers of the extracted buffer counted apart.
Their channel currents add up to 1.27 nA. The rest of the AVDD current is
the detector's bias and drain and well junction leakage.

.. list-table::
   :header-rows: 1

   * - Devices
     - W / L (um)
     - VDS (V)
     - Channel current (pA)
   * - buffer PMOS fingers on PB and PBB: output PMOS (24), its boost
       fingers (12), replica (2) and its boost finger (1)
     - 39 x 9 / 1
     - 3.60
     - 759
   * - buffer mirror fingers (xm3, xm4)
     - 2 x 7 / 3
     - 0.11
     - 206
   * - level shifters' off pull-downs (xn2)
     - 9 x 6 / 1
     - 3.60
     - 93
   * - buffer tail source fingers and its boost finger
     - 4 x 9 / 1, 3.6 / 1
     - 3.48
     - 86
   * - bias boost fingers (xnb)
     - 25 / 2
     - 3.60
     - 39
   * - level shifters' output inverters
     - 10 x 1 / 1, 10 x 0.5 / 1
     - 3.60
     - 39

The DVDD side carries only the gates of the shifters' source-driven
pull-downs, so it stays far below its 10 nA share. The hv devices on every
supply path have L of 1 um or more. IBIAS has no path to AVSS in
power-down, so the 10 MOhm of the bench source draws nothing.

2 Linearity with mismatch off
=============================

The systematic DNL, with the buffer and shifters in place, was run with
``signoff sim signoff/illico_dac.toml linearity --corner C --samples 0``
at each corner. The budget is 0.1 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest abs DNL (LSB)
     - At code
     - Mid-code error (LSB)
   * - tt
     - 0.040
     - 1
     - 0.052
   * - slow
     - 0.038
     - 192
     - 0.051
   * - fast
     - 0.068
     - 1
     - 0.059

The step at code 1 comes from the buffer, whose second stage
has the least overdrive with the output near 0.2 V. With mismatch, the
largest DNL over the 20 fixed-seed samples of ``signoff run`` (``.ci/run``
at commit 7507e36) is 0.156 LSB at tt, 0.149 LSB at slow and 0.161 LSB at
fast, and the largest mid-code error is 0.72, 0.74 and 0.68 LSB. Each
block added to the netlist changes the order of the draws, so each sample
draws other mismatch than in the runs before it (0.196 LSB and 0.42 LSB
at worst in the first version). Every level shifter output sits on its
rail at every code of every sample (shifters_on_rail).

3 Planted faults
================

``ladder_msb_single_unit`` draws the MSB leg's 2R as one unit. In a ladder
sweep it moves codes 127 and 129 by about 42 LSB, and in ``signoff run`` the
function_typical row counts 7 failures at tt. The same patch, entered a
second time as ``ladder_msb_single_unit_model``, moves the model's MSB
weight, which the model bench takes from the ladder's block run, and its
mid-code error to 42.5 LSB, so the own row model_midcode_error fails
(section 10).

``sequencer_early_ready`` takes READY straight from the boost counter's
done, so it rises on the edge where BOOST falls instead of one edge later,
and ignores the minimum count. The sequencer's testbench counts 131
failures on it in ``signoff run`` (section 9). ``ready_counter_wraps``
lets READY's minimum count wrap instead of saturating, so READY comes late
at some boost lengths, and the bench counts 18.

``fixed_nulling_gate`` ties Mz's gate to a divider at AVDD / 2, near the
settled gate voltage at tt (1.63 V). The patch makes the slip in the
schematic and in the layout alike (two rppd bars in place of the replica
stack), and the faulted layout passes DRC and LVS. On the extracted buffer
(``signoff run`` at commit 7507e36) the margin at 20% bias and code 0 is
18.1 degrees at slow and at most 68.8 degrees at the other corners, so
phase_margin_low_bias catches it at slow, where Mz is nearly off with its
gate at 1.5 V. On the buffer before the wake at every code the slow figure
was 3.0 degrees. In a scratch block bench of the buffer, not kept in the
project, a gate held at each corner's own settled value by an ideal source
gave 71 to 75 degrees at 20% bias, against 87 to 95 degrees with the
replica, and no change in the wake time at that time.

``fixed_nulling_resistor`` puts a fixed rppd of Mz's settled resistance at
tt (6.17 kOhm) in Mz's place, in the schematic and the layout, and leaves
the replica unused. Every margin row still passes with it, but the spread
of Rz x gm5 over 20% to 100% bias and the boost (nulling_spread, section
12) is 5.63 to 6.04 over the three corners in ``signoff run``, against
1.40 to 1.55 with the replica, so the own row catches it.

``layout_far_substrate_tie`` leaves out the tie ring of the NMOS region.
The far end of the second stage's right half is then 39.6 um from the outer
ring, against 19.3 um with the ring (``tests/test_layout.py``), and the own
LU.b check fails. On the layout before the wake at every code (commit
c50b435) the kit's deck (``signoff run signoff/buffer.toml --only drc`` on
the patched copy) flagged LU.b on eleven N+ shapes (the three clamps, the seven units of Mz's
row and the right half of the second stage), which have no tie at all
within 20 um, but not on the left half, whose near end lies within reach of
the outer ring.

``detector_off_en_shifter`` ties the EN shifter's pull-down to AVSS instead
of the DVDD-present detector's output. With DVDD absent the EN shifter then
floats, and dvdd_absent_current reads 15.8 to 23.1 uA over the three
corners in ``signoff run`` (section 11).

4 Gate voltages
===============

The kit's process specification (sections 2.4 and 2.5) gives VGS of 3.3 V
at most for sg13_hv devices, at lengths of 0.6 um (NMOS) and 0.5 um (PMOS)
or more. The stress bench (``benches/stress.sp``) runs the DAC at the fast
corner (3.6 V, 85 C) through power-down with code 255 on the pins, a wake,
a full-scale step to code 0 and back, and 12 us of power-down in which
VOUT decays. It writes every node on ngspice's own time points, and
``measure/stress.py`` takes |VGS| and |VGD| of every transistor with the
share of the run and of power-down above 3.3 V.

In ``signoff run`` at commit 7507e36 183 of the 260 transistors (buffer
extracted) exceed 3.3 V, at most 3.98 V; the start-charge drive's NANDs
and inverter are logic gates on AVDD as well. The largest values are the level shifters' PMOS,
whose gate (n2) falls about 0.4 V below AVSS for less than 2 ns when the
input falls. The supply bench, which reported the gate voltages before on a
50 ns grid, gave 3.68 V (design failures, section 2.10). Three groups
stay above the rating:

- every logic gate on AVDD (the shifters, the ladder's inverters, the
  detector's inverters and the start-charge drive), whose on-device holds
  AVDD across its oxide;
- the power-down clamps, the NMOS with AVDD on the gate and the PMOS that
  pull pb and pbb to AVDD with AVSS on the gate;
- the output PMOS and the replica's PMOS, whose gates sit at AVDD in
  power-down while VOUT decays to 0 V and zg is clamped to AVSS (above
  3.3 V for 84% and 99.9% of power-down).

The datasheet (section 9) lists them block by block with their shares of
time. Three rails that pull in the logic's high level were run (design
failures, section 1.13), and none kept the ladder's switches and the
function row at slow. The own row gate_stress stands in
``signoff/pending``.

5 Layout of the buffer
======================

``layout/buffer.py`` draws every device of ``cells/buffer.spice`` with the
kit's PCells, each with the finger count of the schematic, and writes
``build/gds/buffer.gds`` (156 by 97 um). The block has three bands beside
Cc, and the start-charge plates stand in two columns to Cc's right.

- The input pair sits in an n-well of its own tied to AVDD, as two
  rows of 10 um fingers in common centroid (ABBA over BAAB) with a dummy at
  each row end. The tracks under the lower row run s1, x, tail, d2, s2, and
  those over the upper row mirror them with M1 and M2 exchanged, so x and d2
  lie beside their own source and tail alike. The degeneration resistors
  are split into two series halves each and placed ABBA beside the well.
- The NMOS region holds the mirror (ABBA), the clamps, and a row of seven
  equal 2 um units in one orientation (a dummy, Mz, Mz, Mr1, Mz, Mz, a
  dummy), so Mz and Mr1 share their gate centroid. The second stage is
  drawn as two halves of ten 16 um fingers with Mr2's four 16 um fingers
  between them, which puts Mr2 at M5's centroid. A ring of substrate ties
  surrounds the region.
- The AVDD n-well holds the output PMOS with its boost fingers beside it,
  the PMOS clamp, and the tail and replica sources, each beside its boost
  finger, with a tie along its top.

Cc (58 by 58 um cap_cmim) has its top plate (TopMetal1) on zc and its bottom
plate (Metal5) on VOUT. The seven 10 um start-charge plates and the 12 um
base plate have their tops joined to Cc's top plate on TopMetal1; the
bottoms of each group merge on Metal5 and drop to a Metal3 riser that ends
in the group's pin at the bottom edge. Each device's source and drain strips drop on Metal1
to Metal2 tracks, gates are strapped in poly, and Metal3 risers join the
tracks of each net. Every port ends on a Metal3 pin at the block's edge:
inp and inn on the left as a mirrored pair of equal length, avss and enb at
the bottom, and the rest at the top. A second ring of ties surrounds the
whole block.

signoff's DRC, which runs the kit's main deck without antenna rules and
without density rules on the block, finds no violation, and LVS matches
all 29 devices and 13 ports (``signoff run signoff/buffer.toml``). The capacitance-only extraction adds
484.3 fF of wiring, of which x carries 101.9 fF and d2 58.1 fF. Their
first-stage wiring is equal: x couples 11.8 fF to s1 and 12.2 fF to tail,
d2 12.0 fF to s2 and 12.2 fF to tail, and each couples 0.8 to 0.9 fF to the
other side's source. The rest of x's wiring reaches the second stage, Mz and its
clamp. The table below compares the loop and wake figures of the schematic
(``--schematic``, no wire loads) with those of the extracted buffer, from
``signoff sim records/illico_dac.toml loop`` and ``wake`` at each corner at
commit d7d8930. At slow the schematic's wake at code 128 overshoots by
2.6 LSB and leaves the band 0.12 us later than the extraction's, which
overshoots by 0.53 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - Phase margin, code 255 (deg)
     - tt / slow / fast
     - 79.01 / 81.83 / 75.67
     - 78.77 / 81.63 / 75.39
   * - Phase margin, 20% bias, code 0 (deg)
     - tt / slow / fast
     - 88.53 / 92.29 / 85.05
     - 88.20 / 91.98 / 84.67
   * - Wake to 0.5 LSB, code 128 (us)
     - tt / slow / fast
     - 0.515 / 0.490 / 0.514
     - 0.531 / 0.365 / 0.521

The buffer alone as a follower (``signoff/buffer.toml``, input through 25
kOhm, 50 kOhm parallel with 20 pF) has its lowest margin at VIN = 1.7 V: 78.7
degrees at tt, 81.6 at slow and 75.3 at fast, on the extracted netlist
(``signoff sim signoff/buffer.toml buffer_loop`` at commit d7d8930).

6 Own layout rule checks
========================

``make rules`` measures two of the kit's rules on ``build/gds/buffer.gds``
with the project's own geometry (``layout/rule_check.py``) as well as with
the kit's deck. For LU.b it takes the straight-line distance from every
point of N+ active outside an n-well, gates included, to the nearest
substrate tie (P+ active outside any n-well) and fails above 20 um. For the
wide-metal rules it selects the part of each line wider than the limit and
fails any space from it to other metal below the limit along a parallel run
longer than the limit. Run on small layouts, the statements of the kit's
deck passed an N+ shape 28.6 um from a tie whose sized region it touched
(LU.b), and found no violation between two wide lines 0.21 um apart (M1.e),
so both rules are measured here as well.

The limits of the specification are listed below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Width above (um)
     - Run above (um)
     - Space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M1.f, M2.f to M5.f
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2
     - 5
     - 50
     - 5

On the drawn buffer the worst N+ point lies 19.3 um from a tie, in the
middle of the second stage's 16 um fingers, where the NMOS region's ring is
farthest on every side, and no metal space is below its limit (``make
rules`` at commit d7d8930). The
buffer has no TopMetal2, which the check reports as not checked.

7 Crossings of the specification's ranges
=========================================

Before the corners close, each block's shortest bench is run once at the
crossings that the specification's ranges allow, outside CI. The corners are
held in ``crossings/illico_dac.toml`` with rows at the locked limits, and
``make crossings`` runs every bench at every crossing corner with ``signoff
sim`` and writes ``build/crossings/table.rst``, failures included. The loop
bench stands for the buffer, the function bench for the level shifters, the
wake bench for the bias rails, the linearity sweep with mismatch off for
the ladder, and the supply-sequencing bench (four cases) for the DVDD
detector. The buffer is its extraction and the other blocks are
schematics.

The table below gives the worst figure of each crossing from one run of
``make crossings`` at commit d7d8930 (about 25 minutes on 8 cores beside
other runs), ten crossings with sf and fs at 85 C and 3.0 V added, with the
function bench's wakes at boost_cycles 0, 1 and 2 and READY's present
counts (section 8). 267 of the 270 figures meet their limits. The failures
column adds the function, ready_settled and supply_states counts, the wake
columns give the project's wake targets at codes 0, 128 and 255, and the
last two columns are the pin currents with DVDD absent and the slowest
quiet time of the four supply sequences. The worst phase margin of every
crossing is at code 255.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - At 20% bias (deg)
     - Function failures
     - Wake, codes 0, 128, 255 (us)
     - Overshoot (LSB)
     - Error at READY (LSB)
     - DNL (LSB)
     - Mid-code error (LSB)
     - DVDD absent (nA)
     - Quiet after (us)
   * - ss, -40 C, 3.6 V, wcs, DVDD 1.08 V
     - 82.5
     - 92.8
     - 0
     - 0.379 / 0.527 / 0.652
     - 7.6
     - 0.20
     - 0.031
     - 0.106
     - 16.6
     - 2.59
   * - ff, 85 C, 3.0 V, bcs, DVDD 1.32 V
     - 74.5
     - 83.8
     - 0
     - 0.415 / 0.504 / 0.595
     - 0.1
     - 0.28
     - 0.058
     - 0.079
     - 12.7
     - 3.22
   * - ss, 85 C, 3.0 V, wcs, DVDD 1.08 V
     - 79.9
     - 89.1
     - 0
     - 0.357 / 0.626 / 0.807
     - 2.0
     - 0.34
     - 0.069
     - 0.077
     - 8.2
     - 2.98
   * - ff, -40 C, 3.6 V, bcs, DVDD 1.32 V
     - 77.3
     - 87.2
     - 0
     - 0.373 / 0.435 / 0.472
     - 1.5
     - 0.16
     - 0.038
     - 0.102
     - 23.3
     - 2.76
   * - sf, -40 C, 3.6 V, DVDD 1.08 V
     - 80.1
     - 90.4
     - 0
     - 0.363 / 0.452 / 0.557
     - 4.9
     - 0.18
     - 0.034
     - 0.095
     - 21.4
     - 2.67
   * - fs, -40 C, 3.6 V, DVDD 1.08 V
     - 80.2
     - 90.0
     - 0
     - 0.417 / 0.509 / 0.612
     - 4.3
     - 0.18
     - 0.034
     - 0.113
     - 18.1
     - 2.62
   * - sf, 85 C, 3.0 V, DVDD 1.08 V
     - 77.4
     - 86.8
     - 0
     - 0.376 / 0.543 / 0.686
     - 0.1
     - 0.31
     - 0.067
     - 0.066
     - 11.1
     - 3.08
   * - fs, 85 C, 3.0 V, DVDD 1.08 V
     - 77.5
     - 86.6
     - 0
     - 0.459 / 0.589 / 0.736
     - 0.1
     - 0.31
     - 0.058
     - 0.090
     - 9.1
     - 3.01
   * - ss MOS, bcs passives, -40 C, 3.0 V
     - 76.6
     - 87.1
     - 0
     - 0.384 / 0.511 / 0.707
     - 14.7
     - 0.17
     - 0.046
     - 0.077
     - 8.1
     - 2.54
   * - ff MOS, wcs passives, 85 C, 3.6 V
     - 80.5
     - 89.4
     - 0
     - 0.613 / 0.665 / 0.800
     - 5.3
     - 0.31
     - 0.030
     - 0.118
     - 20.9
     - 3.32

The three misses are the project's own wake targets: the wake at code 255
takes 0.807 us at ss, 85 C, 3.0 V and 0.800 us at ff MOS with wcs passives,
and the overshoot at code 255 is 14.7 LSB at ss MOS with bcs passives
(design failures, section 1.20). They stand in ``signoff/pending``. The
lowest margin, 74.5 degrees, is at ff, 85 C and 3.0 V. In a one-shifter
deck, not kept in the project, the level shifter flipped both ways at sf
and ss, -40 C and 3.6 V down to DVDD 0.9 V, 0.18 V below the corner.

8 Wake against code, boost length and request phase
=====================================================

The wake was run on transistors at codes 0, 128 and 255, boost_cycles 0, 1
and 2, with EN_REQ 10 ns after and 10 ns before a rising clock edge, at the
three corners and the ten crossings (``make wake-boost`` at commit
d7d8930, 234 runs, extracted buffer). Its table is
``doc/records/wake_boost.csv``, and the datasheet, section 4, prints it by
corner and code.

At EN the start-charge plates lift zc (section 12), the tail sets the slew
at about I_tail / Cc, and the output stage carries Cc's and the load's
current. At the three corners the wake takes 0.41 to 0.54 us at code 0,
0.33 to 0.58 us at code 128 and 0.60 to 0.70 us at code 255. Over the
crossings it takes at most 0.921 us (ss, 85 C, 3.0 V, code 255,
boost_cycles 0, request 10 ns before an edge), where the early release
slows the slew. The largest overshoot is 6.8 LSB at the corners (slow,
code 0) and 15.0 LSB at the crossings (ss MOS with bcs passives, code 255).

READY rises on the later of the edge after the boost counter's done and
the fourth edge after the synchronised request. Four cycles from the
synchronised request cover the slowest wake plus one cycle even for a
request just before an edge, where READY comes 1.262 us after EN_REQ. With
boost_cycles 0 to 2 READY rises 1.262 or 1.492 us after EN_REQ, depending
on the phase, and in all 234 runs it comes at least 0.341 us after the
output has settled (ss, 85 C, 3.0 V, code 255, boost_cycles 0). The
largest output error at READY is 0.34 LSB, most of it the release's move
(section 12). One edge fewer would raise READY at 1.012 us for a request
just before an edge, below the slowest wake plus one period (1.171 us), so
the count of four edges stays and READY comes at the sixth edge (1.492 us)
for a request just after one. The sequencer bench's macro settles at the slowest of these
wakes plus one clock period, 1.171 us, read from the record (section 9).

The core's bias source was assumed to turn on within about 100 ns. A sweep
of its time constant (``make bias-turn-on`` at commit 7675242, tt and
slow, codes 0, 128 and 255, both phases) gives READY's output error below
0.5 LSB up to 0.3 us. At 1 us code 255 is 3.4 LSB away at tt and 8.4 LSB
at slow with the request just before an edge, where READY comes 1.262 us
after EN_REQ, while code 128 stays within 0.2 LSB up to 1 us. The
datasheet states 0.3 us as the turn-on that READY assumes. The sweep at
code 128 alone had given 1 us, and before the wake at every code, with the
150 uA boost and a 0.26 us wake at code 128, 2 us.

The nulling record (``make nulling`` at commit d7d8930, schematic, code 0)
freezes the bias at 5 to 100% of nominal and at the boost and gives Mz's
resistance against 1/gm5, with the replica and with a fixed rppd of Mz's
settled value at tt (6.17 kOhm). The replica holds Rz times gm5 within a
factor of 3.4 to 3.8 at each corner over that range, against 19 to 22 with
the fixed resistor. The replica does not hold Rz at a constant multiple of
1/gm5 below about 20% bias, where Mz's resistance levels off. From 20%
bias to the boost the spread is 1.40 to 1.55, which the own row
nulling_spread judges on the extracted buffer (section 12).

The function bench wakes at boost_cycles 0, 1 and 2, each to codes 128 and
255 at both phases, and the own row ready_settled counts a READY with the
output more than 0.5 LSB off its final value. It counts none at any corner
in ``signoff run``.

9 Sequencer logic
=================

The sequencer's testbench (``tests/seq/wake_seq_tb.sv``, in Icarus, row
sequencer_bench) drives ``rtl/wake_seq.sv`` together with a behavioural
model of the macro's wake. The model settles 1.171 us after EN rises, which
is the slowest of the 234 runs of ``make wake-boost`` at commit d7d8930 at
codes 0, 128 and 255 (0.921 us at ss, 85 C, 3.0 V, code 255, boost_cycles
0) plus one 250 ns clock period. ``measure/seq_macro.py`` writes that
figure from the wake record into ``tests/seq/dac_wake_runs.svh``, and a
test fails when the file no longer matches the record. The model leaves the
settled state when EN falls. BOOST plays no part in it, because no recorded
run leaves the band again while the boost is released. The bench checks
every wake for the edge counts of BOOST and READY, for READY never before
the model has settled, never during BOOST and never while cleared, and for
EN following EN_REQ. Its cases are listed below. All 81 wakes reach READY
with no failure.

.. list-table::
   :header-rows: 1

   * - Case
     - Runs
   * - boost_cycles 0 to 15
     - both request phases
   * - EN_REQ low for 100 ns between clock edges
     - boost_cycles 0 and 2, at 2 and 5 edges into the wake and after READY
   * - EN_REQ edges 0.05 ns before and after a clock edge
     - rise; fall at the edge where done sets and where READY rises
   * - fall during the boost, return one cycle later
     - boost_cycles 2 and 15, both phases
   * - rst_n low in the middle of a wake
     - in the boost, in the settle count and after READY
   * - rst_n released 0.05 ns before and after a clock edge
     - once each
   * - clock stopped
     - in the boost (low), in the settle count (high) and before the request
   * - boost_cycles changed after the request is synchronised
     - to 15 and to 0

Icarus has no metastability, so an EN_REQ edge near a clock edge always
resolves the same way. The bench accepts either outcome of the synchroniser
as long as BOOST and READY follow from the same one, but only one of them
occurs. Run against deliberately broken copies of the RTL, not kept in the
project, with the macro of the earlier record (0.858 us, make wake-boost at
commit 6d5ca2f), the bench found 64 failures with a minimum of 3 cycles from the
synchronised request, 28 with a settle count of 2 edges after the boost,
50 with the former minimum of 6 cycles and 202 without the clear from
EN_REQ, and the planted faults ``sequencer_early_ready`` (READY taken
straight from done) and ``ready_counter_wraps`` (the minimum count wraps
instead of saturating) gave 131 and 18, with READY 0.75 us late at
boost_cycles 4 in the second. Their counts in ``signoff run`` are in
section 3.

The bench is run again with its clock raised in steps of 0.1 MHz from
4 MHz until it first fails (figure seq_tb.max_clock_mhz, own row
sequencer_clock_limit). It passes up to 4.2 MHz with the present record;
above it READY rises before the model has settled in the wakes requested
just before a clock edge.

The reset test (``tests/seq/wake_seq_reset.sv``, row sequencer_reset) holds
rst_n low from power-up with EN_REQ low in one instance and high in another,
and counts every X or Z on en, boost and ready before the first clock edge,
through the release, a wake, a reset in the middle of it and power-down. It
counts none.

The flow script (``flow/seq_flow.py``, with the set-up beside it in
``flow/``) runs the kit's stock OpenROAD flow on the RTL with the slow and
fast standard-cell corners, a 4 MHz clock, 20% of the period for the input
and output delays and a 5% derate. Synthesis gives 49 cells (11
flip-flops). The results are below (``signoff sim signoff/illico_dac.toml
seq_flow``). The worst setup paths are the port paths, and the worst hold
path is the synchroniser's second stage at the fast corner, with no hold
buffer needed. The flow's own ``make lvs`` fails as installed and is not
run, so the sequencer's layout has no LVS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack
     - Hold slack
   * - slow (1.08 V, 125 C)
     - 149.35 ns
     - 0.425 ns
   * - fast (1.32 V, -40 C)
     - 149.74 ns
     - 0.176 ns

The detailed route ends with no violation.

The script prints no figure unless the log of the final report shows how
that session was set up. Every Liberty file read for the slow corner must
carry the kit's corner name slow, and every file for the fast corner the
name fast. The derates in force must be an early 0.95 and a late 1.05 on
all delays, with no other derate. OpenSTA has no command that reports a
derate, so ``flow/final_report.tcl`` writes the session's constraints to a
scratch SDC and echoes its set_timing_derate lines with their count. A
missing, cut or unparsed log fails the script.

10 Model
========

``model/illico_dac.va`` is a Verilog-A model of the macro, compiled by
OpenVAF and loaded through signoff's ``[spice] osdi``. Its digital inputs
pass a tanh threshold at DVDD / 2, and every state is written with ddt.

The model's parts are listed below. s is the main bias (the pb rail's
current over its nominal value) and b the boost (the pbb rail's current
over its boosted value), so that a branch with the boost ratio r carries
its unboosted current times s + (r - 1) b.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Ladder
     - VDAC = VREFL + (VREFH - VREFL) x sum of w_k d_k, behind R_ladder
   * - Bias
     - s follows the pin current I_pin / I_pin,nom through four lags: a
       mirror gate node, then three plain lags of tau_on
   * - Mirror gate node
     - rising, the gate g of a diode-connected mirror is charged by the
       target less its own current (exp(swing g) - 1) / (exp(swing) - 1),
       so its current waits while the gate slews and then rises fast;
       falling, it is a plain lag
   * - Boost
     - b follows BOOST x I_pin / I_pin,nom through the same cascade with
       tau_rise; released with EN high, its root falls linearly over
       tau_release_first, with an exponential tail below release_knee, as
       the constant sink discharges the square-law fingers
   * - Branches
     - the tail, the output stage's source (with the replica) and the
       quiescent rest each scale by s + (r - 1) b with their own measured
       ratio r; gm1 follows the tail current and g_out the source current
       by power laws
   * - First stage
     - the pair's current i_tail exp((V_tail - V_low - v_tail_rest) /
       v_tail_slope) is steered by tanh(gm1 / I_tail x (VDAC - VOUT)),
       V_low being the lower gate; M1's share flows into X and M2's into
       the mirror; the tail current charges C_tail on the tail node first
   * - Mirror
     - the gate of M3 and M4 carries C_mirror to ground and C_mirror,tail
       to the tail; M3 is an EKV diode on it, and M4 pulls X down with the
       diode's current
   * - Node X
     - C_x to ground at rest, falling to C_x,off as M5 turns off, C_x,out
       to the output and C_x,tail to the tail, with gm1 / gain1 to its
       rest voltage
   * - Second stage
     - an EKV-shaped NMOS on X against the PMOS source current, saturating
       over v_sat_sink at low VOUT, with an output conductance linear from
       code 0 to full scale
   * - Replica gate
     - zg is charged at zg_rate by the replica's current against its diode
       stack's EKV law (v_threshold_replica, slope_factor_replica)
   * - Compensation
     - Cc in series with the nulling MOS in triode, beta_z times the
       overdrive of zg over the mean of X and zc less v_threshold_z
   * - Start charge
     - plates c_pre5, c_pre6, c_pre7 and c_preb from zc to ideal drives at
       AVDD x max(bit, EN) and AVDD x EN
   * - Power-down
     - 1 mS clamps on X, zc and zg switched by EN, and on the tail node
       towards its power-down level v_tail_off, 1 nS on every internal
       node

The bias rails turn on after a delay of about 100 ns (pbb) and 150 ns (pb)
and then rise within 25 to 50 ns, because each diode node slews at the pin
current before its mirror conducts. Four plain lags cannot follow that
shape, since their 90% time is at least 3.8 times their 10% time. Fitted to
the block's 10%, 50% and 90% times they missed them by up to 40%. The
mirror gate node gives the delay and the fast rise, and its swing is held
at 20 (the 0.7 V that nb and pb swing, at about 35 mV each).

The wake also needs the tail node, the mirror under the pair and the
couplings of X. While the output rises, M5 is off at first and the
pair is off until the tail node has caught up. The mirror's gate then has
to charge from about 0.1 V to the threshold of M3 and M4 before M4 pulls X
down, so X first rides up with the output through Cc, and the tail, which
rises faster than X, lifts it through M1's well and the wiring. How far X
has come when M5 turns on sets how the output lands. A model in which M4
pulls X down at once needed a C_x,off of about 0.07 pF to land on the
schematic, a quarter of what M5's gate alone gives, and its fit from the
bias run failed on the extracted buffer.

The model bench (``measure/model.py``, row model_agreement) fits the model
at the corner it is given, from block runs through signoff's header and
netlist. The ladder's bit weights and output resistance come from the
ladder alone. Cc is the netlist's cap_cmim simulated alone. The buffer's
figures come from its ports and from the nets x, zc, tail, zg, pb and pbb,
at a boosted and an unboosted operating point. The tail current is the
falling slew rate times Cc, and gm1 the unity-gain frequency times Cc. gm2
is fitted from the output node's currents, and Rz from the current through
Cc. The source current is V / R of a load heavier than the stage can
supply. The rest of the AVDD current, less the tail, is the quiescent part.
The boost ratios are the boosted over the unboosted values. v_tail_rest and
v_tail_slope come from V(tail) at the two points.

The buffer's block points are taken at mid-scale (0.95 V) and at code 0
(0.2 V), each unboosted and boosted. v_sat_sink and the output conductance
come from the code-0 points. The plates are the netlist's cap_cmim on zc,
each size simulated alone and summed per drive net. beta_z and
v_threshold_z come from the nulling resistance and V(zg), V(x) and V(zc)
at the four points, and the replica's diode stack, found in the netlist by
its connections, is swept alone for its EKV law; zg_rate is fitted to zg's
10%, 50% and 90% times in the bias run. The release is fitted to the pbb
finger's 10%, 50% and 90% times after BOOST falls.

The mirror and the capacitances of X come from the netlist's devices
simulated alone (``measure/model_nets.py``), because extraction renumbers
the devices and renames the mirror's gate. The mirror's gate is found by
connectivity, as the gate of the NMOS from x to AVSS that also gates a
diode-connected NMOS. A DC sweep of the diode alone gives its EKV law
through the points at half the unboosted and half the boosted tail
current. The devices and wiring capacitors on x, and then those on the
mirror's gate, are simulated alone in AC at 1 MHz, with every other net
held by a source at its level in the unboosted operating point. Each
capacitance is the mean over seven levels of the swept net. X is swept
from 0 to M5's threshold, and the output, zc and the tail keep their rest
distance to it, because they rise with X in the wake. The mirror's gate is
swept from 0 to its rest voltage. The currents of the other nets are
summed in four groups, which must account for the net's own current
within 1%. The groups and the parameters they give are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Nets
     - Parameter from x
     - Parameter from the mirror
   * - Output
     - out, inn (tied to out in the macro)
     - C_x,out
     - part of C_mirror
   * - Tail
     - tail and the nets a resistor joins to it (s1, s2)
     - C_x,tail
     - C_mirror,tail
   * - Follower
     - zc, which follows x through Mz
     - left out
     - part of C_mirror
   * - Ground
     - every other net
     - C_x,off
     - part of C_mirror

C_x at rest is fitted from X's currents in the loop-gain run, with Cc,
C_x,out and C_x,tail taken out. The bias block runs with the buffer as a
mid-scale follower, EN and BOOST rising together and BOOST falling 1 us
later, for 40 us. A PMOS finger on pb and one on pbb read the two rails.
The turn-on and the boost's rise are fitted, each as its cascade driven by
the measured pin current, to the rails' 10%, 50% and 90% times (a simplex
on the two time constants, in log time). The release is fitted in the same
way to the pbb finger's current after BOOST falls. In the same run, until
the pair conducts (5% by the model's tail law), the tail current, which
follows the two rails, charges the tail node alone. C_tail is that charge
over the tail's rise, less C_x,tail and C_mirror,tail, which the model
holds apart. At fast the tail floats up to its level in power-down and the
pair conducts from EN, so the tail net's devices simulated alone give
C_tail there.

The bench then runs the wake bench's deck on transistors in 12 cases
(codes 0, 128 and 255, boost_cycles 0 and 2, EN_REQ 10 ns before and after
a rising clock edge), and the model with EN_REQ, EN and BOOST replayed from
each. wake_error_pct is the worst of the 12 errors, and every case prints
both wake times and its error. The bench takes about 3.2 minutes at tt.

The cases at tt are listed below (``signoff sim signoff/illico_dac.toml
model --corner tt`` at commit 3b5e235, extracted buffer). model_agreement
is judged at tt, and the own rows model_agreement_slow and
model_agreement_fast judge the same figure at slow and fast. A negative
error means the model wakes first.

.. list-table::
   :header-rows: 1

   * - Code
     - boost_cycles
     - EN_REQ
     - Transistors
     - Model
     - Error
   * - 0
     - 0
     - before
     - 0.4497 us
     - 0.4313 us
     - -4.08%
   * - 0
     - 0
     - after
     - 0.4102 us
     - 0.3885 us
     - -5.27%
   * - 0
     - 2
     - before
     - 0.4102 us
     - 0.3885 us
     - -5.28%
   * - 0
     - 2
     - after
     - 0.4102 us
     - 0.3885 us
     - -5.27%
   * - 128
     - 0
     - before
     - 0.5761 us
     - 0.6038 us
     - 4.81%
   * - 128
     - 0
     - after
     - 0.5468 us
     - 0.5740 us
     - 4.97%
   * - 128
     - 2
     - before
     - 0.5306 us
     - 0.5495 us
     - 3.57%
   * - 128
     - 2
     - after
     - 0.5306 us
     - 0.5495 us
     - 3.57%
   * - 255
     - 0
     - before
     - 0.6970 us
     - 0.7319 us
     - 5.00%
   * - 255
     - 0
     - after
     - 0.6944 us
     - 0.7244 us
     - 4.33%
   * - 255
     - 2
     - before
     - 0.6508 us
     - 0.6748 us
     - 3.70%
   * - 255
     - 2
     - after
     - 0.6508 us
     - 0.6748 us
     - 3.69%

The fitted figures at the three corners are below, from the same bench at
each corner at commit 3b5e235 on the extracted buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - wake_error_pct, worst of 12
     - 5.28
     - 47.7
     - 5.27
   * - mid-code error, model / transistors
     - 0.096 / 0.093 LSB
     - 0.086 / 0.083 LSB
     - 0.114 / 0.110 LSB
   * - pb rail 10 / 50 / 90% after EN
     - 146 / 164 / 193 ns
     - 167 / 182 / 208 ns
     - 126 / 145 / 178 ns
   * - pbb rail 10 / 50 / 90% after BOOST
     - 89 / 94 / 109 ns
     - 99 / 104 / 117 ns
     - 78 / 85 / 103 ns
   * - pbb release 10 / 50 / 90%
     - 0.26 / 1.54 / 3.89 us
     - 0.30 / 1.75 / 4.37 us
     - 0.24 / 1.44 / 3.65 us
   * - tail and source boost ratios
     - 1.50, 2.02
     - 1.50, 2.02
     - 1.50, 2.02
   * - tail current, gm1
     - 11.2 uA, 59.0 uS
     - 10.9 uA, 62.5 uS
     - 11.4 uA, 56.5 uS
   * - C_tail, C_x, C_x,off
     - 0.136, 1.46, 0.545 pF
     - 0.142, 1.56, 0.523 pF
     - 0.083, 1.41, 0.572 pF
   * - C_mirror, mirror threshold
     - 177 fF, 0.572 V
     - 171 fF, 0.674 V
     - 185 fF, 0.469 V
   * - source current, gm2, Rz
     - 69.6 uA, 1019 uS, 5.29 kOhm
     - 68.0 uA, 1152 uS, 4.84 kOhm
     - 71.4 uA, 918 uS, 5.68 kOhm
   * - v_sat_sink, loop gain at code 0
     - 72.9 mV, 72.7 dB
     - 71.6 mV, 74.2 dB
     - 75.8 mV, 70.7 dB
   * - replica threshold, zg_rate
     - 1.314 V, 78 mV/ns
     - 1.527 V, 74 mV/ns
     - 1.096 V, 109 mV/ns
   * - Cc, unit plate, base plate
     - 5.06, 0.152, 0.218 pF
     - 5.56, 0.167, 0.240 pF
     - 4.55, 0.137, 0.196 pF

The cascades meet the rails' turn-on times within 2.5% and the release
within 4%. At tt and fast every case lies within 5.3%. At slow the worst
cases are at code 128 (design failures, section 2.13): the transistors'
output lands on the 0.5 LSB band's edge, so a landing a little higher or
lower moves its wake by about 0.1 us, and the model's lands outside it.
The row model_agreement_slow stands in ``signoff/pending``.

With EN low the model's operating point converges without gmin or source
stepping, draws no AVDD current and leaves VOUT to the load
(``tests/test_model.py``). The ladder fault ``ladder_msb_single_unit``
moves the model's MSB weight from 0.50006 to 0.666, and its mid-code error
to 42.5 LSB at tt on the extracted buffer (transistors 42.5 LSB, with the
patch applied to a copy of the project and the model bench run there), so
the own row model_midcode_error (3 LSB, the specification's limit for the
transistors) catches it as the fault ``ladder_msb_single_unit_model``.

Two records use the model, fitted at tt on the extracted buffer (``make
model-records`` at commit 60245be). The wake at every code from 0 to 255
is shortest at code 0 (0.389 us) and longest at code 255 (0.675 us), and
takes 0.550 us at code 128 (``doc/records/model_wake_codes.csv``). The
second record is the average supply current when firmware wakes the DAC
for each sample, holds it 1 us after READY and powers it down until the
next sample (``doc/records/model_duty.csv``). The model's charge per sample
is 426 pC, so the current is 0.426 uA per kS/s. Transistor runs of one
whole period in the same record gave 0.432, 4.29 and 42.8 uA at 1, 10 and
100 kS/s, against 0.426, 4.26 and 42.6 uA from the model.

11 Supplies and power-down
==========================

A microcontroller may switch its core domain off while AVDD stays up. With
DVDD at 0 V neither pull-down of a level shifter conducts, so its latch
would float near AVDD / 2 and its output inverters would conduct. The
DVDD-present detector (``cells/dvdd_detect.spice``) prevents this. A
0.3/1000 um PMOS strip with its gate on DVDD sets the reference leg of a
1:1 mirror, and the mirror's output (sense) is held low by an NMOS whose
gate is DVDD. While DVDD is up the legs carry a few nA each. Below about
0.5 to 0.7 V of DVDD the mirror wins, and two inverters drive dvdd_off,
which turns on a pull-down on n1 of every shifter. EN, BOOST and the code
then fall to 0 inside the AVDD domain, and the buffer's and the bias
block's clamps are driven. The pull-down is off in every other state, so
an ordinary power-down draws only its leakage, and its W/L is nearly seven
times that of the latch's PMOS, so it also overturns a shifter that was
latched high when DVDD collapsed.

The supply-sequencing bench (``benches/supplies.sp``) runs four cases on
the whole DAC: DVDD at 0 while AVDD ramps in 10 us and holds 30 us (case
1); both supplies up, a wake to code 128, then DVDD falling in 1 us with
EN, BOOST, the code and the core's bias source going down with it (case
2); AVDD then DVDD (case 3, code 0xA5, EN low); and DVDD then AVDD (case 4,
code 0x5A, EN low). Its measurement prints the sum of |I| of the AVDD,
DVDD and IBIAS pins over the last 1 us, the time from the last supply edge
(from DVDD's fall in case 2) until that sum stays at or below 100 nA, the
peak of the sum, and a count of shifters that do not end at their input's
level (low with DVDD absent), with the ladder at code 0 when DVDD is
absent. The table below gives the sign-off run (``.ci/run`` on a clean
clone at commit 7507e36).

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Current at the end (nA)
     - Quiet after (us)
     - Peak (uA)
     - Misses
   * - 1, DVDD absent
     - tt / slow / fast
     - 13.3 / 8.1 / 20.9
     - 1.18 / 0.88 / 1.55
     - 131.7 / 259.9 / 60.2
     - 0
   * - 2, DVDD falls while awake
     - tt / slow / fast
     - 13.4 / 8.2 / 21.0
     - 2.90 / 2.53 / 3.32
     - 439.6 / 407.3 / 481.8
     - 0
   * - 3, AVDD then DVDD
     - tt / slow / fast
     - 12.9 / 8.1 / 20.3
     - 0.01 / 0.01 / 0.01
     - 392.2 / 306.9 / 462.2
     - 0
   * - 4, DVDD then AVDD
     - tt / slow / fast
     - 6.0 / 2.8 / 12.8
     - 1.42 / 0.10 / 2.11
     - 6.8 / 7.5 / 6.1
     - 0

The peaks in case 2 include the boosted wake before DVDD falls, and those of
cases 1 and 3 the shifters' contention while AVDD or DVDD passes the
threshold. At the end of case 3 part of the current is the displacement
current of the strip's 0.7 pF of gate while its channel settles after
DVDD's rise. The ten crossings of section 7 meet the same rows, with at
most 23.3 nA with DVDD absent (ff, -40 C, 3.6 V) and a slowest quiet time
of 3.32 us (ff MOS with wcs passives). The fault ``detector_off_en_shifter`` ties the EN shifter's
pull-down to AVSS. In case 1 the EN shifter then floats, and in ``signoff
run`` the pin currents end at 16.0 to 23.1 uA over the three corners, so
the row dvdd_absent_current catches it.

The code stays on the ladder in power-down. VREFH then sources current
through the legs set to 1 and VREFL sinks it: |I(VREFH)| + |I(VREFL)| is
27.5 to 32.9 uA at code 128 (supply bench, three corners) and 95 to 127
uA at codes 0x5A and 0xA5 (supplies bench, cases 3 and 4). Holding the
code at 0 while EN is low removes it, but the ladder's step at EN moved the
code-128 wake by 35 to 80 ns on the extracted buffer, and the model no
longer followed it within the locked 10% (design failures, section 1.12).
The own row reference_powerdown_current stands in ``signoff/pending``.

VOUT is high impedance in power-down and decays into the rated load with
its time constant of 1 us (50 kOhm and 20 pF). The output is therefore
valid from READY until EN_REQ falls, as the datasheet states (section 9).

12 The wake at every code
=========================

The wake of revision B met its targets at code 128 only. Below about code
100 the output overshot by up to 94 LSB, because Cc started empty from
power-down and M5 conducted only once VOUT had dragged X up to its
threshold. At codes 0 to 3 the boosted tail left the input pair without
drain headroom at sf, 85 C, 3.0 V, so VOUT moved by about 1 LSB as the
boost was released and READY rose before it had settled. The 150 uA output
boost, released over about 10 us, kept the AVDD current near three times
its settled value after READY.

Cc's start charge
-----------------

Settled, Cc holds V(X) - V(code), about +0.5 V at code 0 and -1 V at code
255, while it starts from 0 V with VOUT at 0 V. No source can hold a
code-dependent level in power-down without current, so the charge is put
on at EN. Plates of 1, 2 and 4 units (10 by 10 um cap_cmim) sit between zc
and nodes pre5, pre6 and pre7, and a 12 by 12 um base plate between zc and
preb. In power-down each plate's node sits at AVSS when its bit is 0 and at
AVDD when it is 1, and xcz holds zc at AVSS. EN lifts every node to AVDD
(``cells/precharge.spice``, a NAND of the bit's complement with EN's), so
only the plates of the low bits and the base plate step, and zc rises by
about 80 mV a unit while VOUT is kicked up by Cc's share of the step. After
EN the nodes stay at AVDD, so a code change while the DAC is on moves
nothing. The base plate makes up for the lag of X behind VOUT that the
plates' own load causes at codes whose plates do not step. The plates are
sized at slow, where AVDD is lowest and X's level highest. At fast the
larger step lifts X above its settled level, M5 pulls VOUT down after the
kick, and the first stage brings X back at I_tail / Cc. A fixed level and
plates without a base are recorded in the design failures, sections 1.14
and 1.15. The plates end at AVDD, which reaches zc through them, and the
supply rejection at 100 kHz is 44.0 to 45.0 dB at the three corners.

Output stage and input pair
---------------------------

The output boost is sized to the slew, as (CL + Cc) / Cc x I_tail plus the
load's current at full scale and M5's least current: 62.5 uA on xmp's 60
uA, with the tail boosted by 5 uA to 15 uA and the replica's source doubled
as the output stage's. Without the start charge the smaller boost overshot
at code 128 as well (design failures, section 1.16). M5 is 320 um, so that
its drain at 0.2 V keeps it out of triode while boosted. The input pair's
n-well is on AVDD. At code 0 the body effect lifts the tail by about 0.3 V,
which keeps M2's drain above the mirror's VGS at slow NMOS and 85 C, and
the loop gain at code 0 is 70 dB or more boosted and not, where the tail's
well had left 53 dB and a 1 LSB move as the boost was released (design
failures, sections 1.18 and 1.19).

Release
-------

When BOOST falls, xrd (0.5 by 40 um, an nb mirror at about 1/400) pulls the
finger gates down by a constant current. X must then fall to its
unboosted level, and the first stage carries Cc dX/dt, so VOUT lags by
about Cc (dX/dt) / gm1 while the boost decays. The release is a trade of
that move against the current after READY: on the extracted buffer at the
three corners the move is 0.18 to 0.27 LSB and the AVDD current 2 us after
BOOST falls is 37% to 47% above settled, against 0.25 LSB and 20% as the
project's targets. A faster sink, a doubled M5 and a feed-forward
capacitor from the finger gates were tried (design failures, section
1.17). The 40 um sink keeps the output's error when READY rises, 0.5 us
after BOOST falls at boost_cycles 2, at 0.34 LSB or less over the corners
and crossings. The charge per sample (EN_REQ to 1 us after READY, AVDD,
DVDD and IBIAS) is 425 pC at tt, code 128 (430 pC at code 0 and 421 pC at
code 255), of which about 245 pC is the
settled current and about 105 pC the release after BOOST falls; it stays
below half the always-on charge at 100 kS/s.

Wake over codes and crossings
-----------------------------

``make wake-codes`` runs the wake at codes 0, 1, 8, 32, 64, 96, 128, 192
and 255 at boost_cycles 2, at the three corners and the ten crossings
(commit d7d8930, 117 runs, extracted buffer); its table is
``doc/records/wake_codes.csv``. At the three corners the wake ends within
0.25 to 0.65 us, the overshoot is at most 6.8 LSB (slow, code 0) and the
output is within 0.27 LSB of its final value when READY rises. Over the
crossings the slowest wake is 0.807 us (ss, 85 C, 3.0 V, code 255), the
largest overshoot 15.9 LSB (ss MOS with bcs passives, -40 C, 3.0 V, code
192) and the largest error at READY 0.34 LSB. The two crossings over the
targets are recorded in the design failures, section 1.20, and stand in
``signoff/pending``.

The sign-off rows of the wake at every code are the project's own:
wake_target and wake_overshoot at codes 0, 64, 128 and 255,
ready_settled_code0 at code 0 over boost_cycles 0, 1 and 2 and both request
phases, loop_gain at codes 0 and 255 boosted and not, release_move,
release_current, charge_per_sample and charge_below_always_on. The spread
of Rz x gm5 over 20% to 100% bias and the boost (nulling_spread, on the
extracted buffer at code 0) is 1.40 to 1.55 at the three corners against
1.6; the planted fault ``fixed_nulling_resistor`` puts a fixed rppd of Mz's
settled 6.17 kOhm in Mz's place, in schematic and layout, and gives 5.6 to
6.0.
