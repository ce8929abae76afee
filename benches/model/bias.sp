* Illico-DAC model bench: bias and boost turn-on on EN and BOOST, boost release

* ==========================================================================
* Supplies apart, so that each rail's sense copy draws from its own
* ==========================================================================

vavdd      avdd       0  {vdd}
vbuffer    avdd_buf   0  {vdd}
vshift     avdd_ls    0  {vdd}
vdvdd      dvdd       0  {vdd_core}
vbias_sup  avdd_bias  0  {vdd}
vsense     avdd_sense 0  {vdd}

* ==========================================================================
* EN and BOOST rise together at 0.1 us, as from the sequencer, and BOOST
* falls at 1.1 us. The run lasts 40 us past the fall, so that the slow
* release passes 90% inside it.
* ==========================================================================

ven_src    en_src     0  pwl(0 0 100n 0 102n {vdd_core})
ren        en_src     en     1k
vboost_src boost_src  0  pwl(0 0 100.4n 0 102.4n {vdd_core} 1.1u {vdd_core} 1.102u 0)
rboost     boost_src  boost  1k
* DVDD is up, so the detector's output is low
vdvdd_off  dvdd_off  0  0
xshift_en     en     enable  enable_n   dvdd dvdd_off avdd_ls 0  level_shifter
xshift_boost  boost  boost_a boost_a_n  dvdd dvdd_off avdd_ls 0  level_shifter

* The core's bias source follows EN with 25 ns, as in the wake bench
rbias_on   en_src     bias_ramp  25k
cbias_on   bias_ramp  0          1p
bbias_on   bias_on    0  v = v(bias_ramp)/{vdd_core}
bbias_src  avdd_bias  ibias_node  i = 5u*v(bias_on)*(1 - exp(-max(v(avdd_bias, ibias_node), 0)/0.1))
rbias_out  avdd_bias  ibias_node  10meg
vibias     ibias_node ibias       0

* ==========================================================================
* Bias block loaded by the buffer as a mid-scale follower
* ==========================================================================

xbias  ibias enable enable_n boost_a boost_a_n pb pbb avdd 0  bias
cwire_pb  pb  0  40f
cwire_pbb pbb 0  40f
vin    vin_src  0    0.95
rin    vin_src  inp  25k
xbuf   inp out out pb pbb enable enable_n pre5 pre6 pre7 preb avdd_buf 0  buffer

* The plates' drive at code 128, whose low bits 5 and 6 step at EN
vcode5_n  code5_n  0  {vdd}
vcode6_n  code6_n  0  {vdd}
vcode7_n  code7_n  0  0
xpre   code5_n code6_n code7_n enable_n pre5 pre6 pre7 preb avdd_buf 0  precharge
rload  out   0    50k
cload  out   0    20p

* One PMOS finger on each rail, as the buffer's mirrors have, into a fixed
* drain. Their currents are what the buffer's branches see of each rail.
xsense_pb   sense_pb   pb   avdd_sense avdd_sense sg13_hv_pmos w=9u l=1u ng=1
xsense_pbb  sense_pbb  pbb  avdd_sense avdd_sense sg13_hv_pmos w=9u l=1u ng=1
vsense_pb   sense_pb   0    1.5
vsense_pbb  sense_pbb  0    1.5

* ==========================================================================
* Turn-on in steps of 0.25 ns, for the rails and the buffer's tail and zg, then
* the whole run for the release
* ==========================================================================

.control
set wr_singlescale
set wr_vecnames
tran 0.25n 1.1u 0 0.25n
let i_pin = i(vibias)
let i_main = i(vsense_pb)
let i_boost = i(vsense_pbb)
wrdata bias_on.txt v(en) v(boost) i_pin i_main i_boost v(out) v(xbuf.tail) v(xbuf.zg)
tran 1n 41.1u 0 5n
let i_boost = i(vsense_pbb)
wrdata bias.txt v(en) v(boost) i_boost
.endc

.end
