.subckt lapis_ota vdd vss inp inn outp outn ib vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0

* BIAS FROM IB
xb0 ibs ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, L 8, 0.5 uA drawn out of ib by lapis_bias
xb1 ib vcp ibs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, so xb0 sees the Vsd of the output sources
xn0 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, feeds the sink reference
xn1 vbn vcn rr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density of the output cascodes, so xn2 sits at the folding level
xn2 rr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit at 0.5 uA, Vdsat 0.18 V
xc0 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS unit, feeds the NMOS cascode gate
xc1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, Vgs of the cascode plus 0.33 V
xp0 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, feeds the PMOS cascode gate
xp2 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, Vsg of the cascode plus 0.3 V

* INPUT PAIR AND TAIL
xt ts ib vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=8 nf=23 ad=26.7 as=26.7 pd=184.6 ps=184.6 $ 23 PMOS units, 11.5 uA
x1 fa inp ts ts sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=8 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 480 um2 for 0.6 mV pair offset, gm/Id 17, own well
x2 fb inn ts ts sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=8 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ as x1

* FOLDING SINKS
xsa fa vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 nf=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 7 NMOS units, less than the output source
xsb fb vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 nf=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as xsa
xka fa cmc vss vss sky130_fd_pr__nfet_01v8 w=13 l=8 nf=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 13 NMOS units under CMFB, 20 in all for 0.3 mV offset share
xkb fb cmc vss vss sky130_fd_pr__nfet_01v8 w=13 l=8 nf=13 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ as xka

* OUTPUT BRANCHES
xna outn vcn fa vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 4.5 uA, Vdsat 60 mV
xnb outp vcn fb vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xna
xqa outn vcp pa vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vdsat 0.1 V, lvt for swing at 1.62 V
xqb outp vcp pb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xqa
xpa pa ib vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=8 nf=9 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ 9 PMOS units, 4.5 uA, L 8 for a 0.3 mV offset share
xpb pb ib vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=8 nf=9 ad=10.4 as=10.4 pd=72.58 ps=72.58 $ as xpa

* SWITCHED-CAPACITOR CMFB
* The refresh capacitors sit beside the sense capacitors in c1 and between vcmo and vbn in c2.
* Only NMOS diffusions touch cmc, so a node with no charge history leaks low and the outputs
* start high. The fixed sinks carry less than the output sources, which keeps the common mode
* under CMFB control even while a common-mode step through the integrating capacitors starves
* the input pair.
xcca outp cmc sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF sense
xccb outn cmc sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ as xcca
xcsa sp sq sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF refresh
xcsb sn sr sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ as xcsa
xw1 outp sp c1 c1b vdd vss lapis_tg
xw2 sp vcmo c2 c2b vdd vss lapis_tg
xw3 cmc c1 sq vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NMOS only near vbn
xw4 sq c2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xw3
xw5 outn sn c1 c1b vdd vss lapis_tg
xw6 sn vcmo c2 c2b vdd vss lapis_tg
xw7 cmc c1 sr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xw3
xw8 sr c2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xw3

* TRIM DAC
xr0 vdr ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 mult=3 $ narrow, its share falls with temperature
xr1 vdr ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, follows ib, the mix holds the trim step within 3% from -40 to 85 C
xr2 vdr vdr vss vss sky130_fd_pr__nfet_01v8 w=34 l=16 nf=17 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ seventeen DAC units
xd0 d0 vdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit near 15 nA, 32 um2 for 0.1 LSB DNL
xd1 d1 vdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units
xd2 d2 vdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four units
xd3 d3 vdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight units
xd4 d4 vdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 $ sixteen units
xga0 fa tb0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum lvt switch, a physical bit of one sinks from fb
xgb0 fb t0 d0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xga1 fa tb1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xgb1 fb t1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xga2 fa tb2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xgb2 fb t2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xga3 fa tb3 d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xgb3 fb t3 d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xga4 fa t4 d4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ MSB arrives inverted
xgb4 fb tb4 d4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xga0
xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
.ends
