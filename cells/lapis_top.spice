.subckt lapis_top vdd vss inp inn outp outn clk reset cal_done

* REFERENCES AND CLOCKS
xbias vdd vss ib1 ib2 ib3 ib4 vcmo vcmi lapis_bias
xclock vdd vss clk run c1 c1b c2 c2b p1 p1b p2 p2b lapis_clkgen

* FILTER
xbq1 vdd vss inp inn midp midn o1p o1n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib1 ib2
+ t4 t3 t2 t1 t0 t9 t8 t7 t6 t5 cal calb osh1 osh1b osh2 osh2b lapis_bq1
xbq2 vdd vss midp midn outp outn o3p o3n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b ib3 ib4
+ t14 t13 t12 t11 t10 t19 t18 t17 t16 t15 cal calb osh3 osh3b osh4 osh4b lapis_bq2

* CALIBRATION
xmux vdd vss o1p o1n midp midn o3p o3n outp outn sel1 sel0 cmpp cmpn lapis_calmux
xlatch vdd vss cmpp cmpn strobe q lapis_cmp
xlogic vdd vss clk reset cal_done
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ sel1 sel0 cal calb osh1 osh1b osh2 osh2b osh3 osh3b osh4 osh4b strobe run q lapis_logic

* WIRE LOADS, ESTIMATED
* Phase lines cross both biquads, about 600 um of metal 2 each.
cwp1 p1 vss 100f
cwp1b p1b vss 100f
cwp2 p2 vss 100f
cwp2b p2b vss 100f
cwc1 c1 vss 40f
cwc1b c1b vss 40f
cwc2 c2 vss 40f
cwc2b c2b vss 40f
cwcmo vcmo vss 60f
cwcmi vcmi vss 60f
cwcal cal vss 40f
cwcalb calb vss 40f
cwmidp midp vss 20f
cwmidn midn vss 20f
cwo1p o1p vss 20f
cwo1n o1n vss 20f
cwo3p o3p vss 20f
cwo3n o3n vss 20f
cwcmpp cmpp vss 10f
cwcmpn cmpn vss 10f
.ends lapis_top
