* Illico-DAC supply current, active then powered down

.param bias_scale=1
.include $ROOT/benches/fixture.inc
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Code 128; enabled from 1 us to 21 us with a 0.75 us boost
* ==========================================================================

.param code=128
.include $ROOT/benches/code_static.inc

ven     en_src     0  pwl(0 0 1u 0 1.002u {vdd_core} 21u {vdd_core} 21.002u 0)
ren     en_src     en     1k
vboost  boost_src  0  pwl(0 0 1u 0 1.002u {vdd_core} 1.75u {vdd_core} 1.752u 0)
rboost  boost_src  boost  1k

* The core's bias source follows the request over 100 ns
vbias_on  bias_on  0  pwl(0 0 1u 0 1.1u 1 21u 1 21.1u 0)

.control
set wr_singlescale
set wr_vecnames
tran 50n 41u 0 20n
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
let i_ibias = i(vibias)
let i_reference = abs(i(vrefh_src)) + abs(i(vrefl_src))
wrdata supply.txt v(en) v(vout) i_avdd i_dvdd i_ibias i_reference
.endc

.end
