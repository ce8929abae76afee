* Illico-DAC model bench: the model's wake, driven as the transistors were

.param code=128 bias_scale=1
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_static.inc

ndut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac_fit

* ==========================================================================
* EN_REQ, EN and BOOST as recorded at the pins
* ==========================================================================

.include drive.inc

* The core's bias source follows the request over about 100 ns
rbias_on  en_req   bias_ramp  25k
cbias_on  bias_ramp 0         1p
bbias_on  bias_on  0  v = v(bias_ramp)/{vdd_core}

.control
set wr_singlescale
set wr_vecnames
tran 2n 16.2u 0 5n
wrdata wake_model.txt v(vout) v(en_req) v(en) v(boost)
.endc

.end
