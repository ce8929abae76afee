=============================
Illico-DAC design failures
=============================

Each failure met while the design was brought up is listed with its cause
and its fix. Figures are schematic figures from the benches named. The
failures from 1.7 onwards belong to revision B's wake. Its circuit variants
were run on the schematic with the wake bench at code 128, boost_cycles 2
and EN_REQ 10 ns after a clock edge, on copies of the cells that are not
kept in the project.

1 Circuits
==========

1.1 Output dip at the end of the boost
  With the second-stage NMOS at 40/1 um, node X stepped by about 200 mV
  when the boost ended and the output dipped by 110 mV for 0.6 us. The
  second stage was widened to 160/1 um, near weak inversion, which cut the
  step at X to about 80 mV and the dip to about 60 mV (block wake bench,
  tt).

1.2 Output kick at the boost edge
  The boostb edge coupled through the gate of the long release device onto
  the boost fingers' gates (0.14 V), and the output jumped by 50 to 130 mV.
  The release path is now a long always-on NMOS with a short switch behind
  it, so the edge lands on a small internal node.

1.3 Unity-gain frequency too low
  With about 12 kOhm of source degeneration in the input pair the loop
  crossed at 1 MHz and recovered slowly after the boost. The degeneration
  was cut to about 3.3 kOhm, giving 1.5 to 1.9 MHz and a wake 0.25 us
  shorter.

1.4 Slow boost release lengthens the wake
  A release of about 300 ns made the wake 1.5 to 1.75 us, because the
  output error lasts as long as the bias step. The loop follows a 150 ns
  release, which is kept.

1.5 Level-shifter strength ratio under 2
  The first shifter (pull-down 4/1 um, pull-up 0.3/2 um) had a strength
  ratio of 1.43 at ss, -40 C, AVDD 3.6 V, DVDD 1.08 V. The pull-up length
  was raised to 4 um and the pull-down width to 6 um, for a ratio of 3.77.

1.6 Series dummy of the ladder as a single NMOS
  An NMOS dummy in the series arm varied tenfold in Ron over the ladder's
  0.2 to 1.7 V range at the slow corner. The dummy is a transmission gate
  whose PMOS has its n-well at VREFH, holding Ron between 27 and 47 Ohm.

1.7 Boost release knocked the settled output out of its band
  The first version boosted every current x3.5 and released the fingers in
  150 ns. When BOOST fell at 1.0 us the output PMOS dropped from 246 to
  71 uA, M5 had to follow, X moved 0.13 V through Cc, and the output dipped
  6.4 to 7.5 LSB, so the wake ended at 1.41 to 1.43 us (extracted buffer).
  Three ways that keep the release from moving current into the output were
  tried first, with the wake and the overshoot at tt, slow and fast:

  - A matched boost finger of M5: the output PMOS's boost current sunk by an
    NMOS on the boost fingers' gate (300/2 um), the replica unboosted, the
    tail x1.5. The release was quiet, but the sink takes the boost back from
    the output stage, so the output slewed on 71 uA less the load with M5
    off and overshot: 1.095, 1.171 and 1.056 us, 39.5, 47.6 and 30.9 LSB.
    With the tail x4.5, 0.941, 1.080 and 1.009 us, 35.8, 44.2 and 27.2 LSB.
  - A boost that ends while the output still slews: the first version at
    boost_cycles 0, so BOOST falls at the synchroniser's second edge. 0.914,
    0.902 and 0.928 us, 34.3, 42.2 and 26.4 LSB.
  - Only the tail and a new 1 uA reference leg boosted (x3.5), the output
    PMOS and the replica not. The release was quiet, with the same slew
    limit as the first way: 0.930, 1.058 and 0.822 us, 36.6, 44.6 and
    28.2 LSB.

  In all three the output stage, not the tail, sets the slew, so X sits at
  AVSS while the output rises and must climb about 0.6 V through Cc once it
  arrives, which is the overshoot. The design now does the reverse of the
  third way: the output PMOS and the replica are boosted about x3.1 on a
  rail of their own (pbb) and the tail only x1.5. The output stage then
  always has current to spare, the tail sets the slew at I_tail / Cc, and M5
  already carries most of the output current when the output arrives. The
  wake at code 128 is 0.25, 0.47 and 0.36 us and the overshoot 0.35, 6.0 and
  0.22 LSB on the schematic. The release still has to move M5 from its
  boosted current to its settled one, which moves X, and the first stage can
  supply Cc's charge for that only slowly enough within its input error
  (see 1.8).

1.8 Release steps at the boost edge
  Releasing the boost over microseconds instead of 150 ns keeps the first
  stage's error small while X moves (0.1 to 0.2 LSB). The first slow release
  kept the old path, a long NMOS sink switched at its source, and left a
  step of 0.4 to 0.7 LSB at the BOOST edge: the sink's channel charge and
  the join switch's charge both landed on the finger gates, and 10 mV there
  is 25% of the finger current. The sink is now always on at 6 nA (nb
  mirror at 1/800), which is negligible against IBIAS during the boost and
  holds the gates at AVSS afterwards, and the join switch is of minimum
  width with a dummy of the same size on the opposite phase. The release
  error at tt fell from 0.5 to 0.15 LSB.

1.9 Join of X to the replica at the wake's start
  With the first version, X was joined to xr through a switch for a time
  after EN, so that M5 would conduct as soon as the output PMOS did. The
  overshoot fell from 34.6 to 9.5 LSB for a join of 300 ns, but was 28.7
  LSB for 200 ns and 23.4 LSB for 400 ns, and the window moves with the
  corner. With the tail unboosted the join did nothing, because the first
  stage sinks its whole tail current from X and the Mr2 diode can source
  only the replica's 5 uA. The boost of the output stage above the tail
  gives M5 its current without a switch or a timed window, so the join was
  left out.

1.10 Wake at code 255 in the hot slow crossing
  With the tail unboosted the wake at code 255 took up to 1.17 us (ss, 85
  C, 3.0 V), because the tail source loses headroom near 1.7 V and the
  approach slows. READY's minimum count from the synchronised request must
  cover the slowest wake plus one clock period, and 1.17 us needed five
  cycles, which puts READY on the seventh edge (1.74 us). A tail boost of
  x1.5, with the output stage's boost raised from x2.5 to x3.1 so that the
  tail still sets the slew, brought it to 0.86 us.

1.11 DVDD-present detector slower than the AVDD ramp
  The detector's first pull-up was the 1 mm PMOS strip itself (ten
  0.3/100 um devices in series), on the sense node, with its gate on DVDD. Its channel (about 0.7 pF) had to
  follow the sense node, so with DVDD absent and AVDD ramped in 10 us the
  output stayed low until 33 us at fast, and the floating shifters drew
  207 uA meanwhile (schematic, supplies bench, case 1). The strip now sets
  the reference leg of a 1:1 mirror of short devices, whose channel
  potentials do not move, and the sense node carries a few fF. The output
  follows AVDD up, and the AVDD current ends at 24 nA (fast).

1.12 Code gated to 0 in power-down
  The code was held at 0 on the ladder while EN was low, by a NAND of each
  bit with EN in place of the ladder's inverters, so that VREFH sources
  nothing in power-down (about 30 uA of |I(VREFH)| + |I(VREFL)| at code 128
  otherwise). The ladder then steps from VREFL to the code just after EN.
  Three ways were run with the model bench at tt on the extracted buffer,
  where the locked model_agreement row is judged, and none kept the model
  within 10%:

  - The NAND alone. The pair's gates lifted the floating tail from 0.12 to
    0.35 V before the tail source turned on, and the wake at code 128 went
    from 0.257 to 0.307 us with 0.65 LSB of overshoot. The model missed it
    by 23.0%. A measured coupling of the pair's gate to the tail (86 fF) and
    the input's capacitance put into the model gave 0.356 to 0.365 us
    against 0.29 to 0.31 us on the transistors.
  - A tail hold (an NMOS clamp on the tail, set in power-down and cleared as
    the replica's zg rises), drawn in the buffer's layout with DRC and LVS
    clean. The tail was no longer lifted, but it then started from 0 V
    instead of the 0.12 to 0.16 V at which it floats, and the code-128 wake
    took 0.334 us on the extracted buffer (0.291 us on the schematic),
    with the model 30.4% away. Without the gating the hold alone gave the
    same 0.335 us.
  - The hold cleared by a 0.3/40 um NMOS on EN about 35 ns after EN, so
    that the tail is released during the ladder's step. On the schematic
    the wake was 0.254, 0.459 and 0.365 us at tt, slow and fast (0.250,
    0.467 and 0.360 us before), but on the extracted buffer (netlist edited,
    not drawn) it took 0.293 us, and the model was 21.1% away.

  The gating is left out, the buffer and the ladder are as before, and the
  own row reference_powerdown_current stands in ``signoff/pending``. The
  code-128 wake lasts about 0.26 us, so a slow tail of 2 to 3 LSB moves its
  last exit from the band by 40 to 80 ns. The gating waits for the model's
  rework of the wake at every code.

1.13 Pulled-in gate-drive rails
  The stress bench at fast (schematic buffer) finds 163 devices above the
  kit's 3.3 V, at most 3.98 V. Three rails that pull in the logic's high
  level were tried on copies of the cells:

  - A PMOS diode (2/1 um) from AVDD with a 1 pF cap_cmim, feeding the code
    and boost shifters, the detector and the ladder's inverters. It sat at
    3.25 V in power-down, but fell to 1.37 V on a full-scale code step and
    was pumped to 3.70 V in the wake, because a diode can neither supply
    the switches' gate charge nor sink what the edges couple in. 131
    devices stayed above 3.3 V, at most 4.07 V.
  - An NMOS follower (10/1 um, gate on AVDD) for the same blocks: 2.70 to
    3.27 V at fast, 1.84 V at the worst code step, and 72 devices above
    3.3 V, at most 3.98 V (the EN shifter, the clamps and the output PMOS).
    At slow the rail is about 1.9 V, the ladder's NMOS switches and series
    dummies lose their drive, and the function row counted 14 to 23
    failures.
  - The same follower for the shifters and the detector only, with the
    ladder's inverters on AVDD: 84 devices above 3.3 V at fast, and at slow
    the DAC found no operating point, because the inverters' inputs sit
    between their rails.

  None of the three meets 3.3 V, because the PMOS clamps that pull pb and
  pbb to AVDD hold AVSS on their gates, and the output PMOS's drain decays
  to 0 V in power-down while its gate stays at AVDD (a lower gate lets its
  216 um leak microamps). The devices above 3.3 V are listed in the
  datasheet, section 9, and the row stays in ``signoff/pending``.

1.14 Cc's start charge from a fixed level
  The wake at low codes overshot by up to 94 LSB because Cc started empty.
  zc was held in power-down at a fixed level through xcz instead of AVSS
  (an ideal source, schematic buffer with the 150 uA output boost, tt).
  The overshoot at codes 0, 32 and 64 was 40.5, 17.8 and 0.37 LSB at
  0.3 V, 13.9, 0.19 and 0.19 LSB at 0.5 V, and 0.30 LSB at code 0 at 0.7 V,
  where codes 128 and 255 slowed to 0.65 and 0.88 us. The level that the
  wake needs falls with the code, from about 0.7 V at code 0 to 0 near code
  112, and no source holds such a level in power-down without current. The
  charge is therefore put on at EN by plates of the top bits (section 12 of
  the design notes).

1.15 Start-charge plates without a base plate
  The first plates were 1, 2 and 4 units on bits 5, 6 and 7 only. At tt
  (schematic, 62.5 uA boost, release sink 25 um) the overshoot at code 0
  was 23.5, 8.6 and 0.05 LSB for units of 8, 9.5 and 11 um, but code 255,
  whose plates never step, overshot by 1.5, 4.5 and 8.6 LSB. The plates
  load zc, so X follows VOUT by Cc / (Cc + plates) and lags behind it while
  the output rises. A base plate stepped at every code makes up for the lag.
  With 11 um units and a 12 um base the worst overshoot over codes 0, 32,
  128, 192 and 255 at the three corners was 3.95 LSB (slow, code 192). The
  plates end at AVDD, so supply ripple reaches zc through them: the
  rejection at 100 kHz (tt, mid-scale) was 44.2 dB without plates, 48.4 dB
  with 9.5 um units and 42.9 dB with 11 um units, because their coupling
  partly cancels the output PMOS's. The plates were then cut to 10 um units
  with the 12 um base, which gives 44.0 to 45.0 dB at the three corners on
  the extracted buffer.

  Plates driven from VREFH (1.7 V) instead of AVDD, so that the step would
  not grow with the supply, were tried with 15 and 16.5 um units: the
  overshoot at ss, -40 C, 3.6 V, code 0 rose to 47 LSB, because X's level
  there is highest while VREFH stays fixed, and the AVDD drive was kept.

1.16 Output boost of 62.5 uA without a start charge
  With the output boost cut from 150 to 62.5 uA the wake at code 128
  overshot by 19.4 LSB at tt, because VOUT now rises at 5 V/us while the
  first stage pulls X down at 3 V/us, so X reaches M5's level only after
  VOUT has passed the code. The start charge serves mid-scale as well.

1.17 Boost release against the output's move
  The release of the output boost needs X to fall (67 mV at code 255, tt)
  and the first stage to carry Cc dX/dt, so the output lags by about
  Cc (dX/dt) / gm1 while the boost falls. Three ways were run (schematic,
  codes 0, 128 and 255):

  - The release sink's length: 20, 30 and 45 um moved the output by 0.46
    to 0.60, 0.29 to 0.32 and 0.19 to 0.22 LSB at tt, with the supply
    current 2 us after BOOST fell 8.9%, 27% and 46% above settled. With
    no output boost at all the move was 0.14 LSB.
  - M5 doubled: 0.42 LSB instead of 0.48 at the 20 um sink.
  - A feed-forward capacitor from the finger gates (nbb) to zc, so that
    the falling gates pull X down alongside the first stage. At the 40 um
    sink, 0.3 and 0.6 pF cut the move to 0.16 to 0.19 and 0.11 to 0.14 LSB
    (tt, codes 0, 128 and 255), but the capacitor loads nbb and slows the
    release to 60% and 67% above settled. With 0.6 pF and faster sinks of
    15 and 10 um the move was 0.35 and 0.41 to 0.47 LSB at 31% and 13% to
    15%, no better than the sink alone, because nbb falls at a constant
    rate while X follows the log of M5's current.

  To reach 20% in 2 us X must fall about 25 mV/us, which leaves about
  0.3 LSB. The 40 um sink is kept, because the move adds to VOUT's error
  when READY rises, 0.5 us after BOOST falls: the move is 0.24 to 0.45 LSB
  and the current 37% to 46% above settled 2 us after the fall. The rows
  release_move, release_current and charge_per_sample stand in
  ``signoff/pending``.

1.18 Tail boost's offset at code 0
  At fast, code 0, VOUT sat 1.7 mV (0.29 LSB) lower while boosted (loop
  bench, operating points with BOOST high and low), so the release moved
  it by 0.6 LSB and READY came 0.60 LSB from the final value. The tail's
  5 uA of boost alone shifted it by -2.4 mV, the output boost by +0.7 mV.
  A tail boost of 3.75 uA gave -1.0 mV, but the wake record then found
  3.54 us and 1.06 LSB at READY at sf, 85 C, 3.0 V, code 0, where the
  boosted tail moved VOUT by -4.4 mV and left 53 dB of loop gain, and the
  wake at code 255 took 0.863 us at ss, 85 C, 3.0 V. The operating point
  showed M2 with 90 mV between source and drain there: at a common mode of
  0.2 V the tail sits one PMOS VSG above VREFL, and the mirror's VGS under
  M2 is highest at slow NMOS and 85 C. With the pair's n-well on AVDD
  instead of the tail, the body effect lifts the tail by about 0.3 V at
  code 0 and little at code 255; the boosted shift at sf, 85 C became
  0.05 mV with 70 dB of loop gain, and the 5 uA tail boost was restored.
  A shorter mirror (21/2 um) gave 56 dB and was not kept.

1.19 Loop gain at code 0 with the boost
  With 62.5 uA of output boost M5 (160 um) left 50.7 dB of loop gain at
  fast, code 0, boosted, because its drain sits at 0.2 V. M5 of 240 um gave
  58.2 dB and 320 um 61.8 dB; the phase margin at code 255 stayed above
  72 deg.

1.20 Wake at code 255 hot against overshoot at ss with bcs passives
  The wake record over codes and crossings (``make wake-codes``) finds the
  code-255 wake at 0.807 us at ss, 85 C, 3.0 V and 0.800 us at ff with wcs
  passives, 85 C, 3.6 V, and an overshoot of 15.9 and 14.7 LSB at codes 192
  and 255 at ss with bcs passives, -40 C, 3.0 V. The smaller Cc of the bcs
  passives lets the first stage pull X down faster while the output rises,
  so X arrives below M5's level, while the hot corners are slowed by the
  first stage's slew. Every knob that helps one side costs the other
  (schematic, codes 192 and 255):

  - The tail boost: 4.4 uA instead of 5 uA gave 14.2 to 15.6 LSB at ss,
    bcs, against 19.4 (schematic), and 0.821 us at ss, 85 C; 3.75 uA had
    given 0.863 us there (design failures, section 1.18).
  - The base plate: 14 and 16 um instead of 12 um cut the overshoot at ss,
    bcs to 15.8 and 11.7 LSB with the 5 uA tail, and to 10.6 and 6.6 LSB
    with 4.4 uA, while the wake at code 255 grew to 0.81 to 0.86 us at the
    hot corners.
  - The output boost: 75 and 87.5 uA instead of 62.5 uA gave 6.9 and
    0.09 LSB at ss, bcs, code 255, but 0.819 and 0.831 us at ss, 85 C,
    and raised the charge per sample to 452 and 480 pC at tt.

  The design keeps 62.5 uA, 5 uA and 12 um, and the two crossings stand in
  ``signoff/pending``.

2 Benches and tools
===================

2.1 EN held low in co-simulation
  With ``assign en = en_req`` the sequencer's en output never left 0 in
  d_cosim on Icarus unless the time step was forced below 0.1 ns, while
  boost and ready followed. Icarus reports no value change on an output
  that aliases an input driven through VPI. en is now driven through a
  ``buf`` gate, which keeps the function and gives it a net of its own.

2.2 IBIAS pin above AVDD while the bias source turns off
  An ideal current source for the core's bias generator kept pushing
  current into the pin after EN fell, and the pin rose to 14 V. The bench's
  source now loses its current within about 0.3 V of AVDD, as a PMOS
  current source does, and the supply bench reads the real gate voltages.

2.3 Linearity sweep reaching codes through ngspice's fallbacks
  The 256-code DC sweep steps in Gray order, so each step flips one level
  shifter from the previous operating point. At the nominal DVDD a shifter
  has hysteresis, and Newton's method does not cross its fold. A flip
  under the full reference span also moves the ladder and the buffer within
  one solution, which fails as well. About half of the steps failed, and
  each failure restarted its code from ngspice's initial guesses with gmin
  stepping. At some samples that failed too and ended in the transient
  operating point, which can leave a shifter unsettled. In the first
  ``signoff run`` 13 of the 60 samples (9 at slow, 4 at tt) did so. On the
  schematic buffer 9 of 20 slow samples fell back, at 67 s a sample.

  The attempts were timed on the extracted buffer at slow, sample 20, each
  beside one other ngspice process. The table gives the codes that needed
  gmin stepping and those that needed the transient operating point.

  ==========================================  =====  ====  =========
  Deck                                        Time   gmin  Transient
  ==========================================  =====  ====  =========
  Gray order, one code a step (before)        110 s  116   4
  itl1 and itl2 at 500                        225 s  112   0
  Sparse solver in place of KLU               79 s   110   1
  rshunt of 1 GOhm                            36 s   55    0
  Sweep from 255 down to 0                    90 s   117   1
  Four smooth sub-steps a code                77 s   87    1
  Eight smooth sub-steps a code               87 s   110   0
  DVDD raised between codes                   122 s  62    0
  References at mid-scale between codes       15 s   1     0
  Both (the present deck)                     12 s   1     0
  ==========================================  =====  ====  =========

  The 1 GOhm shunt changes the figures by up to 1 nA a node, and it was
  not kept. Smooth sub-steps never removed the gmin stepping.

  The deck now sweeps the index in quarter steps. At n + 0.25 DVDD is
  raised by 1.4 V, which removes the hysteresis (it is gone from about
  1.8 V at slow), and VREFH and VREFL meet at mid-scale. The next code is
  applied at n + 0.5, and both are back at their levels at n + 1, the only
  points that are reported. The phase is a step function of the index,
  because with a ramp Newton's first iterate overshot DVDD and the
  references and the flip failed. The first code is still an operating
  point from ngspice's initial guesses, found by gmin stepping. itl1 and
  itl2 are set to 500 for it, because without them 2 of 20 slow samples
  fell back there. The post script checks that every level-shifter output
  lies within 5% of AVDD of its rail at every code (shifter_off_rail).

  With ``signoff sim signoff/illico_dac.toml linearity --corner C
  --samples 20 -j 2`` at slow, tt and fast, no sample uses a fallback after
  the first code, and shifter_off_rail is 0 in every sample. 20 samples
  take 2.2 to 3.1 minutes on two cores, or about 10 s a sample. The former
  deck, run on the same 40 slow and tt samples, took 60 s and 118 s a
  sample and fell back in 3 and 9 of them. The two transfers agree within
  13 uV at every code but one. At slow sample 19, code 222, the former
  deck's point was 137 uV away from a solution at reltol 1e-7, and the
  present deck meets that solution within 0.2 uV.

2.4 Planted fault fixed_nulling_gate caught at one corner only
  With Mz's gate held at AVDD / 2 (its settled value at tt) the phase
  margin at 20% bias and code 0 stays at 72 degrees at tt and 68 degrees at
  fast, and falls to 1.1 degrees at slow on the extracted buffer (2.1
  degrees on the first schematic), where Mz needs 1.80 V on its gate. The
  fault is caught by phase_margin_low_bias at slow. Section 3 of the design
  notes gives the figures and the reason why the other corners hold.

2.5 Fault check text found without the fault
  signoff's faults check refused the layout fault's first entry, because
  the own rule check prints ``LU.b`` on a clean layout too (its figure
  line). The entry now expects ``LU.b violation``, which only a failing
  point prints.

2.6 Model's release constant fitted at the half-way point
  The bias block's release was first fitted as a first-order lag through
  its 50% point (83 ns at tt). The model's wake then came 7.3% away from
  the transistors', because the release's tail, not its start, sets the
  settle after BOOST falls. The fit now takes the slope of the decay
  between its 50% and 90% points, (t90 - t50) / ln 5, which gives 45 ns
  and 0.59%.

2.7 Model loaded twice through OSDI
  With ``[spice] osdi`` set, signoff's start-up file loads
  ``build/model/illico_dac.osdi`` before any deck, and ngspice keeps the
  first module of a name that it loads. A bench that loaded a model
  compiled elsewhere would silently run the build's copy. The model bench
  therefore uses the build's file, and fails when it is missing or older
  than ``model/illico_dac.va``.

2.8 BOOST edge lost by the model in co-simulation
  At slow, the model's wake driven by its own copy of the sequencer in
  d_cosim missed the rise of BOOST, because d_cosim drops an output edge
  that falls in a time step ngspice rejects. The model is now driven by
  EN_REQ, EN and BOOST replayed from the transistor run of the same bench.

2.9 Code pins at 53 V in the sequencing bench
  The sequencing bench drives each bit as ``v(dvdd)*{...}``, and ngspice
  pasted the bit's expression without its parentheses, so bit 0 of code
  165 was 1.32 x 165 - 164 = 53.8 V. The expressions are now bracketed, and
  the bench's measurement fails on any input that ends between its rails.

2.10 Peak gate voltage hidden by a linearized raw file
  The supply bench wrote its raw file on a 50 ns grid and reported 3.68 V
  at most. A level shifter's n2 falls about 0.4 V below AVSS for less than
  2 ns when its input falls, and the grid stepped over it. The stress bench
  keeps ngspice's own time points and finds 3.98 V.

2.11 Linearity sweep stalled by the detector's strip
  The detector's reference strip was first ten 100 um PMOS in series. In
  the linearity sweep DVDD is lifted by 1.4 V between codes, which turns
  the strip nearly off, and its nine inner nodes, carrying femtoamps, took
  ngspice through source stepping at every code: 37 s for 25 sweep points
  against 0.9 s without the detector, and a whole sample failed after six
  minutes. The strip is now one 0.3/1000 um device, with the same
  current, and a sample takes 13 s again (tt, mismatch off).

2.12 Detector's keeper and the sweeps' first operating point
  The detector first had a weak PMOS keeper on the sense node, on while
  DVDD is absent, for hysteresis. Its positive feedback cost the sweeps'
  first operating point: in ``signoff run`` the linearity sweep at slow,
  mismatch sample 18, found none (Transient op failed), and the step bench
  and a boosted loop run at slow needed ngspice's transient fallback. The
  keeper was left out. Sample 18 then solves in 13 s, and neither bench
  falls back. DVDD's falling edge now crosses the detector's threshold
  without hysteresis, which costs at most a transient through the first
  inverter.

2.13 Model at slow, code 128
  The model was reworked for the wake at every code: the start-charge
  plates, the code-0 block points and M5's saturation (first pass, 12.75%
  at tt on the schematic), then the replica's gate and the nulling MOS in
  triode (12.05% at tt, extracted), then a square-law release through the
  bias block's 10% to 90% times and the replica's diode stack fitted alone
  (5.28% at tt, 5.27% at fast). At slow the worst case is code 128,
  boost_cycles 0, request before the edge: 0.330 us on the transistors and
  0.487 us in the model (47.7%), with the other code-128 cases at 21.6% to
  22.3%. The transistors' output lands on the 0.5 LSB band's edge there
  (0.53 LSB of overshoot at boost_cycles 2), so its wake is the band's first
  entry, while the model's lands outside and settles in. The own row
  model_agreement_slow stands in ``signoff/pending``. At fast the first
  fit of the tail node's capacitance found no phase in which the tail
  charges alone, because the pair conducts from EN with the tail at its
  power-down level; the tail net's devices simulated alone give it there.

3 Layout
========

3.1 First DRC run of the buffer
  The kit's deck found three rules broken. NW.e1: the AVDD well enclosed
  its tie by 0.60 um, where 0.62 um is needed inside ThickGateOx, so the
  well was extended. M2.d: the en track carried one via and had 0.09 um^2
  of Metal2, under the 0.144 um^2 minimum, so every track is now at least
  1 um long. V4.b1: the via4 arrays under Cc's plates were 4 by 4, which
  needs a wider cut space, so arrays are held to 3 by 3.

3.2 Cc's landings off their risers in the fault copy
  The Metal3 risers were placed by their order in a list. The nulling-gate
  fault removes the replica's net xr and its riser, which moved the zc and
  out risers by 0.9 um and left Cc's via stacks beside them. LVS on the
  patched copy found Cc's bottom plate unconnected, and DRC found via3
  without its Metal4 end cap (M4.c1). Each stack is now drawn around its
  riser's position, and the patched copy passes DRC and LVS.

4 Logic and flow
================

4.1 Sequencer core narrower than the power grid
  With the core sized by utilisation, the stock flow made a core about
  48 um wide for the sequencer's 61 cells, and the power grid stopped with
  PDN-0185, because the platform's TopMetal1 straps need a core of about
  54 um. ``flow/config.mk`` now fixes a 60 um core inside a 95 um die.
