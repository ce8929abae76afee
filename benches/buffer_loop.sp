* Buffer alone as a follower: loop gain by double injection at its inverting input

.param vin=0.95
.include $ROOT/cells/bias.spice
.include $ROOT/cells/buffer.spice

* ==========================================================================
* Supplies, bias and enables
* ==========================================================================

vavdd      avdd      0       {vdd}

* 5 uA from the bench into the bias cell's IBIAS diode, 10 MOhm to AVDD
ibias_src  avdd      ibias   5u
rbias_out  avdd      ibias   10meg

* EN and ENB at AVDD levels through 1 kOhm, boost off
ven        en_src    0       {vdd}
ren        en_src    en      1k
venb       enb_src   0       0
renb       enb_src   enb     1k
vboost     boost_src 0       0
rboost     boost_src boost   1k
vboostb    boostb_src 0      {vdd}
rboostb    boostb_src boostb 1k

xbias  ibias en enb boost boostb pb pbb avdd 0  bias

* ==========================================================================
* Device under test, input through the ladder's 25 kOhm, loop opened at INN
* ==========================================================================

vin_src    in_src    0       {vin}
rin        in_src    inp     25k
* Cc's start-charge plates sit at AVDD while EN is high
xdut       inp fb out pb pbb en enb avdd avdd avdd avdd avdd 0  buffer

vinject    fb        out     dc 0 ac 1
iinject    0         out     dc 0 ac 0

rload      out       0       50k
cload      out       0       20p

* ==========================================================================
* Analysis
* ==========================================================================

.control
set wr_singlescale
set wr_vecnames
op
let vout_dc_v = v(out)
print vout_dc_v
ac dec 20 10 1g
let tv = -v(out)/v(fb)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 1g
let ib = -i(vinject)
let ti = (1 - ib)/ib
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.txt tv_re tv_im ti_re ti_im
.endc

.end
