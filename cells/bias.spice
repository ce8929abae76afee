* ----------------------------------------------------------------------------
* bias.spice : current-mirror bias with enable and wake boost
* ----------------------------------------------------------------------------

.subckt bias ibias en enb boost boostb pb pbb avdd avss

* ---------------------------------------------------------- reference leg --
xen    ibias en    nb   avss sg13_hv_nmos w=2u   l=1u   ng=1   $ opens IBIAS in power-down; L >= 1 um with 3.6 V across it
xn0    nb    nb    avss avss sg13_hv_nmos w=10u  l=2u   ng=2   $ IBIAS diode, 5 uA
xn1    pb    nb    avss avss sg13_hv_nmos w=10u  l=2u   ng=2   $ 1:1 into the PMOS reference leg
xp0    pb    pb    avdd avdd sg13_hv_pmos w=18u  l=1u   ng=2   $ PMOS unit of the buffer's mirrors, 5 uA, never boosted

* ------------------------------------------------------------------ boost --
* The boost has a rail of its own, pbb, which carries current only while
* the fingers are on. In the buffer it doubles the output stage and the
* replica and raises the tail x1.5, so the output stage carries Cc's and
* the load's current while the first stage sets the slew.
xnb    pbb   nbb   avss avss sg13_hv_nmos w=25u  l=2u   ng=5   $ 2.5 units of xn1 on its 5 um fingers, 12.5 uA
xpb0   pbb   pbb   avdd avdd sg13_hv_pmos w=9u   l=1u   ng=1   $ one of xp0's fingers; the buffer's boost fingers mirror it
xsb    nb    boost nbb  avss sg13_hv_nmos w=0.3u l=0.6u ng=1   $ joins the finger gates to nb; minimum width for little charge
xsd    nbb   boostb nbb avss sg13_hv_nmos w=0.3u l=0.6u ng=1   $ dummy on the opposite phase takes back xsb's channel charge
xcb    nbb   avss  cap_cmim w=10u l=10u                          $ 0.15 pF with the finger gates sets the release

* When BOOST falls the finger gates are pulled down by a constant current,
* so the boost decays over about 4 us (90% at 3.9 us, tt). The output then
* lags by Cc dX/dt / gm1 while X falls to its unboosted level, 0.18 to 0.27
* LSB at this rate; a sink half as long moved it by 0.45 LSB. The sink stays
* on, so no switching edge reaches nbb.
xrd    nbb   nb    avss avss sg13_hv_nmos w=0.5u l=40u  ng=1   $ nb mirror at 1/400, about 12 nA

* ------------------------------------------------------------- power-down --
xcn    nb    enb   avss avss sg13_hv_nmos w=1u   l=0.6u ng=1   $ NMOS rail to AVSS; sinks leakage only
xcnb   nbb   enb   avss avss sg13_hv_nmos w=1u   l=0.6u ng=1   $ finger gates to AVSS
xcp    pb    en    avdd avdd sg13_hv_pmos w=2u   l=0.5u ng=1   $ PMOS rail to AVDD; rated L, 3.6 V across its gate
xcpb   pbb   en    avdd avdd sg13_hv_pmos w=2u   l=0.5u ng=1   $ boost rail to AVDD

* ------------------------------------------------- estimated wire loads --
cwire_nb    nb    avss  20f    $ diode to the boost switch and mirror
cwire_nbb   nbb   avss  10f
cwire_pb    pb    avss  20f    $ inside the bias block; the route to the buffer is in the top
cwire_pbb   pbb   avss  10f

.ends bias
