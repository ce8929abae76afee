* Illico-DAC model bench: the replica's diode stack alone

* The stack's devices from the netlist, with a source on zg
.include diode.inc

* Down from 2.5 V, above zg at the boosted source current at every corner,
* because at 0 V the node between the diodes floats and its operating
* point does not converge
.control
set wr_singlescale
set wr_vecnames
dc vgate 2.5 0 -5m
let i_diode = -i(vgate)
wrdata replica.txt i_diode
.endc

.end
