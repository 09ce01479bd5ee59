.subckt lapis_calmux vdd vss o1p o1n o2p o2n o3p o3n o4p o4n sel1 sel0 outp outn

* SELECT INVERTERS
xs0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least width, L 0.5 for slow edges
xs0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRST LEVEL, SEL0 WITHIN EACH PAIR
xt1p o1p pair12p sel0b sel0 vdd vss lapis_tg
xt1n o1n pair12n sel0b sel0 vdd vss lapis_tg
xt2p o2p pair12p sel0 sel0b vdd vss lapis_tg
xt2n o2n pair12n sel0 sel0b vdd vss lapis_tg
xt3p o3p pair34p sel0b sel0 vdd vss lapis_tg
xt3n o3n pair34n sel0b sel0 vdd vss lapis_tg
xt4p o4p pair34p sel0 sel0b vdd vss lapis_tg
xt4n o4n pair34n sel0 sel0b vdd vss lapis_tg

* SECOND LEVEL, SEL1 BETWEEN THE PAIRS
* Two gates in series give at most 56 kOhm at ss_cold, a few ns with the latch input against a 25 us phase.
xt12p pair12p outp sel1b sel1 vdd vss lapis_tg
xt12n pair12n outn sel1b sel1 vdd vss lapis_tg
xt34p pair34p outp sel1 sel1b vdd vss lapis_tg
xt34n pair34n outn sel1 sel1b vdd vss lapis_tg

.ends
