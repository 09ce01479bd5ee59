.subckt lapis_tg a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least lvt size, 5 to 11 kOhm below mid-rail
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice n, 28 kOhm worst at 0.9 V at ss_cold
.ends
