===================================
Illico-DAC design review findings
===================================

1 Scope
=======

The plan was reviewed against the specification before design work began,
by reviewers who had no part in it. Each finding below was shown with a
failing case. Findings R1 to R10 come from the first review. S1 and S2 come
from a second reading of the plan and were each checked against the
transistor-level design at the shortest bench that shows them. L1 to L5 come
from the review of the layout, model and logic plan, made after every
transistor row was met on the schematic. V1 to V15 come from the review of
the built design, in which every locked row was met with the buffer
extracted, and B1 to B5 from the review of the plan of revision B. W1 to
W10 come from the review of the wake as built, and P1 and P2 from the review
of the plan for the wake at every code (Illico-DAC architecture, section
14). A
finding marked open belongs to the drawing of the ladder, the bias block
and the level shifters (Illico-DAC architecture, section 12). V4, V10 and
the release targets of W3 are not met after three recorded attempts each,
and their rows stand in ``signoff/pending``.

2 Findings
==========

The table lists each finding, its severity, the fix in the design or the
reason for none, and the test or run that covers it. A run marked pending
stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - With a 4-cycle boost, READY rises while the bias step at the boost
       release still moves the output by 3 to 14 LSB.
     - high
     - The boost is released by a constant sink over a few microseconds,
       so the output moves by at most 0.27 LSB at the corners (V1, W3).
       READY rises one edge after the boost ends and never before four
       edges after the synchronised request.
     - function bench: VOUT within 0.5 LSB at READY (``failures_ready_early``);
       wake bench; seq_tb count check.
   * - R2
     - A short low on en_req is missed by the synchroniser, and an
       asynchronous counter clear releases on a raw edge.
     - medium
     - A low en_req clears synchroniser, counter, done and ready
       asynchronously; all state leaves reset through the two-flop
       synchroniser.
     - seq_tb cases (pending); sequencer RTL in ``rtl/wake_seq.sv``.
   * - R3
     - A first-crossing measure reports the boost-time entry into the band;
       the clock phase of en_req moves the release by 0.25 us; d_cosim
       bridges default to 1 V highs and 1 ns edges.
     - medium
     - t_wake is the last exit from the band around the value 15 us after
       EN_REQ; EN_REQ 10 ns after a rising edge, phase printed; bridges at
       vdd_core with 2 ns edges through 1 kOhm.
     - ``tests/test_timing.py`` (band re-entry case); wake and function
       benches print ``en_req_phase_ns``.
   * - R4
     - Switch Ron of 0.3% of 2R with none in the series arms gives
       -0.25 LSB DNL at mid-scale.
     - medium
     - Always-on dummies in every series arm and the termination, PMOS
       n-well at VREFH, Ron at most 0.2% of 2R.
     - linearity bench with mismatch off at each corner, recorded in the
       design notes; dnl row.
   * - R5
     - rppd units of 100 um^2 give sigma(dR/R) of 0.18% and a 6 to 20%
       chance of a DNL miss in 20 samples.
     - medium
     - Units of 2 um by 193.2 um (386 um^2, 0.085%).
     - dnl row, 20 samples at each of three corners.
   * - R6
     - The phase margin is lowest at code 255, where the load takes 34 uA
       of the second stage's current.
     - medium
     - Nulling sized at code 255 (Rz about 3.0/gm2 there), Cc 5 pF, second
       stage 60 uA.
     - phase_margin row at codes 0, 128 and 255.
   * - R7
     - lv input inverters and a wide output PMOS break the 100 nA
       power-down limit; a clamp on IBIAS draws 360 nA from the bench.
     - high
     - hv-only level shifters with no static path from DVDD, hv devices of
       L >= 1 um on supply paths, IBIAS open in power-down.
     - powerdown_current row at fast; leakage table in the design notes;
       supply bench prints AVDD, DVDD and IBIAS apart.
   * - R8
     - The shifters' hardest case (ss, -40 C, AVDD 3.6 V, DVDD 1.08 V) is
       reached by no corner.
     - medium
     - Pull-down to pull-up strength ratio of 3.8 there.
     - function row at AVDD 3.0 and 3.6 V at every corner.
   * - R9
     - Drivers, shifters and clamps see 3.6 V gate voltages at the fast
       corner, above the 3.3 V rating.
     - medium
     - Every such device keeps the rated length; the excess is stated in
       the datasheet.
     - supply bench prints ``vgs_max_v`` and ``vgd_max_v``.
   * - R10
     - Planted faults that cannot fail their rows.
     - high
     - Faults aimed at short rows and shown on the first schematic.
       ``fixed_nulling_gate`` (Mz's gate on a divider at AVDD / 2) fails
       phase_margin_low_bias at the slow corner only (design notes,
       section 3).
     - signoff faults check.
   * - S1
     - At the slow corner, code 255, boost of 2 and en_req just before a
       clock edge, READY at 1.75 us could find the output still slewing;
       the benches used only the phase after an edge.
     - high
     - The buffer wakes in about 1.4 us at every phase, before READY. The
       function bench now wakes to codes 128 and 255 with en_req 10 ns
       before and 10 ns after a clock edge.
     - function and function_typical rows; own row ``ready_settled``.
   * - S2
     - Wake and phase margin can be met on the schematic buffer although
       the specification holds them on the extracted one.
     - medium
     - The layout draws the whole buffer, replica and PMOS sources
       included, and every bench of ``signoff/illico_dac.toml`` simulates
       its extraction through the buffer's layout key.
     - wake, phase_margin and phase_margin_low_bias rows on the extracted
       buffer; buffer_phase_margin in ``signoff/buffer.toml``.
   * - L1
     - Once the DAC's benches simulate the extracted buffer, a
       nulling-gate fault that patches only the schematic no longer
       reaches them.
     - high
     - The patch makes the slip in the schematic and in
       ``layout/buffer.py`` alike (a drawn rppd divider in place of the
       replica), with ``build = "make layout"``.
     - signoff faults check of ``signoff/illico_dac.toml``; figure in the
       design notes, section 3.
   * - L2
     - With only the second stage's own ties removed, a nearby ring keeps
       every point within 20 um, and a check on square-cornered sizing
       misses N+ up to 28 um away on a diagonal.
     - high
     - The layout fault leaves out every tie of the NMOS region, so the
       second stage's far end is 32.7 um from the outer ring. The own
       LU.b check measures straight-line distance.
     - ``tests/test_rule_check.py`` (19.9 and 20.1 um on an axis, 14.0 and
       14.2 um on a diagonal); ``tests/test_layout.py``; faults check of
       ``signoff/buffer.toml``.
   * - L3
     - With boost_cycles 0, READY rises 1.26 to 1.49 us after en_req,
       before even the boosted wake (1.41 us) has settled.
     - high
     - READY waits for the later of one edge after the boost and four
       edges after the synchronised request, a count that covers the
       slowest recorded wake at any boost count plus one cycle.
     - ``make wake-boost`` (234 transistor runs at codes 0, 128 and 255):
       the slowest wake is 0.921 us (ss, 85 C, 3.0 V, code 255,
       boost_cycles 0), and READY comes at least 0.341 us after the
       settled output (design notes, section 8). Function bench with
       ready_settled at boost_cycles 0, 1 and 2; ready_settled_code0;
       sequencer_bench at every boost length at both phases.
   * - L4
     - The model bench cannot probe devices of the extracted buffer, and
       the model is singular in power-down.
     - medium
     - Parameters from ports and kept net names; power-down clamps and a
       small conductance on every internal node of the model.
     - Model bench at tt on the extracted netlist, with no fallback, over
       12 wake cases (design notes, section 10). Operating-point test of
       the model with EN low in ``tests/test_model.py``.
   * - L5
     - Solving each code of the linearity sweep as its own operating point
       could cost ten times the CI budget of that bench.
     - medium
     - The sweep stays a continued DC sweep, timed on one sample before
       and after each change; every level shifter output is checked at
       its rail at every code.
     - linearity bench (``shifter_off_rail``); design failures, section
       2.3; the time of the whole ``.ci/run``.
   * - V1
     - Releasing the boost drops the output PMOS from 246 to 71 uA in
       150 ns and knocks the settled output 6.4 to 7.5 LSB out of its
       band, so the wake ends at 1.41 to 1.43 us.
     - high
     - The output stage and the replica are boosted on a rail of their
       own and released over a few microseconds, so the first stage moves
       X with the output within 0.27 LSB at the corners (W3). The ways
       tried first, with their figures, are in the design failures,
       sections 1.7 and 1.17.
     - Own rows wake_target (0.8 us) and ready_time (1.5 us) on the wake
       bench; ``make wake-boost``.
   * - V2
     - M5 stays off while the boosted output PMOS charges the load, so the
       output overshoots 26 to 43 LSB.
     - medium
     - The output stage is boosted x2 and the tail x1.5, so the tail sets
       the slew, and the start-charge plates bring X to its level as the
       output arrives (B2, W1).
     - Own row wake_overshoot (10 LSB) at codes 0, 64, 128 and 255;
       ``make wake-codes`` and ``make wake-boost``.
   * - V3
     - With DVDD at 0 and AVDD on, each level shifter floats and AVDD
       draws 151 to 229 uA.
     - high
     - A DVDD-present detector on AVDD (``cells/dvdd_detect.spice``)
       enables a pull-down in every level shifter only while DVDD is
       absent, so EN, BOOST and the code fall to 0 inside the AVDD domain.
     - Own rows dvdd_absent_current, supply_states and supply_quiet_time
       (supplies bench, four sequences, three corners and the eight
       crossings); fault detector_off_en_shifter.
   * - V4
     - In power-down the code stays on the ladder, and VREFH sources
       16.46 uA at code 128 at fast.
     - medium
     - Not built. The code gated to 0 while EN is low moved the code-128
       wake by 35 to 80 ns and broke the locked model_agreement row in
       three recorded ways (design failures, section 1.12).
     - Own row reference_powerdown_current, pending (about 30 uA).
   * - V5
     - READY is a count that assumes the bias current is already on. With
       a 3 us turn-on it found the output 13.7 to 16.6 LSB away.
     - medium
     - The datasheet states the turn-on that READY assumes.
     - ``make bias-turn-on`` at tt and slow, codes 0, 128 and 255, both
       request phases: within 0.5 LSB at READY up to 0.3 us; at 1 us code
       255 is 8.4 LSB away at slow.
   * - V6
     - VOUT's behaviour in power-down is not stated.
     - medium
     - The datasheet states the valid window (READY until EN_REQ falls)
       and plots VOUT's decay into the rated load (section 9).
     - Supply bench at tt, slow and fast (``make records``).
   * - V7
     - The model's bias turn-on is one lag of equal area, so it is 46% up
       100 ns after EN while the block is still at -4%.
     - high
     - The bias, the boost's rise and its release are each a cascade of
       lags fitted to the block's 10, 50 and 90% times.
     - Model bench at tt: the rails' 10, 50 and 90% times are met within
       1.2% (turn-on), 1.6% (boost rise) and 13.9% (release), because the
       release starts with the join switch's charge, which no lag follows
       (design notes, section 10).
   * - V8
     - model_agreement judged one case, set mostly by the replayed BOOST.
     - high
     - The figure is the worst error over codes 0, 128 and 255, boost
       counts 0 and 2 and both request phases at tt.
     - model_agreement at tt over the 12 cases: 5.28% at worst (code 0,
       boost_cycles 0, request after an edge), every case within 5.3%
       (design notes, section 10).
   * - V9
     - The flow's slow and fast Liberty swapped, or the derate removed,
       still passes seq_flow.
     - low
     - The flow script fails unless the flow's log shows each corner's
       own Liberty files and both derates.
     - ``tests/test_seq_flow.py``, one test for each omission on a copy.
   * - V10
     - Gates hold more than the kit's 3.3 V at 3.6 V: the clamps and the
       replica PMOS through all of power-down, 3.64 V in the wake.
     - high
     - Not met. Three pulled-in gate-drive rails broke the rail's own
       swing or the function row at slow (design failures, section
       1.13). The stress bench now keeps ngspice's own time points, and
       the devices above 3.3 V are listed by block in the datasheet.
     - Own row gate_stress at fast, pending (3.98 V).
   * - V11
     - Mz and Mr1 are 3.8 um apart without dummies, and Mr2 sits 15.3 um
       from M5's centre on other fingers.
     - medium
     - Mz and Mr1 are equal 2 um units interleaved between dummies, and
       Mr2's three 10 um fingers sit between M5's two halves.
     - Gate centroids computed from the GDS, 0.000 um for both pairs
       (design notes, section 5); finger counts read against the
       schematic.
   * - V12
     - No no-fill marker over the matched devices; antenna and density
       were not run, and the documents did not say so.
     - medium
     - The documents say that signoff's DRC runs the kit's main deck only,
       without antenna rules and without density rules on the block. The
       markers and the antenna deck come with the drawing of the other
       blocks (section 12).
     - Documents: README and datasheet, sections 7 and 10. Markers and
       antenna check open.
   * - V13
     - inp and inn are tracks 9 um inside the block, out 12.6 um and enb
       23 um in.
     - medium
     - Every port ends on a Metal3 pin at the block's edge, inp and inn
       mirrored, 16.94 um each.
     - ``signoff run signoff/buffer.toml`` (LVS of 9 ports); datasheet,
       section 7.
   * - V14
     - x carries 74.0 fF of wiring against 56.0 fF on d2, and couples
       8.5 fF to s2 against 0.9 fF from d2 to s1.
     - low
     - The first stage's tracks are ordered symmetrically about tail.
     - Extraction: 11.8 and 12.0 fF to the own source, 13.3 fF each to
       tail, 0.87 and 0.85 fF across (design notes, section 5).
   * - V15
     - The replica's benefit during the ramp was claimed without a kept
       run.
     - medium
     - A record of Mz's resistance against 1/gm5 along the bias ramp and at
       the boost, with the replica and with a fixed rppd; the documents
       claim only what it shows.
     - ``make nulling``: Rz times gm5 spans x3.4 to x3.8 with the replica
       against x19 to x22 with the fixed resistor, from 5% bias to the
       boost; the own row nulling_spread (W6) from 20% bias.
   * - B1
     - A READY target of 1.25 us contradicts the READY rule.
     - high
     - READY at the sixth edge at the default boost count (1.26 or
       1.49 us), with both counts set from the slowest recorded wake plus
       one period.
     - Own row ready_time; ``make wake-boost``; sequencer_bench.
   * - B2
     - Holding X at V(xr) in power-down holds it at AVSS, because the
       replica carries no current then.
     - high
     - M5 is given its current by the boost of the output stage above the
       tail, without a switch. Joining X to xr was tried (design failures,
       section 1.9).
     - Own row wake_overshoot.
   * - B3
     - Gate-drive rails one threshold inside the supplies break the ladder
       at slow and the power-down row.
     - high
     - Only the high level was pulled in, by three rails (design
       failures, section 1.13), and none kept the ladder and the function
       row at slow. The output PMOS's |VGD| in power-down stays 3.6 V.
     - Own row gate_stress, pending; function row at slow on each
       attempt.
   * - B4
     - A weak always-on pull-down in every shifter breaks the power-down
       row and misses DVDD collapsing.
     - high
     - The pull-down is enabled only while DVDD is absent, by the
       detector, which draws a few nA in ordinary power-down. The case
       "DVDD falls with EN and BOOST high" is a row of its own.
     - powerdown_current; supply_states and supply_quiet_time, case 2.
   * - B5
     - Boosting the replica without M5 removes the nulling zero during the
       boost.
     - medium
     - The replica's boost doubles its current as the output stage's
       boost doubles the output stage's. The tail is boosted x1.5.
     - Own row phase_margin_boosted at codes 0 and 255.
   * - W1
     - Below about code 100 the wake overshoots by up to 94 LSB, because
       Cc starts empty.
     - high
     - Plates of bits 5 to 7 and a base plate step from AVSS to AVDD at
       EN and put Cc's start charge on zc (design notes, section 12). A
       fixed level and plates without a base were tried (design failures,
       sections 1.14 and 1.15).
     - Own rows wake_target and wake_overshoot at codes 0, 64, 128 and
       255; ``make wake-codes`` at nine codes over the corners and ten
       crossings.
   * - W2
     - At codes 0 to 3 READY rises before the output has settled, and the
       wake takes up to 3.6 us.
     - high
     - Output boost cut to 62.5 uA, M5 doubled, the input pair's well on
       AVDD (design failures, sections 1.18 and 1.19). READY's counts and
       the sequencer bench's macro come from the slowest wake of the
       record.
     - Own rows ready_settled (codes 128 and 255), ready_settled_code0 and
       loop_gain; ``make wake-boost``.
   * - W3
     - The 10 us boost release triples the current after READY and
       defeats duty-cycling at 100 kS/s.
     - high
     - The release sink is four times stronger and the output boost 2.4
       times smaller. The 20% current and 0.25 LSB targets conflict
       through Cc dX/dt / gm1 (design failures, section 1.17).
     - Own rows release_move, release_current and charge_per_sample,
       pending; charge_below_always_on.
   * - W4
     - The model misses the transistors by 43.9% at fast, code 0.
     - medium
     - The model's block benches add code 0, boosted and not, and fit M5's
       saturation and the output conductance. The start charge is in the
       model.
     - model_agreement (locked), 5.3% at tt; own rows
       model_agreement_fast (5.3%) and model_agreement_slow (47.7%,
       pending).
   * - W5
     - The sequencer's bench misses a READY counter that does not saturate
       and states no clock limit.
     - medium
     - The bench runs boost lengths 0 to 15; its macro settles at the
       slowest recorded wake plus one period, read from the record.
     - sequencer_bench; planted fault ready_counter_wraps; own row
       sequencer_clock_limit.
   * - W6
     - No row guards the replica, the design's premise.
     - medium
     - A bench measures Rz x gm5 on the extracted buffer over 20% to 100%
       bias and the boost.
     - Own row nulling_spread; planted fault fixed_nulling_resistor.
   * - W7
     - Most of the datasheet's figures do not name the run that made them.
     - medium
     - The datasheet's generator copies each record's run line into its
       table or plot and fails without one; the Source column comes from
       the values file.
     - tests/test_datasheet.py.
   * - W8
     - Two tests cannot fail as written.
     - low
     - The flow test checks each set-up line against the flow's own
       configuration; the model test checks the settled current and output
       against the model's parameters.
     - tests/test_seq_flow.py and tests/test_model.py.
   * - W9
     - The locked ladder row has no bench or configuration yet.
     - low
     - Open: the drawing of the ladder, the bias block and the shifters.
       Until then ``signoff/pending`` names every locked file that no
       configuration runs.
     - ``signoff/pending``.
   * - W10
     - The documents omit where IBIAS rests while off and which turn-on
       the wakes assume.
     - medium
     - Both documents name the pin at AVDD and the 25 ns turn-on.
     - None: ``make bias-turn-on`` runs the pin at AVDD and boost_cycles 2
       only.
   * - P1
     - An output boost of 95 uA turns M5 off at high codes.
     - high
     - 62.5 uA of boost on 60 uA, 122.5 uA in all, checked at code 255
       at both request phases.
     - Own rows wake_target and wake_overshoot at code 255; ``make
       wake-boost``.
   * - P2
     - Keeping 150 uA of boost with a wider M5 cannot meet the charge,
       current and dip targets together.
     - high
     - Struck; the boost is 62.5 uA and the release set by its rate.
     - Own rows release_current, release_move and charge_per_sample.
