* Illico-DAC model bench: bias ramp on EN and BOOST, release of the boost

* ==========================================================================
* Supplies apart, so that the bias block's AVDD current is its PMOS
* reference leg alone
* ==========================================================================

vavdd      avdd       0  {vdd}
vbuffer    avdd_buf   0  {vdd}
vshift     avdd_ls    0  {vdd}
vdvdd      dvdd       0  {vdd_core}
vbias_sup  avdd_bias  0  {vdd}

* ==========================================================================
* EN and BOOST rise together at 0.1 us, BOOST falls at 1.1 us, EN at 2.1 us
* ==========================================================================

ven_src    en_src     0  pwl(0 0 100n 0 102n {vdd_core} 2.1u {vdd_core} 2.102u 0)
ren        en_src     en     1k
vboost_src boost_src  0  pwl(0 0 100.4n 0 102.4n {vdd_core} 1.1u {vdd_core} 1.102u 0)
rboost     boost_src  boost  1k
xshift_en     en     enable  enable_n   dvdd avdd_ls 0  level_shifter
xshift_boost  boost  boost_a boost_a_n  dvdd avdd_ls 0  level_shifter

* The core's bias source follows EN over about 100 ns, as in the fixture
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
xbuf   inp out out pb pbb enable enable_n avdd_buf 0  buffer
rload  out   0    50k
cload  out   0    20p

.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 2n
let i_reference = -i(vavdd)
let i_pin = i(vibias)
wrdata bias.txt v(en) v(boost) i_reference i_pin
.endc

.end
