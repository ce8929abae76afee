* Illico-DAC nulling resistance against the second stage's gm, at a frozen bias

.param code=0 bias_scale=1 boost=0
.include $ROOT/benches/fixture.inc
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Static drive: code, bias and boost from the parameters, enabled
* ==========================================================================

vbias_on  bias_on  0  1
.include $ROOT/benches/code_static.inc
ven     en_src     0  {vdd_core}
ren     en_src     en     1k
vboost  boost_src  0  {boost*vdd_core}
rboost  boost_src  boost  1k

* A test current from X into the Mz-Cc node returns through the nulling
* resistance alone at 10 Hz, where Cc is open, so v(zc, x) is that
* resistance for either Mz or a fixed resistor in its place.
itest  xdut.xcore.xbuffer.x  xdut.xcore.xbuffer.zc  dc 0 ac 1

.control
op
let gm5_us = @n.xdut.xcore.xbuffer.xm5.nsg13_hv_nmos[gm] * 1e6
let id5_ua = @n.xdut.xcore.xbuffer.xm5.nsg13_hv_nmos[ids] * 1e6
print gm5_us id5_ua
ac lin 1 10 10
let rz_kohm = mag(v(xdut.xcore.xbuffer.zc) - v(xdut.xcore.xbuffer.x)) / 1e3
let rz_gm5 = rz_kohm * op1.gm5_us * 1e-3
print rz_kohm rz_gm5
.endc

.end
