* Illico-DAC model bench: buffer slew on a falling input step

.param boost_on=0
.include $ROOT/benches/model/bias_drive.inc

* ==========================================================================
* Follower from 1.6 V to 0.3 V at 1 us
* ==========================================================================

* Falling, so the first stage's tail current alone charges Cc while the
* second stage's NMOS sinks the load and the PMOS source
vin      vin_src  0    pwl(0 1.6 1u 1.6 1.002u 0.3)
rin      vin_src  inp  25k
xbuf     inp out out pb pbb enable enable_n pre pre pre pre avdd_buf 0  buffer

* With EN high the precharge cell holds every plate at AVDD
vpre     pre   0    {vdd}
rload    out   0    50k
cload    out   0    20p

.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 2n
wrdata slew.txt v(out) v(inp)
.endc

.end
