* Illico-DAC supply sequencing: DVDD absent, DVDD falling, both power-up orders

.param case=1
.include $ROOT/cells/illico_dac.spice

xdut  avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout  illico_dac

* ==========================================================================
* Cases
* 1  DVDD at 0, AVDD ramped in 10 us and held 30 us
* 2  both up, a wake to code 128, then DVDD falls in 1 us with EN and BOOST
*    high and the core's bias source going down with it
* 3  AVDD ramped in 10 us, then DVDD in 2 us, code 0xA5 with EN low
* 4  DVDD ramped in 2 us, then AVDD in 10 us, code 0x5A with EN low
* ==========================================================================

.param avdd_on   = {case == 4 ? 5u : 1u}
.param avdd_ramp = {case == 2 ? 2u : 10u}
.param dvdd_on   = {case == 3 ? 16u : 1u}
.param dvdd_ramp = 2u
.param dvdd_up   = {case == 1 ? 0 : vdd_core}
.param dvdd_off  = {case == 2 ? 15u : 100u}
.param en_on     = {case == 2 ? 5u : 100u}
.param boost_off = {case == 2 ? 100u : 0}
.param code      = {case == 2 ? 128 : case == 3 ? 165 : case == 4 ? 90 : 0}

vcase  case_id  0  {case}

* Supplies and the event each case is judged from
vavdd  avdd  0  pwl(0 0 {avdd_on} 0 {avdd_on+avdd_ramp} {vdd})
vdvdd  dvdd  0  pwl(0 0 {dvdd_on} 0 {dvdd_on+dvdd_ramp} {dvdd_up} {dvdd_off} {dvdd_up} {dvdd_off+1u} 0)
.param t_event = {case == 1 ? avdd_on+avdd_ramp : case == 2 ? dvdd_off : case == 3 ? dvdd_on+dvdd_ramp : avdd_on+avdd_ramp}
vevent event  0  {t_event}

* References through the bench sources' 10 Ohm
vrefh_src  vrefh_src  0  1.7
rrefh      vrefh_src  vrefh  10
vrefl_src  vrefl_src  0  0.2
rrefl      vrefl_src  vrefl  10

* ==========================================================================
* Core outputs
* The core's drivers sit on DVDD, so every input follows DVDD down when the
* core domain is switched off. EN and BOOST rise with 2 ns edges at en_on.
* ==========================================================================

.param edge = 2n
ben_src     en_src     0  v = v(dvdd)*min(max((time - {en_on})/{edge}, 0), 1)
bboost_src  boost_src  0  v = v(en_src)*(time < {en_on + boost_off} ? 1 : 0)
ren         en_src     en     1k
rboost      boost_src  boost  1k
bbit0  bit0  0  v = v(dvdd)*({floor(code/1)   - 2*floor(code/2)})
bbit1  bit1  0  v = v(dvdd)*({floor(code/2)   - 2*floor(code/4)})
bbit2  bit2  0  v = v(dvdd)*({floor(code/4)   - 2*floor(code/8)})
bbit3  bit3  0  v = v(dvdd)*({floor(code/8)   - 2*floor(code/16)})
bbit4  bit4  0  v = v(dvdd)*({floor(code/16)  - 2*floor(code/32)})
bbit5  bit5  0  v = v(dvdd)*({floor(code/32)  - 2*floor(code/64)})
bbit6  bit6  0  v = v(dvdd)*({floor(code/64)  - 2*floor(code/128)})
bbit7  bit7  0  v = v(dvdd)*({floor(code/128) - 2*floor(code/256)})
rbit0  bit0  d0  1k
rbit1  bit1  d1  1k
rbit2  bit2  d2  1k
rbit3  bit3  d3  1k
rbit4  bit4  d4  1k
rbit5  bit5  d5  1k
rbit6  bit6  d6  1k
rbit7  bit7  d7  1k

* The core's bias source follows EN with 25 ns, on a copy of AVDD
rbias_on   en_src     bias_ramp  25k
cbias_on   bias_ramp  0          1p
bbias_on   bias_on    0  v = v(bias_ramp)/{vdd_core}
bbias_sup  avdd_bias  0  v = v(avdd)
bbias_src  avdd_bias  ibias_node  i = 5u*v(bias_on)*(1 - exp(-max(v(avdd_bias, ibias_node), 0)/0.1))
rbias_out  avdd_bias  ibias_node  10meg
vibias     ibias_node ibias  0

* Load
rload  vout  0  50k
cload  vout  0  20p

.control
set wr_singlescale
set wr_vecnames
save v(case_id) v(event) v(avdd) v(dvdd) v(vout) i(vavdd) i(vdvdd) i(vibias) i(vrefh_src) i(vrefl_src)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(en) v(boost)
+ v(xdut.xcore.code0) v(xdut.xcore.code1) v(xdut.xcore.code2) v(xdut.xcore.code3)
+ v(xdut.xcore.code4) v(xdut.xcore.code5) v(xdut.xcore.code6) v(xdut.xcore.code7)
+ v(xdut.xcore.enable) v(xdut.xcore.boost_a) v(xdut.xcore.vdac) v(xdut.xcore.dvdd_off)
tran 5n 40u 0 20n
let i_avdd = -i(vavdd)
let i_dvdd = -i(vdvdd)
let i_ibias = i(vibias)
let i_reference = abs(i(vrefh_src)) + abs(i(vrefl_src))
wrdata supplies.txt v(case_id) v(event) v(avdd) v(dvdd) v(vout) i_avdd i_dvdd i_ibias i_reference
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(en) v(boost)
+ v(xdut.xcore.code0) v(xdut.xcore.code1) v(xdut.xcore.code2) v(xdut.xcore.code3)
+ v(xdut.xcore.code4) v(xdut.xcore.code5) v(xdut.xcore.code6) v(xdut.xcore.code7)
+ v(xdut.xcore.enable) v(xdut.xcore.boost_a) v(xdut.xcore.vdac) v(xdut.xcore.dvdd_off)
.endc

.end
