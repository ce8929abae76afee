* Illico-DAC model bench: ladder bit weights and output resistance

* ==========================================================================
* Ladder at AVDD code levels, references through the bench's 10 Ohm
* ==========================================================================

vavdd      avdd       0  {vdd}
vrefh_src  vrefh_src  0  1.7
rrefh      vrefh_src  vrefh  10
vrefl_src  vrefl_src  0  0.2
rrefl      vrefl_src  vrefl  10

* Each bit follows its select source (0 or 1) at AVDD level
vsel0  sel0  0  0
vsel1  sel1  0  0
vsel2  sel2  0  0
vsel3  sel3  0  0
vsel4  sel4  0  0
vsel5  sel5  0  0
vsel6  sel6  0  0
vsel7  sel7  0  0
bbit0  d0  0  v = {vdd}*v(sel0)
bbit1  d1  0  v = {vdd}*v(sel1)
bbit2  d2  0  v = {vdd}*v(sel2)
bbit3  d3  0  v = {vdd}*v(sel3)
bbit4  d4  0  v = {vdd}*v(sel4)
bbit5  d5  0  v = {vdd}*v(sel5)
bbit6  d6  0  v = {vdd}*v(sel6)
bbit7  d7  0  v = {vdd}*v(sel7)

xladder  d0 d1 d2 d3 d4 d5 d6 d7 vrefh vrefl vdac avdd 0  r2r_ladder

* The buffer's input draws no DC current; the probe draws {probe} when selected
.param probe=1u
vsel_probe  sel_probe  0  0
bprobe      vdac       0  i = {probe}*v(sel_probe)

* ==========================================================================
* Each bit alone, then the probe current out of the output at code 128
* ==========================================================================

.control
foreach bit 0 1 2 3 4 5 6 7
  alter vsel$bit dc = 1
  op
  let vd = v(vdac)
  let vh = v(vrefh)
  let vl = v(vrefl)
  echo ladder_bit $bit
  print vd vh vl
  alter vsel$bit dc = 0
end
alter vsel7 dc = 1
alter vsel_probe dc = 1
op
let vd = v(vdac)
let vh = v(vrefh)
let vl = v(vrefl)
echo ladder_load 128
print vd vh vl
.endc

.end
