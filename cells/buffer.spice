* ----------------------------------------------------------------------------
* buffer.spice : two-stage Miller buffer with replica-tracked nulling MOS
* ----------------------------------------------------------------------------

.subckt buffer inp inn out pb pbb en enb pre5 pre6 pre7 preb avdd avss

* ------------------------------------------------------------ input stage --
xtail  tail pb    avdd avdd sg13_hv_pmos w=36u  l=1u   ng=4   $ 2 units of pb, 10 uA; VSD >= 0.3 V at code 255, slow
xtailb tail pbb   avdd avdd sg13_hv_pmos w=3.6u l=1u   ng=1   $ 5 uA while boosted, so code 255 slews within 0.8 us at ss, 85 C
xm1    x    inp   s1   avdd sg13_hv_pmos w=40u  l=1u   ng=4   $ weak inversion for headroom at 1.7 V; 40 um^2 for offset
xm2    d2   inn   s2   avdd sg13_hv_pmos w=40u  l=1u   ng=4   $ matches xm1
* The pair's n-well sits on AVDD. At code 0 the body effect lifts the tail
* by about 0.3 V, so M2 keeps its drain headroom above the mirror's VGS at
* sf, 85 C. With the well on the tail the boosted tail moved the output by
* 1 LSB there, and the loop gain fell to 53 dB.
xrs1   tail s1    avss rppd  w=1u   l=12u                       $ about 3.3 kOhm of degeneration sets GBW near 1.8 MHz
xrs2   tail s2    avss rppd  w=1u   l=12u                       $ matches xrs1
xm3    d2   d2    avss avss sg13_hv_nmos w=14u  l=3u   ng=2   $ 42 um^2, overdrive 0.16 V at 5 uA
xm4    x    d2    avss avss sg13_hv_nmos w=14u  l=3u   ng=2   $ matches xm3

* ----------------------------------------------------------- output stage --
xm5    out  x     avss avss sg13_hv_nmos w=320u l=1u   ng=20  $ VDsat low enough for 60 dB loop gain at code 0, fast, boosted
xmp    out  pb    avdd avdd sg13_hv_pmos w=216u l=1u   ng=24  $ 12 units of pb, 60 uA; off leakage about 3 nA at ff, 85 C
xmpb   out  pbb   avdd avdd sg13_hv_pmos w=45u  l=1u   ng=5   $ 62.5 uA: (CL + Cc)/Cc x 15 uA + 34 uA of load + M5's least

* ----------------------------------------------------------- compensation --
xcc    zc   out   cap_cmim w=58u l=58u                          $ Cc 5 pF
xmz    zc   zg    x    avss sg13_hv_nmos w=8u   l=1u   ng=4   $ triode at VDS = 0; Rz = 3.0/gm2 at code 255, tt; Mr1's finger

* ---------------------------------------------------------- replica stack --
* Mz's gate sits one VGS(Mr1) above a copy of V(X), so Rz follows 1/gm2
* while the bias ramps and during the boost. Mr2 has M5's current density
* at code 255, where the load leaves M5 the least current.
xmrp   zg   pb    avdd avdd sg13_hv_pmos w=18u  l=1u   ng=2   $ 1 unit of pb, 5 uA
xmrpb  zg   pbb   avdd avdd sg13_hv_pmos w=3.6u l=1u   ng=1   $ 5 uA, the replica's x2 as the output stage's
xmr1   zg   zg    xr   avss sg13_hv_nmos w=2u   l=1u   ng=1   $ same L and body bias as Mz
xmr2   xr   xr    avss avss sg13_hv_nmos w=64u  l=1u   ng=4   $ 4 of M5's fingers at 5 uA, near M5's density at code 255

* ------------------------------------------------------------- power-down --
xcx    x    enb   avss avss sg13_hv_nmos w=1u   l=0.6u ng=1   $ holds M5 off, so the output floats
xcz    zc   enb   avss avss sg13_hv_nmos w=1u   l=0.6u ng=1   $ defines the Mz-Cc node
xcg    zg   enb   avss avss sg13_hv_nmos w=1u   l=0.6u ng=1   $ holds Mz off
xcp    pb   en    avdd avdd sg13_hv_pmos w=2u   l=0.5u ng=1   $ local pull-up at the wide output PMOS

* ---------------------------------------------------------- start charge --
* Cc starts empty, and below mid-scale the output overshot by up to 94 LSB
* while VOUT dragged X up to M5's threshold. At EN the plates of the low top
* bits step from AVSS to AVDD and lift zc by about 80 mV a unit, so that X
* reaches its settled level as VOUT reaches the code. The base plate steps at
* every code and makes up for X's lag behind VOUT that the plates' own load
* causes. Sized at slow, where AVDD is lowest and X's level highest; the
* plates end at AVDD, so larger ones cost supply rejection at 100 kHz.
xcp5   zc   pre5  cap_cmim w=10u l=10u                           $ 1 unit, 0.15 pF
xcp6a  zc   pre6  cap_cmim w=10u l=10u                           $ 2 units
xcp6b  zc   pre6  cap_cmim w=10u l=10u
xcp7a  zc   pre7  cap_cmim w=10u l=10u                           $ 4 units
xcp7b  zc   pre7  cap_cmim w=10u l=10u
xcp7c  zc   pre7  cap_cmim w=10u l=10u
xcp7d  zc   pre7  cap_cmim w=10u l=10u
xcpb   zc   preb  cap_cmim w=12u l=12u                           $ base, 0.21 pF

.ends buffer
