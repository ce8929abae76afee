* Illico-DAC whole function: wakes through the sequencer and a code sequence

.param bias_scale=1
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/wake_seq_cosim.inc
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Sequencer, 4 MHz, boost of 2, then of 0 and 1
* ==========================================================================

* Wakes with a boost of 2: 1.01 us to code 128 and 70.01 us to code 255
* with the request 10 ns after a rising clock edge, 52.24 us to code 255
* and 61.24 us to code 128 with it 10 ns before one, which gives the
* shortest boost. Then a boost of 0 (79.24 us to code 255, 88.01 us to
* code 128) and of 1 (97.24 us to code 128, 106.01 us to code 255), so
* that READY's minimum count is judged where it binds. boost_cycles only
* changes while the request is low.
vclk    clk     0  pulse(0 {vdd_core} 0 2n 2n 123n 250n)
vrst    rst_n   0  pwl(0 0 200n 0 202n {vdd_core})
vreq    en_req  0  pwl(0 0 1.01u 0 1.012u {vdd_core} 49u {vdd_core} 49.002u 0
+                      52.24u 0 52.242u {vdd_core} 58u {vdd_core} 58.002u 0
+                      61.24u 0 61.242u {vdd_core} 67u {vdd_core} 67.002u 0
+                      70.01u 0 70.012u {vdd_core} 76u {vdd_core} 76.002u 0
+                      79.24u 0 79.242u {vdd_core} 85u {vdd_core} 85.002u 0
+                      88.01u 0 88.012u {vdd_core} 94u {vdd_core} 94.002u 0
+                      97.24u 0 97.242u {vdd_core} 103u {vdd_core} 103.002u 0
+                      106.01u 0 106.012u {vdd_core})
vbc0    bc0     0  pwl(0 0 94.5u 0 94.502u {vdd_core})
vbc1    bc1     0  pwl(0 {vdd_core} 76.5u {vdd_core} 76.502u 0)
xseq    clk rst_n en_req bc0 bc1 0 0 en boost ready  wake_seq_cosim

* The core's bias source follows the request over about 100 ns
rbias_on  en_req    bias_ramp  25k
cbias_on  bias_ramp 0          1p
bbias_on  bias_on   0  v = v(bias_ramp)/{vdd_core}

* ==========================================================================
* Codes at DVDD levels, 2 ns edges, through 1 kOhm
* ==========================================================================

acodes  [c0 c1 c2 c3 c4 c5 c6 c7]  code_source
.model code_source d_source(input_file="$ROOT/tests/cases/function_codes.txt")
adrive  [c0 c1 c2 c3 c4 c5 c6 c7]  [bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7]  code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={vdd_core} t_rise=2n t_fall=2n)
.include $ROOT/benches/code_probe.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(code) v(clk) v(en_req) v(boost) v(ready)
tran 2n 112u 0 10n
wrdata function.txt v(vout) v(code) v(clk) v(en_req) v(boost) v(ready)
.endc

.end
