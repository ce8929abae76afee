* ----------------------------------------------------------------------------
* bias_drive.inc : enabled bias block feeding the buffer's pb rail
* ----------------------------------------------------------------------------

* Supplies apart, so that each block's AVDD current can be read
vavdd      avdd       0  {vdd}
vbuffer    avdd_buf   0  {vdd}
vshift     avdd_ls    0  {vdd}
vdvdd      dvdd       0  {vdd_core}
vbias_sup  avdd_bias  0  {vdd}

* Bias pin as in the DAC's fixture, source on
bbias_src  avdd_bias  ibias_node  i = 5u*(1 - exp(-max(v(avdd_bias, ibias_node), 0)/0.1))
rbias_out  avdd_bias  ibias_node  10meg
vibias     ibias_node ibias       0

* EN high, BOOST from the boost_on parameter, through the core drivers' 1 kOhm
ven_src    en_src     0  {vdd_core}
ren        en_src     en     1k
vboost_src boost_src  0  {vdd_core*boost_on}
rboost     boost_src  boost  1k
* DVDD is up, so the detector's output is low
vdvdd_off  dvdd_off  0  0
xshift_en     en     enable  enable_n   dvdd dvdd_off avdd_ls 0  level_shifter
xshift_boost  boost  boost_a boost_a_n  dvdd dvdd_off avdd_ls 0  level_shifter

xbias  ibias enable enable_n boost_a boost_a_n pb pbb avdd 0  bias
cwire_pb  pb  0  40f
cwire_pbb pbb 0  40f
