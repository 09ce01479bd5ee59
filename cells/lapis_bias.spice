.subckt lapis_bias vdd vss ib1 ib2 ib3 ib4 vcmo vcmi

* CONSTANT-GM CORE
xn1 g1 g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.45 uA
xn2 g2 g1 s2 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight times xn1
xr1 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 150 kOhm, sets 0.45 uA
xp1 g1 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core mirror at 0.45 uA
xp2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xp1
xcg vdd g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, loop damping

* START-UP
xs2 sa g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up, weak once g1 is up
xs3 su g1 sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second in series, under 0.15 uA idle
xs1 g2 su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the PMOS gate low
xs4 su g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the kick off once the core runs

* CTAT CURRENT
xc1 cx g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.22 uA from the core
xc2 cx cy vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, Vgs falls 1.2 mV/K
xc3 cz cx cy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower holds cy at the Vgs of xc2
xr2 cy vss vss sky130_fd_pr__res_high_po w=0.35 l=650 $ 600 kOhm, 0.6 uA
xc4 cz cz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at 1.62 V

* SUM AND OUTPUTS
xm1 gz g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.24 l=5 nf=2 ad=0.94 as=0.94 pd=7.06 ps=7.06 $ PTAT share, 80% of the sum
xm2 gz cz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ CTAT share, the sum rises 5% from 27 to 85 C at tt
xm3 gz gz vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output reference, 16 um2 for 1% mirror error
xo1 ib1 gz vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ draws 0.5 uA out of the OTA's ib
xo2 ib2 gz vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xo1
xo3 ib3 gz vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xo1
xo4 ib4 gz vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xo1

* INPUT COMMON MODE
xv1 vt vdd vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 99 kOhm, the tail keeps 0.2 V beyond Vdsat at ss_cold
xv2 vcmi vcmi vt vt sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=4 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ four fingers of the input pair, own well
xv3 vcmi gz vss vss sky130_fd_pr__nfet_01v8 w=23.04 l=4 nf=4 ad=6.68 as=6.68 pd=46.66 ps=46.66 $ 2.9 uA, pair density in xv2
xv4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, a 1 pF step settles to 1 mV in 2 us through the 120 kOhm of xv1 and xv2

* OUTPUT COMMON MODE
xh1 vcmo vdd vss sky130_fd_pr__res_high_po w=0.35 l=323 $ 300 kOhm, 3 uA
xh2 vss vcmo vss sky130_fd_pr__res_high_po w=0.35 l=323 $ as xh1
xh3 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 0.3 us with 150 kOhm
.ends
