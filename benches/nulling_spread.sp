* Illico-DAC nulling resistance against the second stage's gm over the bias ramp and the boost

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

* ==========================================================================
* Probes at nets only, so that the bench runs on the extraction
* ==========================================================================

* VOUT is shorted to ground for AC alone, which opens the loop and leaves
* M5's drain current in the probe. A test current into the Mz-Cc node
* returns through the nulling resistance into X at 10 Hz, where Cc is open,
* so v(zc, x) is that resistance and i(vshort) / v(x) is gm5.
vshort   vout      vout_ac  0
cshort   vout_ac   0        1
iinject  0  xdut.xcore.xbuffer.zc  dc 0 ac 1

* ==========================================================================
* Bias ramp at 20% to 100%, then boosted at full bias
* ==========================================================================

.control
set num_threads=1
foreach boost_level 0 1
  foreach scale 0.2 0.3 0.5 0.75 1
    if $boost_level < 0.5 | $scale > 0.99
      * Old plots are dropped, so that a failed analysis leaves its point
      * unprinted rather than printing the one before.
      destroy all
      alterparam bias_scale = $scale
      alterparam boost = $boost_level
      reset
      op
      let vout_dc_v = v(vout)
      echo nulling_point bias_scale=$scale boost=$boost_level
      print vout_dc_v
      ac lin 1 10 10
      let rz_kohm = mag(v(xdut.xcore.xbuffer.zc) - v(xdut.xcore.xbuffer.x)) / 1e3
      let gm5_us = mag(i(vshort)) / mag(v(xdut.xcore.xbuffer.x)) * 1e6
      let rz_gm5 = rz_kohm * gm5_us * 1e-3
      print rz_kohm gm5_us rz_gm5
    end
  end
end
.endc

.end
