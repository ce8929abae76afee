* ----------------------------------------------------------------------------
* dvdd_detect.spice : DVDD-present detector on AVDD
* ----------------------------------------------------------------------------

.subckt dvdd_detect dvdd off avdd avss

* -------------------------------------------------------------- reference --
* A 1 mm PMOS strip with its gate on DVDD sets about 4.5 nA at fast while
* DVDD is up (below 1 nA at slow) and about 21 nA once DVDD has gone. It
* sits in the reference leg, so its 0.7 pF of channel never has to swing
* with the sense node.
xref   gref   gref   avdd   avdd  sg13_hv_pmos w=0.3u l=2u    $ diode of the mirror
xstr   avss   dvdd   gref   avdd  sg13_hv_pmos w=0.3u l=1000u $ one strip; a series stack of ten slowed the linearity sweep fortyfold

* ------------------------------------------------------------------ sense --
* DVDD's own NMOS holds sense low against the mirror while DVDD is above
* 0.5 to 0.7 V. The mirror is short, so sense carries only a few fF and
* rises within about 1 us once DVDD has fallen.
xmir   sense  gref   avdd   avdd  sg13_hv_pmos w=0.3u l=2u    $ 1:1 with xref
xpd    sense  dvdd   avss   avss  sg13_hv_nmos w=1u   l=1u    $ 0.8 uA at DVDD 0.8 V, slow, against the mirror's few nA; L = 1 um for its leakage

* ----------------------------------------------------------------- output --
* off drives the ten shifters' 0.5 um pull-down gates and 60 fF of route,
* so near-minimum inverters switch it in nanoseconds. L = 1 um because one
* device of each inverter is off between the rails.
xi1p   senseb sense  avdd   avdd  sg13_hv_pmos w=1u   l=1u
xi1n   senseb sense  avss   avss  sg13_hv_nmos w=0.5u l=1u
xi2p   off    senseb avdd   avdd  sg13_hv_pmos w=1u   l=1u
xi2n   off    senseb avss   avss  sg13_hv_nmos w=0.5u l=1u

* ------------------------------------------------- estimated wire loads --
cwire_gref    gref    avss  3f
cwire_sense   sense   avss  3f
cwire_senseb  senseb  avss  3f

.ends dvdd_detect
