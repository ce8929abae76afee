* Illico-DAC model bench: buffer currents, loop gain and nodes at one input level

.param boost_on=0 v_in=0.95
.include $ROOT/benches/model/bias_drive.inc

* ==========================================================================
* Buffer from the ladder's 25 kOhm, loop opened between OUT and INN
* ==========================================================================

vin      vin_src  0    {v_in}
rin      vin_src  inp  25k
xbuf     inp fb out pb pbb enable enable_n pre pre pre pre avdd_buf 0  buffer

* With EN high the precharge cell holds every plate at AVDD
vpre     pre   0    {vdd}
vinject  fb    out  dc 0 ac 1
iinject  0     out  dc 0 ac 0
rload    out   0    50k
cload    out   0    20p

* ==========================================================================
* Operating point, loop gain, then the output stage overloaded
* ==========================================================================

.control
set wr_singlescale
set wr_vecnames
op
let v_out = v(out)
let v_inp = v(inp)
let v_x = v(xbuf.x)
let i_buffer = -i(vbuffer)
let i_bias = -i(vavdd)
let i_pin = i(vibias)
let v_pin = v(ibias)
let v_tail = v(xbuf.tail)
let v_zc = v(xbuf.zc)
let v_zg = v(xbuf.zg)
let v_pb = v(pb)
let v_pbb = v(pbb)
print v_out v_inp v_x i_buffer i_bias i_pin v_pin v_tail v_zc v_zg v_pb v_pbb
* A load that would take the buffer's whole current at 1.2 V, more than
* the PMOS source gives, so the output sits near 1 V with the source
* saturated
let r_heavy = 1.2/i_buffer
print r_heavy
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg
let ib = -i(vinject)
let ti = (1 - ib)/ib
let ti_re = real(ti)
let ti_im = imag(ti)
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 10 100meg
let ti_re = ac1.ti_re
let ti_im = ac1.ti_im
let tv = -v(out)/v(fb)
let tv_re = real(tv)
let tv_im = imag(tv)
let out_re = real(v(out))
let out_im = imag(v(out))
let x_re = real(v(xbuf.x))
let x_im = imag(v(xbuf.x))
let zc_re = real(v(xbuf.zc))
let zc_im = imag(v(xbuf.zc))
let fb_re = real(v(fb))
let fb_im = imag(v(fb))
let inp_re = real(v(inp))
let inp_im = imag(v(inp))
let tail_re = real(v(xbuf.tail))
let tail_im = imag(v(xbuf.tail))
let inject_re = real(i(vinject))
let inject_im = imag(i(vinject))
wrdata buffer_ac.txt tv_re tv_im ti_re ti_im out_re out_im x_re x_im zc_re zc_im tail_re tail_im fb_re fb_im inp_re inp_im inject_re inject_im
* With the input at the top the NMOS is off, so the source's whole current
* flows into the heavy load
alter rload = $&op1.r_heavy
alter vin dc = 1.7
op
let v_heavy = v(out)
print v_heavy
.endc

.end
