* Illico-DAC transfer over all 256 codes

.param bias_scale=1
.include $ROOT/benches/fixture.inc
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd_pin vrefh_pin vrefl_pin ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Codes in Gray order from one swept source
* ==========================================================================

* The index is swept in quarter steps. Code n is held at index n, and its
* Gray successor is applied from n + 0.5, so each step flips one level
* shifter from the previous operating point. The bits follow the DVDD pin,
* which rises between codes (below).
vindex  index  0  0
bbit0  bit0  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/1) - 2*floor((v(index)+0.5)/2))
+                 - (floor((v(index)+0.5)/2) - 2*floor((v(index)+0.5)/4)))
bbit1  bit1  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/2) - 2*floor((v(index)+0.5)/4))
+                 - (floor((v(index)+0.5)/4) - 2*floor((v(index)+0.5)/8)))
bbit2  bit2  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/4) - 2*floor((v(index)+0.5)/8))
+                 - (floor((v(index)+0.5)/8) - 2*floor((v(index)+0.5)/16)))
bbit3  bit3  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/8) - 2*floor((v(index)+0.5)/16))
+                 - (floor((v(index)+0.5)/16) - 2*floor((v(index)+0.5)/32)))
bbit4  bit4  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/16) - 2*floor((v(index)+0.5)/32))
+                 - (floor((v(index)+0.5)/32) - 2*floor((v(index)+0.5)/64)))
bbit5  bit5  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/32) - 2*floor((v(index)+0.5)/64))
+                 - (floor((v(index)+0.5)/64) - 2*floor((v(index)+0.5)/128)))
bbit6  bit6  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/64) - 2*floor((v(index)+0.5)/128))
+                 - (floor((v(index)+0.5)/128) - 2*floor((v(index)+0.5)/256)))
bbit7  bit7  0  v = v(dvdd_pin)*abs((floor((v(index)+0.5)/128) - 2*floor((v(index)+0.5)/256))
+                 - (floor((v(index)+0.5)/256) - 2*floor((v(index)+0.5)/512)))
.include $ROOT/benches/code_probe.inc

* ==========================================================================
* Supplies and references between two codes
* ==========================================================================

* At the nominal DVDD a level shifter has hysteresis, and Newton's method
* from the previous code does not cross its fold. A flip under the full
* reference span also moves the ladder and the buffer within one solution,
* which fails as well. So each quarter step does one thing. At n + 0.25
* DVDD is raised by 1.4 V (the hysteresis is gone from about 1.8 V at slow)
* and VREFH and VREFL meet at mid-scale, at n + 0.5 the next code is
* applied, at n + 0.75 both are half way back, and at n + 1 both are at
* their own levels. Only whole indices are reported.
*
* The phase is a step function of the index, as the bits are. With a slope,
* Newton's first iterate extrapolates DVDD and the references past their
* levels at the corners of a ramp, and the flip that follows fails.
bphase  phase  0  v = (4*(v(index) - floor(v(index))) > 0.5) - 0.5*(4*(v(index) - floor(v(index))) > 2.5)
bdvdd_lift   dvdd_pin   dvdd   v = 1.4*v(phase)
bvrefh_mid   vrefh_pin  vrefh  v = -0.5*v(phase)*(v(vrefh_src) - v(vrefl_src))
bvrefl_mid   vrefl_pin  vrefl  v =  0.5*v(phase)*(v(vrefh_src) - v(vrefl_src))

* Enabled, boost off
vbias_on  bias_on    0      1
ben       en_src     0      v = v(dvdd_pin)
ren       en_src     en     1k
vboost    boost_src  0      0
rboost    boost_src  boost  1k

* A 1 TOhm shunt on every node keeps the ladder's nodes out of singular
* steps (3.6 pA at most, 1e-7 LSB). The first code is an operating point
* from ngspice's initial guesses, whose gmin steps need up to 500
* iterations at some samples.
.option rshunt=1e12 klu itl1=500 itl2=500

.control
set wr_singlescale
set wr_vecnames
save v(index) v(code) v(vout) v(avdd) v(dvdd_pin) v(en) v(boost)
+    v(xdut.xcore.code0) v(xdut.xcore.code1) v(xdut.xcore.code2) v(xdut.xcore.code3)
+    v(xdut.xcore.code4) v(xdut.xcore.code5) v(xdut.xcore.code6) v(xdut.xcore.code7)
+    v(xdut.xcore.code0_n) v(xdut.xcore.code1_n) v(xdut.xcore.code2_n) v(xdut.xcore.code3_n)
+    v(xdut.xcore.code4_n) v(xdut.xcore.code5_n) v(xdut.xcore.code6_n) v(xdut.xcore.code7_n)
+    v(xdut.xcore.enable) v(xdut.xcore.enable_n) v(xdut.xcore.boost_a) v(xdut.xcore.boost_a_n)
dc vindex 0 255 0.25
wrdata linearity.txt v(index) v(code) v(vout) v(avdd) v(dvdd_pin) v(en) v(boost)
+    v(xdut.xcore.code0) v(xdut.xcore.code1) v(xdut.xcore.code2) v(xdut.xcore.code3)
+    v(xdut.xcore.code4) v(xdut.xcore.code5) v(xdut.xcore.code6) v(xdut.xcore.code7)
+    v(xdut.xcore.code0_n) v(xdut.xcore.code1_n) v(xdut.xcore.code2_n) v(xdut.xcore.code3_n)
+    v(xdut.xcore.code4_n) v(xdut.xcore.code5_n) v(xdut.xcore.code6_n) v(xdut.xcore.code7_n)
+    v(xdut.xcore.enable) v(xdut.xcore.enable_n) v(xdut.xcore.boost_a) v(xdut.xcore.boost_a_n)
.endc

.end
