* ----------------------------------------------------------------------------
* illico_dac.spice : top level of the 8-bit buffered DAC
* ----------------------------------------------------------------------------

* ==========================================================================
* Core with the buffer's feedback input on a pin of its own
* ==========================================================================

.subckt illico_dac_core avdd avss dvdd vrefh vrefl ibias
+                       d0 d1 d2 d3 d4 d5 d6 d7 en boost vout fb

* Level shifters
xshift_d0     d0     code0   code0_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d1     d1     code1   code1_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d2     d2     code2   code2_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d3     d3     code3   code3_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d4     d4     code4   code4_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d5     d5     code5   code5_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d6     d6     code6   code6_n   dvdd dvdd_off avdd avss  level_shifter
xshift_d7     d7     code7   code7_n   dvdd dvdd_off avdd avss  level_shifter
xshift_en     en     enable  enable_n  dvdd dvdd_off avdd avss  level_shifter
xshift_boost  boost  boost_a boost_a_n dvdd dvdd_off avdd avss  level_shifter

* DVDD-present detector
xdetect  dvdd dvdd_off avdd avss  dvdd_detect

* Ladder
xladder  code0 code1 code2 code3 code4 code5 code6 code7 vrefh vrefl vdac avdd avss  r2r_ladder

* Bias
xbias    ibias enable enable_n boost_a boost_a_n pb pbb avdd avss  bias

* Buffer
xbuffer  vdac fb vout pb pbb enable enable_n pre5 pre6 pre7 preb avdd avss  buffer

* Start charge of Cc from the top bits
xpre     code5_n code6_n code7_n enable_n pre5 pre6 pre7 preb avdd avss  precharge

* Estimated wire loads
* Routes between the blocks, about 0.1 fF/um on Metal2 to Metal3
cwire_vdac      vdac     avss  30f
cwire_pb        pb       avss  40f
cwire_pbb       pbb      avss  40f
cwire_fb        fb       avss  20f
cwire_vout      vout     avss  80f
cwire_enable    enable   avss  40f
cwire_enable_n  enable_n avss  40f
cwire_boost     boost_a  avss  40f
cwire_boost_n   boost_a_n avss 40f
cwire_code0     code0    avss  25f
cwire_code1     code1    avss  25f
cwire_code2     code2    avss  25f
cwire_code3     code3    avss  25f
cwire_code4     code4    avss  25f
cwire_code5     code5    avss  25f
cwire_code6     code6    avss  25f
cwire_code7     code7    avss  25f
cwire_dvdd_off  dvdd_off avss  60f
cwire_pre5      pre5     avss  15f
cwire_pre6      pre6     avss  15f
cwire_pre7      pre7     avss  15f
cwire_preb      preb     avss  15f

.ends illico_dac_core

* ==========================================================================
* Macro, follower closed at the pin
* ==========================================================================

.subckt illico_dac avdd avss dvdd vrefh vrefl ibias
+                  d0 d1 d2 d3 d4 d5 d6 d7 en boost vout
xcore  avdd avss dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout vout  illico_dac_core
.ends illico_dac
