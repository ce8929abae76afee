* Illico-DAC gate stress over a wake, a full-scale step and power-down

.param bias_scale=1
.include $ROOT/benches/fixture.inc
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Code 255 from the start, 0 at 7 us, 255 again at 12 us
* ==========================================================================

vbit0  bit0  0  pwl(0 {vdd_core} 7u {vdd_core} 7.002u 0 12u 0 12.002u {vdd_core})
* The other bits follow bit0, because the run holds codes 0 and 255 only
vbit1  bit1  bit0  0
vbit2  bit2  bit0  0
vbit3  bit3  bit0  0
vbit4  bit4  bit0  0
vbit5  bit5  bit0  0
vbit6  bit6  bit0  0
vbit7  bit7  bit0  0
.include $ROOT/benches/code_probe.inc

* ==========================================================================
* Enabled from 1 us to 17 us with a 0.75 us boost
* ==========================================================================

ven     en_src     0  pwl(0 0 1u 0 1.002u {vdd_core} 17u {vdd_core} 17.002u 0)
ren     en_src     en     1k
vboost  boost_src  0  pwl(0 0 1u 0 1.002u {vdd_core} 1.75u {vdd_core} 1.752u 0)
rboost  boost_src  boost  1k

* The core's bias source follows the request over 100 ns
vbias_on  bias_on  0  pwl(0 0 1u 0 1.1u 1 17u 1 17.1u 0)

* ==========================================================================
* 29 us run, the last 12 us powered down so that VOUT decays
* ==========================================================================

* The raw file keeps the simulator's own time points. A linearized grid of
* 40 ns would step over the undershoot at a level shifter's n2 when its input
* falls, about 0.4 V below AVSS for less than 2 ns. Eight digits still
* resolve 1 ps at 29 us and keep the file near 50 MB.
.control
tran 50n 29u 0 50n
listing expand > listing.txt
set filetype=ascii
set rawfileprec=8
write stress.raw
.endc

.end
