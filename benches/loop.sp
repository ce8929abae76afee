* Illico-DAC loop gain by double injection at the buffer's feedback pin

.param code=128 bias_scale=1 boost=0
.include $ROOT/benches/fixture.inc
.include $ROOT/cells/illico_dac.spice

* ==========================================================================
* Device under test, loop opened between VOUT and FB
* ==========================================================================

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout fb  illico_dac_core

vinject  fb    vout  dc 0 ac 1
iinject  0     vout  dc 0 ac 0

* ==========================================================================
* Static drive: code from the parameter, enabled, boost from its parameter
* ==========================================================================

vbias_on  bias_on  0  1

.include $ROOT/benches/code_static.inc

ven     en_src     0  {vdd_core}
ren     en_src     en     1k
vboost  boost_src  0  {boost*vdd_core}
rboost  boost_src  boost  1k

* ==========================================================================
* Analysis
* ==========================================================================

.control
set wr_singlescale
set wr_vecnames
op
let vout_dc_v = v(vout)
print vout_dc_v
ac dec 20 10 1g
let tv = -v(vout)/v(fb)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 1g
let ib = -i(vinject)
let ti = (1 - ib)/ib
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.txt tv_re tv_im ti_re ti_im
.endc

.end
