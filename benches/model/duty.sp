* Illico-DAC model bench: one sample period of a duty-cycled DAC

.param code=128 bias_scale=1
.param t_stop=1m t_max=5u
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_static.inc

* ==========================================================================
* Device (transistors or model), drive replayed from the sequencer, and a
* PWL with a corner every 5 ns over the active part, which keeps the step
* short there while the power-down that follows takes long steps
* ==========================================================================

.include dut.inc
.include drive.inc
.include steps.inc
rsteps  steps  0  1meg

* The core's bias source follows the request over about 100 ns
rbias_on  en_req   bias_ramp  25k
cbias_on  bias_ramp 0         1p
bbias_on  bias_on  0  v = v(bias_ramp)/{vdd_core}

.tran 2n {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames
run
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
let i_ibias = i(vibias)
wrdata duty.txt v(en_req) v(vout) i_avdd i_dvdd i_ibias
.endc

.end
