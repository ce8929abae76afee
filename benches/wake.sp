* Illico-DAC wake from power-down through the sequencer

.param bias_scale=1
.param t_request=1.01u
.param boost_cycles=2
.param code=128
.param bias_tau=25n
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/wake_seq_cosim.inc
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Sequencer: 4 MHz clock, request 10 ns after a rising edge, boost of 2
* ==========================================================================

vclk    clk     0  pulse(0 {vdd_core} 0 2n 2n 123n 250n)
vrst    rst_n   0  pwl(0 0 200n 0 202n {vdd_core})
vreq    en_req  0  pwl(0 0 {t_request} 0 {t_request+2n} {vdd_core})
* boost_cycles 0 to 3 on its two low bits
vbc0    bc0     0  {vdd_core*(boost_cycles-2*floor(boost_cycles/2))}
vbc1    bc1     0  {vdd_core*floor(boost_cycles/2)}
xseq    clk rst_n en_req bc0 bc1 0 0 en boost ready  wake_seq_cosim

* The core's bias source follows the request with the time constant
* bias_tau, 25 ns unless a record sweeps it
rbias_on  en_req   bias_ramp  25k
cbias_on  bias_ramp 0         {bias_tau/25k}
bbias_on  bias_on  0  v = v(bias_ramp)/{vdd_core}

* Code 128 unless the code parameter is given
.include $ROOT/benches/code_static.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk) v(en_req) v(boost) v(ready) i(vavdd) i(vdvdd) i(vibias)
tran 2n 16.2u 0 5n
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
let i_ibias = i(vibias)
wrdata wake.txt v(vout) v(clk) v(en_req) v(boost) v(ready) i_avdd i_dvdd i_ibias
.endc

.end
