* Illico-DAC model bench: the compensation capacitor as drawn

.param cc_w=58u cc_l=58u

vtest  plate  0  dc 0 ac 1
xcc    plate  0  cap_cmim w={cc_w} l={cc_l}

.control
ac lin 1 1meg 1meg
let cc = real(imag(-i(vtest))/(2*pi*frequency))
print cc
.endc

.end
