* ----------------------------------------------------------------------------
* level_shifter.spice : DVDD to AVDD level shifter
* ----------------------------------------------------------------------------

.subckt level_shifter in out outb dvdd dvdd_off avdd avss

* Pull-downs
* xn1 is driven on its source, so DVDD sees only a gate and no static path.
* Both are sized for a pull-down to pull-up ratio above 3.7 at ss, -40 C,
* AVDD 3.6 V, DVDD 1.08 V, and are 1 um long because one is always off.
xn1   n1    dvdd  in    avss  sg13_hv_nmos  w=6u    l=1u
xn2   n2    in    avss  avss  sg13_hv_nmos  w=6u    l=1u

* Default state while DVDD is absent
* The detector's output pulls n1 low, so out falls and outb rises. It is
* off in every other state, so it draws only its leakage. Its W/L is
* nearly seven times xp1's, so it also overturns a shifter latched high.
xnd   n1    dvdd_off  avss  avss  sg13_hv_nmos  w=0.5u  l=1u

* Cross-coupled pull-ups
* Narrow and 4 um long so the pull-downs win the contention
xp1   n1    n2    avdd  avdd  sg13_hv_pmos  w=0.3u  l=4u
xp2   n2    n1    avdd  avdd  sg13_hv_pmos  w=0.3u  l=4u

* Output inverters
* 1 um long, the rated length at 3.6 V and the power-down leakage length
xpo   out   n2    avdd  avdd  sg13_hv_pmos  w=1u    l=1u
xno   out   n2    avss  avss  sg13_hv_nmos  w=0.5u  l=1u
xpb   outb  n1    avdd  avdd  sg13_hv_pmos  w=1u    l=1u
xnb   outb  n1    avss  avss  sg13_hv_nmos  w=0.5u  l=1u

* Estimated wire loads
cwire_n1    n1    avss  3f
cwire_n2    n2    avss  3f

.ends level_shifter
