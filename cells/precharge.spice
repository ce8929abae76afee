* ----------------------------------------------------------------------------
* precharge.spice : drive of Cc's start charge from the top bits
* ----------------------------------------------------------------------------

* In power-down each plate whose bit is low sits at AVSS, and every other
* plate at AVDD. EN lifts them all to AVDD, so only the low bits' plates
* step and push their share of charge onto zc, while xcz has just let go of
* it. A code change while EN is high moves no plate.

.subckt precharge code5_n code6_n code7_n enable_n pre5 pre6 pre7 preb avdd avss

xbit5  code5_n  enable_n  pre5  avdd avss  precharge_nand
xbit6  code6_n  enable_n  pre6  avdd avss  precharge_nand
xbit7  code7_n  enable_n  pre7  avdd avss  precharge_nand

* Base plate, stepped at every code
xpb    preb  enable_n  avdd  avdd  sg13_hv_pmos  w=2u  l=1u     $ lifts its 0.2 pF within 10 ns, long before VOUT moves
xnb    preb  enable_n  avss  avss  sg13_hv_nmos  w=1u  l=1u     $ 1 um long for the power-down leakage

* Estimated wire loads inside the drive; the route to the buffer is in the top
cwire_pre5  pre5  avss  5f
cwire_pre6  pre6  avss  5f
cwire_pre7  pre7  avss  5f
cwire_preb  preb  avss  5f

.ends precharge

* ----------------------------------------------------------------------------
* NAND of a bit's complement and EN's complement
* ----------------------------------------------------------------------------

.subckt precharge_nand bit_n enable_n out avdd avss
xpa    out   bit_n     avdd  avdd  sg13_hv_pmos  w=2u  l=1u     $ lifts bit 7's 0.7 pF within about 20 ns
xpe    out   enable_n  avdd  avdd  sg13_hv_pmos  w=2u  l=1u     $ the same, for the step at EN, 4 to 14 ns after EN at tt
xna    out   bit_n     mid   avss  sg13_hv_nmos  w=1u  l=1u     $ 1 um long for the power-down leakage
xne    mid   enable_n  avss  avss  sg13_hv_nmos  w=1u  l=1u     $ as xna; the stack only holds the plate in power-down
.ends precharge_nand
