* Illico-DAC model bench: the sequencer alone, for EN and BOOST to replay

.param t_request=1.01u
.param t_release=1
.param boost_cycles=2
.include $ROOT/benches/wake_seq_cosim.inc

* ==========================================================================
* As in the wake bench: 4 MHz, request 10 ns after a rising clock edge,
* dropped again at t_release
* ==========================================================================

vclk    clk     0  pulse(0 {vdd_core} 0 2n 2n 123n 250n)
vrst    rst_n   0  pwl(0 0 200n 0 202n {vdd_core})
vreq    en_req  0  pwl(0 0 {t_request} 0 {t_request+2n} {vdd_core} {t_release} {vdd_core} {t_release+2n} 0)
vbc0    bc0     0  {vdd_core*(boost_cycles-2*floor(boost_cycles/2))}
vbc1    bc1     0  {vdd_core*floor(boost_cycles/2)}
xseq    clk rst_n en_req bc0 bc1 0 0 en boost ready  wake_seq_cosim

.control
set wr_singlescale
set wr_vecnames
tran 2n 16.2u 0 5n
wrdata sequence.txt v(clk) v(en_req) v(en) v(boost) v(ready)
.endc

.end
