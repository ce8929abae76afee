* Illico-DAC model bench: one net's devices and wiring alone, in AC

.param level=0

* The devices and capacitors on the net from the netlist, the net's own
* source at the level, and a source on every other net
.include devices.inc
.include levels.inc

* Each group of the other nets returns its current through one source
vsense_ground  sense_ground  0  0
vsense_out     sense_out     0  0
vsense_tail    sense_tail    0  0
vsense_own     sense_own     0  0

.control
ac lin 1 1meg 1meg
let c_total  = real(imag(-i(vnet))/(2*pi*frequency))
let c_ground = real(imag(i(vsense_ground))/(2*pi*frequency))
let c_out    = real(imag(i(vsense_out))/(2*pi*frequency))
let c_tail   = real(imag(i(vsense_tail))/(2*pi*frequency))
let c_own    = real(imag(i(vsense_own))/(2*pi*frequency))
print c_total c_ground c_out c_tail c_own
.endc

.end
