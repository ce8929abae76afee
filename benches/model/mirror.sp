* Illico-DAC model bench: the mirror's diode alone

* The diode's devices from the netlist, with a source on its gate
.include diode.inc

* Up to 1.5 V, above the diode's voltage at the boosted tail current at
* every corner
.control
set wr_singlescale
set wr_vecnames
dc vgate 0 1.5 2m
let i_diode = -i(vgate)
wrdata mirror.txt i_diode
.endc

.end
