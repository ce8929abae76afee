# Illico-DAC datasheet

8-bit buffered voltage DAC with fast wake from power-down, IHP SG13G2,
sg13_hv MOS, AVDD 3.0 to 3.6 V, -40 to 85 C.

## 1 Description

Illico-DAC is an 8-bit voltage DAC macro for a low-power microcontroller.
An R-2R ladder of rppd units sets the code's voltage between the references
VREFH (1.7 V) and VREFL (0.2 V), so 1 LSB is 5.86 mV, and a two-stage Miller
buffer drives it into 50 kOhm parallel with 20 pF. The buffer wakes from
power-down to within 0.5 LSB at any code in under 0.8 us at the three
corners with a bias source that turns on in 25 ns (up to 0.83 us at tt and
slow with the 0.3 us turn-on that section 2 allows, boost_cycles 2, and
longer with a shorter boost), well inside the specification's 4 us, so
firmware can turn the DAC on for each sample and off between samples.

The buffer's nulling resistor is a triode NMOS (Mz) in series with the
Miller capacitor. Its gate comes from a replica of the second stage, so the
zero follows the second stage's transconductance while the bias ramps after
enable and while the wake boost is on. A small sequencer in the 1.2 V core
domain turns the macro on, boosts its bias for a count set on pins, and
asserts READY once the output has settled. At enable, plates of the code's
top three bits and a base plate step from AVSS to AVDD and put the Miller
capacitor's starting charge on it, so the output reaches low codes without
overshooting. The boost doubles the output stage and the replica and raises
the first stage x1.5, so the output stage carries the Miller capacitor's
and the load's current while the first stage sets the slew, and it is
released by a constant sink over a few microseconds after BOOST falls.
While the core domain is switched off, a detector on AVDD holds the macro
in power-down (section 9).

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

## 2 Pins

The analog macro `illico_dac` has the pins below. Digital inputs come from
the core domain at DVDD levels and reach the AVDD domain through level
shifters that draw no static current from DVDD.

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V, 0 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | core supply, input reference of the level shifters; while it is absent the macro is held in power-down |
| VREFH | input | 1.7 V | top reference, not counted in the supply current |
| VREFL | input | 0.2 V | bottom reference, not counted in the supply current |
| IBIAS | input | 5 uA sunk | bias current from the core's bias generator, enabled with EN_REQ and settled with a time constant of 0.3 us or less (section 4); while it is off, the source leaves the pin at AVDD, never pulled to AVSS; high impedance in power-down |
| D[7:0] | input | DVDD | code, straight binary |
| EN | input | DVDD | enable from the sequencer; low is power-down |
| BOOST | input | DVDD | wake boost from the sequencer |
| VOUT | output | 0.2 to 1.7 V | buffered output; high impedance in power-down |

The sequencer `wake_seq` is synthesised with the core's standard cells and
has the pins below.

| Pin | Direction | Function |
|---|---|---|
| clk | input | clock, 4 MHz nominal, 4.2 MHz at most (section 4) |
| rst_n | input | asynchronous reset, active low, released through the synchroniser |
| en_req | input | request from firmware, asynchronous to clk |
| boost_cycles[3:0] | input | boost length in clk cycles, static, sampled when the request is synchronised; 2 is the usual setting |
| en | output | macro enable; follows en_req without waiting for clk |
| boost | output | high from en until boost_cycles synchronised edges have passed |
| ready | output | output valid; see section 4 |

## 3 Electrical characteristics

Conditions are AVDD 3.0 to 3.6 V, DVDD 1.08 to 1.32 V, -40 to 85 C, the
references at 1.7 V and 0.2 V through 10 Ohm, IBIAS 5 uA, turned on with
EN_REQ with a 25 ns time constant from a pin at AVDD, and a load of 50 kOhm
parallel with 20 pF, unless a row says otherwise. The corners are tt
(3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors and capacitors at their
worst-case models) and fast (ff, 3.6 V, 85 C, best-case models). Rows with
samples hold in every one of 20 fixed-seed mismatch samples at each of the
three corners. The sequencer's slack rows are timed instead at the standard
cells' own corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C).

<!-- begin generated: characteristics -->
<!-- Generated by doc/datasheet.py; do not edit by hand. -->

The following table gives the worst value of every sign-off row at each corner, from .ci/run on a clean clone at commit 7507e36. The source is the netlist that the run records for that value: schematic where a block of the bench has no layout yet, and layout or configured otherwise.

| Row | Description | Limit | Corner | Worst | At | Status | Source |
|---|---|---|---|---|---|---|---|
| wake | EN_REQ to VOUT within 0.5 LSB, mid-scale | at most 4 us | tt | 0.5306 us |  | met | schematic |
| wake | EN_REQ to VOUT within 0.5 LSB, mid-scale | at most 4 us | slow | 0.3651 us |  | met | schematic |
| wake | EN_REQ to VOUT within 0.5 LSB, mid-scale | at most 4 us | fast | 0.5206 us |  | met | schematic |
| wake_2us | wake time, stretch goal | at most 2 us | tt | 0.5306 us |  | stretch met | schematic |
| wake_2us | wake time, stretch goal | at most 2 us | slow | 0.3651 us |  | stretch met | schematic |
| wake_2us | wake time, stretch goal | at most 2 us | fast | 0.5206 us |  | stretch met | schematic |
| settle | full-scale step to 0.5 LSB, both edges | at most 5 us | tt | 1.269 us |  | met | schematic |
| settle | full-scale step to 0.5 LSB, both edges | at most 5 us | slow | 1.308 us |  | met | schematic |
| settle | full-scale step to 0.5 LSB, both edges | at most 5 us | fast | 1.218 us |  | met | schematic |
| phase_margin | buffer loop at full bias, codes 0, 128, 255 | at least 55 deg | tt | 78.77 deg | code 255 | met | schematic |
| phase_margin | buffer loop at full bias, codes 0, 128, 255 | at least 55 deg | slow | 81.63 deg | code 255 | met | schematic |
| phase_margin | buffer loop at full bias, codes 0, 128, 255 | at least 55 deg | fast | 75.39 deg | code 255 | met | schematic |
| phase_margin_low_bias | buffer loop at 20 % bias, code 0 | at least 55 deg | tt | 88.2 deg | bias_scale 0.2, code 0 | met | schematic |
| phase_margin_low_bias | buffer loop at 20 % bias, code 0 | at least 55 deg | slow | 91.98 deg | bias_scale 0.2, code 0 | met | schematic |
| phase_margin_low_bias | buffer loop at 20 % bias, code 0 | at least 55 deg | fast | 84.67 deg | bias_scale 0.2, code 0 | met | schematic |
| psrr_100k | supply rejection at 100 kHz, mid-scale | at least 40 dB | tt | 44.23 dB |  | stretch met | schematic |
| psrr_100k | supply rejection at 100 kHz, mid-scale | at least 40 dB | slow | 43.99 dB |  | stretch met | schematic |
| psrr_100k | supply rejection at 100 kHz, mid-scale | at least 40 dB | fast | 44.97 dB |  | stretch met | schematic |
| dnl | largest \|DNL\| over 256 codes, untrimmed | at most 0.75 LSB | tt | 0.1557 LSB | sample 5 | met | schematic |
| dnl | largest \|DNL\| over 256 codes, untrimmed | at most 0.75 LSB | slow | 0.1487 LSB | sample 5 | met | schematic |
| dnl | largest \|DNL\| over 256 codes, untrimmed | at most 0.75 LSB | fast | 0.1612 LSB | sample 5 | met | schematic |
| midcode_error | error at code 128, untrimmed | at most 3 LSB | tt | 0.7214 LSB | sample 17 | met | schematic |
| midcode_error | error at code 128, untrimmed | at most 3 LSB | slow | 0.7402 LSB | sample 17 | met | schematic |
| midcode_error | error at code 128, untrimmed | at most 3 LSB | fast | 0.6798 LSB | sample 17 | met | schematic |
| active_current | supply and bias pins, mid-scale, boost off | at most 150 uA | tt | 97.83 uA |  | met | schematic |
| powerdown_current | supply and bias pins in power-down | at most 100 nA | fast | 11.6 nA |  | met | schematic |
| function_typical | misses in wake and code sequence | at most 0 | tt | 0 |  | met | schematic |
| function | the same at AVDD 3.0 and 3.6 V | at most 0 | tt | 0 | vdd 3.0 | met | schematic |
| function | the same at AVDD 3.0 and 3.6 V | at most 0 | slow | 0 | vdd 3.0 | met | schematic |
| function | the same at AVDD 3.0 and 3.6 V | at most 0 | fast | 0 | vdd 3.0 | met | schematic |
| model_agreement | model against transistor wake time | at most 10 % | tt | 5.275 % |  | met | schematic |
| sequencer_bench | failures of the sequencer testbench | at most 0 | tt | 0 |  | met | configured |
| sequencer_reset | outputs unknown after reset | at most 0 | tt | 0 |  | met | configured |
| sequencer_route | routing violations | at most 0 | tt | 0 |  | met | configured |
| sequencer_setup | worst setup slack, 5 % derate | at least 0 ns | slow | 149.4 ns |  | met | configured |
| sequencer_hold | worst hold slack, 5 % derate | at least 0 ns | fast | 0.1756 ns |  | met | configured |
| sequencer_clock_limit | highest clock, in 0.1 MHz steps from 4 MHz, at which the sequencer's bench with the recorded wake gives no failure | at least 4 MHz | tt | 4.2 MHz |  | met | configured |
| ready_settled | wakes with VOUT unsettled at READY | at most 0 | tt | 0 |  | met | schematic |
| ready_settled | wakes with VOUT unsettled at READY | at most 0 | slow | 0 |  | met | schematic |
| ready_settled | wakes with VOUT unsettled at READY | at most 0 | fast | 0 |  | met | schematic |
| shifters_on_rail | codes with a level shifter off its rail | at most 0 | tt | 0 | sample 1 | met | schematic |
| shifters_on_rail | codes with a level shifter off its rail | at most 0 | slow | 0 | sample 1 | met | schematic |
| shifters_on_rail | codes with a level shifter off its rail | at most 0 | fast | 0 | sample 1 | met | schematic |
| model_agreement_slow | \|model wake time - transistor wake time\| / transistor wake time, worst of the 12 cases of model_agreement | at most 10 % | slow | 47.65 % |  | not met | schematic |
| model_agreement_fast | \|model wake time - transistor wake time\| / transistor wake time, worst of the 12 cases of model_agreement | at most 10 % | fast | 5.268 % |  | met | schematic |
| model_midcode_error | the model's error at code 128 | at most 3 LSB | tt | 0.09577 LSB |  | met | schematic |
| wake_target | the wake row to the project's 0.8 us | at most 0.8 us | tt | 0.6508 us | code 255, t_request 9.9e-07 | met | schematic |
| wake_target | the wake row to the project's 0.8 us | at most 0.8 us | slow | 0.6174 us | code 255, t_request 1.01e-06 | met | schematic |
| wake_target | the wake row to the project's 0.8 us | at most 0.8 us | fast | 0.5995 us | code 255, t_request 9.9e-07 | met | schematic |
| ready_time | EN_REQ to READY, boost_cycles 2 | at most 1.5 us | tt | 1.492 us |  | met | schematic |
| ready_time | EN_REQ to READY, boost_cycles 2 | at most 1.5 us | slow | 1.492 us |  | met | schematic |
| ready_time | EN_REQ to READY, boost_cycles 2 | at most 1.5 us | fast | 1.492 us |  | met | schematic |
| wake_overshoot | VOUT above its settled value in the wake | at most 10 LSB | tt | 1.958 LSB | code 0, t_request 9.9e-07 | met | schematic |
| wake_overshoot | VOUT above its settled value in the wake | at most 10 LSB | slow | 6.833 LSB | code 0, t_request 1.01e-06 | met | schematic |
| wake_overshoot | VOUT above its settled value in the wake | at most 10 LSB | fast | 0.4505 LSB | code 0, t_request 9.9e-07 | met | schematic |
| ready_settled_code0 | VOUT against its final value when READY rises, at code 0, where the function bench's wakes to codes 128 and 255 do not go | at most 0.5 LSB | tt | 0.2159 LSB | boost_cycles 2, code 0, t_request 9.9e-07 | met | schematic |
| ready_settled_code0 | VOUT against its final value when READY rises, at code 0, where the function bench's wakes to codes 128 and 255 do not go | at most 0.5 LSB | slow | 0.1799 LSB | boost_cycles 2, code 0, t_request 1.01e-06 | met | schematic |
| ready_settled_code0 | VOUT against its final value when READY rises, at code 0, where the function bench's wakes to codes 128 and 255 do not go | at most 0.5 LSB | fast | 0.2399 LSB | boost_cycles 2, code 0, t_request 9.9e-07 | met | schematic |
| loop_gain | DC loop gain at both ends of the range, boosted and not, where M5 has the least headroom or the least current | at least 60 dB | tt | 71.69 dB | boost 1, code 0 | met | schematic |
| loop_gain | DC loop gain at both ends of the range, boosted and not, where M5 has the least headroom or the least current | at least 60 dB | slow | 73.29 dB | boost 1, code 0 | met | schematic |
| loop_gain | DC loop gain at both ends of the range, boosted and not, where M5 has the least headroom or the least current | at least 60 dB | fast | 69.42 dB | boost 1, code 0 | met | schematic |
| release_move | largest \|VOUT - final\| from BOOST's fall on, the output's move while the boost is released | at most 0.25 LSB | tt | 0.244 LSB | code 255 | met | schematic |
| release_move | largest \|VOUT - final\| from BOOST's fall on, the output's move while the boost is released | at most 0.25 LSB | slow | 0.2031 LSB | code 255 | met | schematic |
| release_move | largest \|VOUT - final\| from BOOST's fall on, the output's move while the boost is released | at most 0.25 LSB | fast | 0.2692 LSB | code 255 | not met | schematic |
| release_current | AVDD current 2 us after BOOST falls, over the settled current, less one | at most 20 % | tt | 40.88 % | code 255 | not met | schematic |
| release_current | AVDD current 2 us after BOOST falls, over the settled current, less one | at most 20 % | slow | 46.9 % | code 255 | not met | schematic |
| release_current | AVDD current 2 us after BOOST falls, over the settled current, less one | at most 20 % | fast | 37.44 % | code 255 | not met | schematic |
| charge_per_sample | AVDD, DVDD and IBIAS charge from EN_REQ to 1 us after READY, the active part of a sample woken from power-down | at most 400 pC | tt | 429.7 pC | code 0 | not met | schematic |
| charge_below_always_on | charge per sample over the settled current's charge in a 10 us period (100 kS/s); longer periods only widen the margin | at most 1 | tt | 0.4367 | code 0 | met | schematic |
| charge_below_always_on | charge per sample over the settled current's charge in a 10 us period (100 kS/s); longer periods only widen the margin | at most 1 | slow | 0.4383 | code 0 | met | schematic |
| charge_below_always_on | charge per sample over the settled current's charge in a 10 us period (100 kS/s); longer periods only widen the margin | at most 1 | fast | 0.4363 | code 0 | met | schematic |
| phase_margin_boosted | buffer loop with BOOST held, codes 0, 255 | at least 70 deg | tt | 88.34 deg | boost 1, code 255 | met | schematic |
| phase_margin_boosted | buffer loop with BOOST held, codes 0, 255 | at least 70 deg | slow | 89.69 deg | boost 1, code 255 | met | schematic |
| phase_margin_boosted | buffer loop with BOOST held, codes 0, 255 | at least 70 deg | fast | 86.17 deg | boost 1, code 255 | met | schematic |
| phase_margin_target | the phase_margin row to the project's 70 deg | at least 70 deg | tt | 78.77 deg | code 255 | met | schematic |
| phase_margin_target | the phase_margin row to the project's 70 deg | at least 70 deg | slow | 81.63 deg | code 255 | met | schematic |
| phase_margin_target | the phase_margin row to the project's 70 deg | at least 70 deg | fast | 75.39 deg | code 255 | met | schematic |
| phase_margin_low_bias_target | the 20 % bias row to the project's 70 deg | at least 70 deg | tt | 88.2 deg | bias_scale 0.2, code 0 | met | schematic |
| phase_margin_low_bias_target | the 20 % bias row to the project's 70 deg | at least 70 deg | slow | 91.98 deg | bias_scale 0.2, code 0 | met | schematic |
| phase_margin_low_bias_target | the 20 % bias row to the project's 70 deg | at least 70 deg | fast | 84.67 deg | bias_scale 0.2, code 0 | met | schematic |
| active_current_target | the active current row to the project's 100 uA | at most 100 uA | tt | 97.83 uA |  | met | schematic |
| dvdd_absent_current | pin currents, DVDD absent, AVDD ramped | at most 100 nA | tt | 13.29 nA | case 1 | met | schematic |
| dvdd_absent_current | pin currents, DVDD absent, AVDD ramped | at most 100 nA | slow | 8.071 nA | case 1 | met | schematic |
| dvdd_absent_current | pin currents, DVDD absent, AVDD ramped | at most 100 nA | fast | 20.92 nA | case 1 | met | schematic |
| supply_states | shifters or ladder off their state, 4 sequences | at most 0 | tt | 0 | case 1 | met | schematic |
| supply_states | shifters or ladder off their state, 4 sequences | at most 0 | slow | 0 | case 1 | met | schematic |
| supply_states | shifters or ladder off their state, 4 sequences | at most 0 | fast | 0 | case 1 | met | schematic |
| supply_quiet_time | last supply edge to pin currents <= 100 nA | at most 10 us | tt | 2.901 us | case 2 | met | schematic |
| supply_quiet_time | last supply edge to pin currents <= 100 nA | at most 10 us | slow | 2.533 us | case 2 | met | schematic |
| supply_quiet_time | last supply edge to pin currents <= 100 nA | at most 10 us | fast | 3.318 us | case 2 | met | schematic |
| gate_stress | largest \|VGS\| or \|VGD\| at AVDD 3.6 V | at most 3.3 V | fast | 3.985 V |  | not met | schematic |
| reference_powerdown_current | \|I(VREFH)\| + \|I(VREFL)\| in power-down | at most 100 nA | tt | 2.995e+04 nA |  | not met | schematic |
| reference_powerdown_current | \|I(VREFH)\| + \|I(VREFL)\| in power-down | at most 100 nA | slow | 2.75e+04 nA |  | not met | schematic |
| reference_powerdown_current | \|I(VREFH)\| + \|I(VREFL)\| in power-down | at most 100 nA | fast | 3.291e+04 nA |  | not met | schematic |
| nulling_spread | largest over smallest Rz x gm5 at code 0 over bias_scale 0.2, 0.3, 0.5, 0.75 and 1 unboosted and 1 boosted, from AC probes at nets at 10 Hz | at most 1.6 | tt | 1.5 |  | met | schematic |
| nulling_spread | largest over smallest Rz x gm5 at code 0 over bias_scale 0.2, 0.3, 0.5, 0.75 and 1 unboosted and 1 boosted, from AC probes at nets at 10 Hz | at most 1.6 | slow | 1.396 |  | met | schematic |
| nulling_spread | largest over smallest Rz x gm5 at code 0 over bias_scale 0.2, 0.3, 0.5, 0.75 and 1 unboosted and 1 boosted, from AC probes at nets at 10 Hz | at most 1.6 | fast | 1.548 |  | met | schematic |
| buffer_phase_margin | buffer alone as a follower, full bias | at least 55 deg | tt | 78.7 deg | vin 1.7 | met | layout |
| buffer_phase_margin | buffer alone as a follower, full bias | at least 55 deg | slow | 81.59 deg | vin 1.7 | met | layout |
| buffer_phase_margin | buffer alone as a follower, full bias | at least 55 deg | fast | 75.28 deg | vin 1.7 | met | layout |
| buffer_phase_margin_target | the buffer's row to the project's 70 deg | at least 70 deg | tt | 78.7 deg | vin 1.7 | met | layout |
| buffer_phase_margin_target | the buffer's row to the project's 70 deg | at least 70 deg | slow | 81.59 deg | vin 1.7 | met | layout |
| buffer_phase_margin_target | the buffer's row to the project's 70 deg | at least 70 deg | fast | 75.28 deg | vin 1.7 | met | layout |

<!-- end generated: characteristics -->

Six of the project's own rows are not met and stand in `signoff/pending`.
The largest gate voltage at the fast corner is 3.98 V, against the 3.3 V
that the kit's process specification (sections 2.4 and 2.5) gives as the
maximum for sg13_hv gates, and section 9 lists the devices above 3.3 V.
The reference pins' current in power-down (27.5 to 32.9 uA at code 128) is
not yet removed. The output's move as the boost is released (up to 0.27
LSB against 0.25), the AVDD current 2 us after BOOST falls (up to 47%
above settled against 20%) and the charge per sample (up to 430 pC at tt,
code 0, against 400) are the release's trade (section 8), and the model's wake at slow misses
the transistors by 47.7% at code 128, where it is 5.3% at tt and fast.

## 4 Wake and sequencer timing

EN_REQ rises at t = 0. EN follows it within gate delays, the start-charge
plates lift the Miller capacitor's inner node at once, with a bias source
that turns on in 25 ns, the bias ramps in about 100 ns, and BOOST doubles
the output stage's current and raises the first stage's x1.5 until
boost_cycles synchronised clock edges have passed. The first stage then
sets the slew at about 3 V/us, the output approaches its code with little
overshoot, and the wake ends 0.41 to 0.54 us after EN_REQ at code 0, 0.33
to 0.58 us at code 128 and 0.60 to 0.70 us at code 255 at the three
corners (`make wake-boost`). When BOOST falls, the boost decays over a few
microseconds and the output moves by up to about 0.3 LSB while it does
(section 8). The wake time is measured from the EN_REQ rise to the last
time VOUT leaves the 0.5 LSB band around its value 15 us later.

READY rises on the later of two clock edges:

- the edge after BOOST falls (the boost counter's done), and
- the fourth edge after the synchronised request.

The count of four edges covers the slowest wake recorded over codes 0, 128
and 255, boost_cycles 0, 1 and 2, both request phases, the corners and the
crossings (0.921 us, at a 25 ns turn-on) plus one clock cycle, even for a
request just before a clock edge. The sequencer's testbench, with a macro
that settles at that wake plus one period, passes with clocks up to 4.2
MHz, the highest frequency at which READY still follows the settled
output. A low EN_REQ clears the synchroniser, both counters and READY at
once, so even a pulse shorter than a clock period restarts the whole wake
with a fresh boost. With boost_cycles 0 to 2, READY therefore rises 1.26
us after EN_REQ for a request just before a clock edge and 1.49 us for one
just after, the sixth edge, and with boost_cycles above 2 it rises one
cycle after the boost ends. The output is valid from READY until EN_REQ
falls.

<!-- begin generated: wake_boost -->
<!-- Generated by doc/datasheet.py; do not edit by hand. -->

The following table gives, for each corner and code, the worst wake over boost_cycles 0, 1 and 2 and EN_REQ 10 ns before and after a clock edge.

| Corner | Code | Slowest t_wake (us) | Largest overshoot (LSB) | Least READY - t_wake (us) | Largest error at READY (LSB) |
|---|---|---|---|---|---|
| fast | 0 | 0.536 | 0.45 | 0.726 | 0.24 |
| fast | 128 | 0.568 | 0.093 | 0.694 | 0.25 |
| fast | 255 | 0.641 | 0.1 | 0.621 | 0.27 |
| slow | 0 | 0.441 | 6.8 | 0.821 | 0.18 |
| slow | 128 | 0.367 | 0.54 | 0.895 | 0.19 |
| slow | 255 | 0.649 | 0.059 | 0.616 | 0.2 |
| tt | 0 | 0.45 | 2 | 0.812 | 0.22 |
| tt | 128 | 0.576 | 0.074 | 0.686 | 0.23 |
| tt | 255 | 0.697 | 0.081 | 0.565 | 0.24 |
| fast_3v0 | 0 | 0.46 | 0.077 | 0.802 | 0.24 |
| fast_3v0 | 128 | 0.553 | 0.084 | 0.709 | 0.25 |
| fast_3v0 | 255 | 0.635 | 0.096 | 0.631 | 0.28 |
| ff_cold | 0 | 0.391 | 1.5 | 0.871 | 0.15 |
| ff_cold | 128 | 0.454 | 0.07 | 0.808 | 0.15 |
| ff_cold | 255 | 0.555 | 2.1 | 0.707 | 0.16 |
| ff_wcs | 0 | 0.695 | 5.3 | 0.567 | 0.28 |
| ff_wcs | 128 | 0.747 | 0.076 | 0.515 | 0.29 |
| ff_wcs | 255 | 0.894 | 0.051 | 0.368 | 0.32 |
| fs_cold | 0 | 0.443 | 4.3 | 0.819 | 0.16 |
| fs_cold | 128 | 0.536 | 0.068 | 0.726 | 0.17 |
| fs_cold | 255 | 0.638 | 0.074 | 0.624 | 0.18 |
| fs_hot | 0 | 0.523 | 0.075 | 0.739 | 0.27 |
| fs_hot | 128 | 0.66 | 0.08 | 0.602 | 0.28 |
| fs_hot | 255 | 0.817 | 0.079 | 0.445 | 0.31 |
| sf_cold | 0 | 0.384 | 4.9 | 0.878 | 0.16 |
| sf_cold | 128 | 0.478 | 0.065 | 0.784 | 0.17 |
| sf_cold | 255 | 0.558 | 1.2 | 0.704 | 0.18 |
| sf_hot | 0 | 0.426 | 0.071 | 0.836 | 0.26 |
| sf_hot | 128 | 0.61 | 0.076 | 0.652 | 0.28 |
| sf_hot | 255 | 0.759 | 0.081 | 0.503 | 0.31 |
| slow_3v6 | 0 | 0.408 | 7.6 | 0.854 | 0.18 |
| slow_3v6 | 128 | 0.564 | 0.061 | 0.698 | 0.19 |
| slow_3v6 | 255 | 0.688 | 0.064 | 0.574 | 0.2 |
| ss_bcs | 0 | 0.384 | 7.7 | 0.879 | 0.15 |
| ss_bcs | 128 | 0.512 | 9.3 | 0.751 | 0.16 |
| ss_bcs | 255 | 0.707 | 15 | 0.555 | 0.17 |
| ss_hot | 0 | 0.414 | 2 | 0.848 | 0.29 |
| ss_hot | 128 | 0.721 | 0.066 | 0.541 | 0.3 |
| ss_hot | 255 | 0.921 | 0.027 | 0.341 | 0.34 |

The slowest wake is 0.921 us, at ss_hot, code 255, boost_cycles 0 and EN_REQ 240 ns after a clock edge.

Run: make wake-boost at commit d7d8930; extracted buffer, other blocks as schematics.

<!-- end generated: wake_boost -->

READY assumes that the core's bias source (IBIAS) turns on together with
EN_REQ. The table below is generated from `make bias-turn-on`.

<!-- begin generated: bias_turn_on -->
<!-- Generated by doc/datasheet.py; do not edit by hand. -->

The following table gives the largest output error when READY rises, over every code and both request phases of the record, against the time constant with which the core's bias source turns on.

| IBIAS turn-on time constant (us) | slow error at READY (LSB) | tt error at READY (LSB) |
|---|---|---|
| 0.1 | 0.2 | 0.24 |
| 0.3 | 0.18 | 0.22 |
| 1 | 8.4 | 3.4 |
| 2 | 1e+02 | 87 |
| 3 | 1.6e+02 | 1.4e+02 |

READY assumes that IBIAS reaches its value with a time constant of 0.3 us or less from a pin that rests at AVDD. With the pin held at AVSS in power-down, READY at boost_cycles 0 or 1 rises before the output has settled.

Run: make bias-turn-on at commit 7675242; extracted buffer, other blocks as schematics, boost_cycles 2.

<!-- end generated: bias_turn_on -->

## 5 Typical curves

Every curve is simulated on transistors, with the buffer as its extracted
layout and the other blocks as schematics, except where the caption says
otherwise. The runs are the record targets of the Makefile (`make records`,
`make model-records`, section 9). The plots, and the tables marked as
generated, are written from those runs and the sign-off run by `make
datasheet` (`doc/datasheet.py`).

![Wake at the three corners](plots/ds_wake.png)

*Wake through the sequencer at code 128, boost_cycles 2, EN_REQ 10 ns after
a clock edge, with the AVDD current, which shows the boost and its
release.*

![Full-scale step](plots/ds_step.png)

*Full-scale step from code 0 to 255 and back, enabled, boost off.*

![Loop gain at codes 0 and 255](plots/ds_loop_gain.png)

*Loop gain of the buffer at tt, full bias, opened at the feedback pin.*

![DNL and INL](plots/ds_linearity.png)

*DNL and end-point INL at tt over all codes, 20 mismatch samples.*

![Wake time against code](plots/ds_wake_codes.png)

*Wake time from power-down at every code, from the Verilog-A model fitted at
tt on the extracted buffer (`make model-records`), with the transistor runs
of `make wake-codes` at nine codes at tt.*

On transistors (`make wake-codes`, nine codes from 0 to 255 at the three
corners and ten crossings) the wake ends within 0.25 to 0.65 us at the
three corners at a 25 ns turn-on with at most 6.8 LSB of overshoot (slow,
code 0), and the output is within 0.27 LSB of its final value when READY
rises. Over the crossings the slowest wake is 0.807 us (ss, 85 C, 3.0 V,
code 255) and the largest overshoot 15.9 LSB (ss MOS with bcs passives,
code 192).

## 6 Compensation against bias

The nulling resistor is the design's premise: Mz's gate follows a replica
of the second stage, so the zero tracks the second stage's
transconductance. The first curve gives Mz's resistance against 1/gm5 with
the bias frozen at 5 to 100% of nominal and at the boost (`make nulling`,
schematic, code 0), for the replica-driven Mz and for a fixed rppd resistor
of Mz's settled value at tt (6.17 kOhm). From 20% bias to the boost the
replica keeps Rz close to a fixed multiple of 1/gm5 (a spread of 1.40 to
1.55 on the extracted buffer, the own row nulling_spread). Over the whole
range, Rz times gm5 spans a factor of 3.4 to 3.8 at each corner with the
replica and 19 to 22 with the fixed resistor. Below about 20% bias Mz's
resistance levels off near 20 kOhm.

![Nulling resistance against 1/gm5](plots/ds_nulling_track.png)

The next curves compare the phase margin at code 0, with the bias current
scaled from 5% to 100% of nominal, and the wake at slow, for the same two
variants. Both are simulated with the buffer as its schematic, so that the
nulling resistor is the only difference. That schematic carries no wiring
capacitance, because the drawn buffer's wiring lives in its extraction.
Extraction moves the product's margin by at most 0.4 degrees against the
schematic (design notes, section 5). The fixed resistor still meets 55
degrees at every bias, so the margin alone does not need the replica.

![Phase margin against bias](plots/ds_pm_bias.png)

![Wake at slow with each nulling resistor](plots/ds_wake_nulling.png)

<!-- begin generated: nulling -->
<!-- Generated by doc/datasheet.py; do not edit by hand. -->

The following table gives the phase margin at code 0 at 5, 20 and 100 % of the nominal bias, with Mz driven by the replica and with Mz replaced by a fixed rppd of its settled value at tt and code 0, and the wake time at slow, all with the buffer's schematic.

| Nulling | tt (deg) | slow (deg) | fast (deg) | Wake at slow (us) |
|---|---|---|---|---|
| replica-driven Mz | 73.4 / 88.5 / 93.6 | 74.2 / 92.3 / 95.9 | 72.4 / 85.0 / 90.8 | 0.489 |
| fixed rppd | 62.5 / 74.3 / 93.6 | 63.5 / 78.6 / 99.8 | 61.1 / 70.3 / 87.6 | 0.459 |

Run: make records at commit d7d8930.

<!-- end generated: nulling -->

## 7 Layout

The buffer, with its replica stack, PMOS sources, clamps, the 5 pF Miller
capacitor and the start-charge plates, is drawn by `layout/buffer.py` in
156 by 97 um. The input pair is placed in common centroid in an n-well of
its own on AVDD, and the first stage's tracks are ordered symmetrically
about tail. The mirror and the degeneration resistors are interdigitated.
Mz is drawn as four 2 um units around Mr1's one, between tied-off dummies,
and Mr2's four fingers sit between the two halves of M5, so that each pair
shares its gate centroid. The boost fingers stand beside their pb devices
in the AVDD n-well, and tie rings surround the NMOS region and the whole
block. The seven 10 um plates and the 12 um base plate stand in two columns
beside the Miller capacitor, whose top plate they share on TopMetal1. The
layout passes signoff's DRC with no violation and LVS against the schematic
(29 devices, 13 ports), and the capacitance-only extraction adds 484.3 fF
of wiring. signoff's DRC runs the kit's main deck only, without antenna
rules and without density rules on the block, whose density is left to the
chip's fill. Every N+ point lies within 19.3 um of a substrate tie.

Every port ends on a Metal3 pin at the block's edge, placed as the
following table gives, with the origin at the lower left corner.

| Port | Edge | Pin centre (um) |
|---|---|---|
| inp | left | y = 17.6 |
| inn | left | y = 19.2 |
| avss | bottom | x = 58.6 |
| enb | bottom | x = 59.4 |
| pre7 | bottom | x = 131.5 |
| pre6 | bottom | x = 144.5 |
| pre5 | bottom | x = 153.0 |
| preb | bottom | x = 154.0 |
| pb | top | x = 60.2 |
| pbb | top | x = 61.0 |
| en | top | x = 61.8 |
| avdd | top | x = 62.6 |
| out | top | x = 64.2 |

![Layout of the buffer](plots/buffer_layout.png)

## 8 Application note: duty-cycled operation

The DAC is meant to be powered only while its output is used. For each
sample, firmware raises EN_REQ together with the core's bias source (whose
output rests at AVDD while it is off, section 2), waits for READY, uses
the output, and drops EN_REQ again. Between samples the macro draws its
power-down current, and VOUT is high impedance, so a hold capacitor or the
load must keep what the output left. The code on D[7:0] can be set before
EN_REQ rises, because the ladder settles during the wake.

The average supply current is then the charge of one wake and sample times
the sample rate, plus the power-down current. With READY 1.49 us after
EN_REQ and a 1 us hold after it, the charge per sample is about 425 pC at
tt on transistors (AVDD, DVDD and IBIAS, code 128, 421 to 430 pC over
codes 0 to 255), so the DAC draws about
0.43 uA for each kS/s, and less than half the always-on current at 100
kS/s, where a period lasts 10 us. Of that charge about 245 pC is the
settled current over the 2.5 us and about 105 pC the boost's release after
BOOST falls. The release runs on while READY is high: the AVDD current is
37% to 47% above its settled value 2 us after BOOST falls and returns to
it over a few microseconds, as the second plot shows. Power-down ends the
release at once. The power-down current (section 3) matters only below a
few tens of samples per second.

![Average supply current against sample rate](plots/ds_current_rate.png)

*Average supply current (AVDD, DVDD and IBIAS, references excluded) of a DAC
woken for each sample at code 128, boost_cycles 2, from the model fitted at
tt, with transistor runs of one whole period at 1, 10 and 100 kS/s.*

![AVDD current after READY](plots/ds_release.png)

*AVDD current after READY over its settled value, code 128, boost_cycles 2,
EN_REQ 10 ns after a clock edge, at the three corners (wake bench, `make
records`).*

The usual boost_cycles is 2. A longer boost does not lengthen the wake,
because the output settles during the boost, but READY then rises one
cycle after the boost ends, and the release's move (up to 0.34 LSB) comes
after READY. A request shorter than a clock period is never lost: EN
follows EN_REQ at once, and a low EN_REQ restarts the whole wake. While
rst_n is low with EN_REQ high, EN and BOOST stay high and READY low, so the
macro draws its boosted current (about 190 uA at tt) until the reset is
released. VOUT is high impedance in power-down and decays into the load
(section 9), so the output is valid only from READY until EN_REQ falls. A
code change while READY is high settles like a step of the same size,
within the full-scale step time of section 3 (1.31 us at worst, code 0 to
255), and the plates of the start charge do not move. Without the boost a
full-scale step up overshoots by 12 to 24 LSB (slow to fast, step bench of
the sign-off run) before it settles, because the unboosted output stage
cannot carry Cc's and the load's current at the first stage's slew, and
the buffer before the wake at every code did the same (13 to 25 LSB).

## 9 Supplies, power-down and gate stress

The macro has a defined power-down in every order of its supplies. A
detector on AVDD senses DVDD, and while DVDD is below about 0.5 to 0.7 V it
pulls every level shifter low inside the AVDD domain, so EN, BOOST and the
code fall to 0 and the buffer's and the bias block's clamps are driven. The
detector draws about 9 nA at the fast corner while DVDD is up, which is
part of the power-down current of section 3.

The following table gives the supply sequences of the supplies bench at
the three corners, from the sign-off run named in section 3. The current is
the sum of |I| of the AVDD, DVDD and IBIAS pins over the last 1 us of the
run. The quiet time runs from the last supply edge (from DVDD's fall in the
second case) until that sum stays at or below 100 nA.

| Sequence | Current at the end (nA), tt / slow / fast | Quiet after (us), worst | Shifters off their state |
|---|---|---|---|
| DVDD at 0, AVDD ramped in 10 us | 13.3 / 8.1 / 20.9 | 1.55 | 0 |
| DVDD falls in 1 us with EN and BOOST high | 13.4 / 8.2 / 21.0 | 3.32 | 0 |
| AVDD, then DVDD | 12.9 / 8.1 / 20.3 | 0.01 | 0 |
| DVDD, then AVDD | 6.0 / 2.8 / 12.8 | 2.11 | 0 |

While AVDD or DVDD passes its threshold the shifters' contention draws up to
0.46 mA for a few microseconds. The same sequences meet these rows at the
ten crossings of section 10.

In power-down the code stays on the ladder, so the references keep a
current through it: |I(VREFH)| + |I(VREFL)| is 27.5 to 32.9 uA at code 128
and up to 127 uA at code 0xA5. Setting the code to 0 before EN_REQ falls
removes it, because every leg then sits on VREFL (11 nA at the fast corner,
the off switches' leakage). VOUT is high impedance in power-down. When EN
falls it first steps down by 0.10 to 0.14 V, as the clamp discharges the
compensation capacitor's inner node, and then decays into the rated load
with a time constant of about 1 us, as the plot below shows. The output is
therefore valid from READY until EN_REQ falls.

![VOUT after EN falls](plots/ds_powerdown.png)

*VOUT at code 128 after EN falls, into 50 kOhm parallel with 20 pF, at tt,
slow and fast (supply bench, `make records`).*

![DVDD falling while awake](plots/ds_supplies.png)

*DVDD falling while the macro is awake at tt: DVDD, the detector's output,
EN inside the AVDD domain, VOUT and the pin current (supplies bench,
`make records`).*

<!-- begin generated: gate_stress -->
<!-- Generated by doc/datasheet.py; do not edit by hand. -->

The following table gives, block by block, the devices whose |VGS| or |VGD| exceeds 3.3 V in the stress bench at the fast corner (wake, full-scale step both ways, power-down), from .ci/run on a clean clone at commit 7507e36.

| Block | Devices above 3.3 V | Largest (V) | Worst device | Most of the run (%) | Most of power-down (%) |
|---|---|---|---|---|---|
| level shifters | 80 | 3.98 | xshift_boost.xp1 pmos (d xshift_boost.n1, g xshift_boost.n2, s avdd) | 100 | 100 |
| buffer | 36 | 3.69 | xbuffer.x39 pmos (d xbuffer.zg, g xcore.pbb, s avdd) | 45 | 100 |
| bias | 9 | 3.64 | xbias.xnb nmos (d xcore.pbb, g xbias.nbb, s 0) | 74 | 100 |
| start-charge drive | 14 | 3.64 | xbit5.xpe pmos (d xcore.pre5, g xcore.enable_n, s avdd) | 100 | 100 |
| DVDD detector | 4 | 3.63 | xdetect.xi2n nmos (d xcore.dvdd_off, g xdetect.senseb, s 0) | 100 | 100 |
| ladder | 40 | 3.63 | xladder.xip5 pmos (d xladder.db5, g xcore.code5, s avdd) | 100 | 100 |

<!-- end generated: gate_stress -->

Every logic gate on AVDD, the power-down clamps and the output and replica
PMOS, whose gates sit at AVDD while their drains are at or decay to 0 V in
power-down, hold more than 3.3 V at AVDD 3.6 V. Every such device has at
least the rated gate length (0.6 um NMOS, 0.5 um PMOS), which is the
rating's condition, not an allowance above it.

## 10 Verification

The figures of section 3 come from `signoff run` of both sign-off
configurations, the one run named above the table. Every row of the
specification is met there, with the buffer as its extracted layout and
the ladder, the bias block, the level shifters, the DVDD detector and the
start-charge drive as schematics with estimated wire loads. The DAC's
configuration ends in SIGNOFF OPEN, because six of the project's own rows
stand in `signoff/pending` (section 3 and below). The planted faults below are each caught by
their row in the same run.

| Fault | Slip | Caught by |
|---|---|---|
| ladder_msb_single_unit | MSB leg's 2R drawn as one unit | function_typical |
| ladder_msb_single_unit_model | the same, through the model's bit weights | model_midcode_error |
| fixed_nulling_gate | Mz's gate on a divider at AVDD / 2, in schematic and layout | phase_margin_low_bias, at slow |
| layout_far_substrate_tie | the NMOS region's tie ring left out | the own LU.b check (buffer configuration) |
| fixed_nulling_resistor | Mz replaced by a fixed rppd of its settled value, in schematic and layout | nulling_spread |
| detector_off_en_shifter | the EN shifter's pull-down on AVSS instead of the detector's output | dvdd_absent_current |
| sequencer_early_ready | READY taken straight from the boost counter's done | sequencer_bench |
| ready_counter_wraps | READY's minimum count wraps instead of saturating | sequencer_bench |

The runs outside sign-off are the Makefile's record targets. `make
crossings` runs each block's shortest bench, the supply sequences among
them, at ten crossings of the supply, temperature, process and passive
ranges (267 of 270 figures met at commit d7d8930, the three misses being
the project's wake targets at code 255 named below). `make wake-codes`
runs the wake at nine codes and `make wake-boost` at codes 0, 128 and 255,
boost_cycles 0, 1 and 2 and both request phases, both at the corners and
crossings, and `make bias-turn-on` sweeps the bias source's turn-on
(section 4). `make nulling`, `make records` and `make model-records` run
the curves of sections 5, 6, 8 and 9. The project's own targets for the
wake at every code, for the release and for the supplies are rows of the
same sign-off run and appear in the table of section 3.

What stays open is listed here. The ladder, the bias block, the level
shifters, the DVDD detector and the start-charge drive are not drawn, so
their rows rest on schematics with estimated wire loads, and the ladder's
own locked row (ladder_dnl) waits for its layout in `signoff/pending`,
with the bias block's and the level shifters' locked corners. The
sequencer's layout has no LVS, because the stock flow's own `make lvs`
fails as installed. The project's own rows that stand unmet in
`signoff/pending` after three recorded attempts each are the gate voltages
at 3.6 V and the reference pins' current in power-down (section 9), the
output's move as the boost is released, the current 2 us after BOOST falls
and the charge per sample (section 8), and, outside sign-off, the wake at
code 255 at two hot crossings and the overshoot at ss with bcs passives.
signoff's DRC runs the kit's main deck only, with no antenna rules and no
density rules on the block, which are left to the chip's fill, and no
no-fill markers are drawn yet.
