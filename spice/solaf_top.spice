* ------------------------------------------------------------------ solaf_top.spice
* SOLAF synthesizer, leaf cells joined

.subckt solaf_top vdd vss ref div_rstb pfd_rstb s band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 gain1 gain0 cp_en vco_en hold preset engage
+ div sample outp outn

* ------------------------------------------------------------------ bias
xbias      vdd vss ib_cp ib_buf ib_vco ib_cml ib_out                  bias

* ------------------------------------------------------------------ phase detector and pump
xpfd       vdd vss ref div pfd_rstb up upb dn dnb                      pfd
xcp        vdd vss ib_cp up upb dn dnb cp_en trim3 trim2 trim1 trim0
+          gain1 gain0 cpout                                           cp
xsampler   vdd vss ref div sample                                      sampler

* ------------------------------------------------------------------ filter and adaptive section
xfilter    vdd vss cpout hold holdb preset third                       loopfilter
xadaptive  vdd vss ib_buf third engage engageb vco_en vtune            adaptive

* control complements
xholdb     holdb hold vdd vss                                          sg13g2_inv_1
xengageb   engageb engage vdd vss                                      sg13g2_inv_1

* ------------------------------------------------------------------ oscillator
xvco       vdd vss ib_vco vco_en vtune band3 band2 band1 band0 tp tn  vco
xcoil      tp tn vss                                                   coil

* ------------------------------------------------------------------ dividers
xprescaler vdd vss ib_cml tp tn mc vco_en prescaled                    prescaler
xcounter   vdd vss prescaled s div_rstb mc div                         counter

* ------------------------------------------------------------------ output
xoutbuf    vdd vss ib_out tp tn vco_en outp outn                       outbuf

.ends solaf_top
