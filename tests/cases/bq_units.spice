* Units of a small biquad in both netlist forms, for the model's unit reading.
.subckt bq_schematic vdd vss inp inn outp outn v1p v1n vcmo vcmi p1 p1b p2 p2b
xa vdd vss gap gan v1p v1n ib vcmo c1 c1b c2 c2b t4 t3 t2 t1 t0 lapis_ota
xcap gan v1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=20 mult=20
xcan gap v1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=20 mult=20
xcbp gbn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=30 mult=30
xcbn gbp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=30 mult=30
xk1p rap k1lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=3 mult=3
xk1n ran k1ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=3 mult=3
xs1p inp k1lp p2 p2b vdd vss lapis_tg
xs1n inn k1ln p2 p2b vdd vss lapis_tg
xk2p gap inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
xk2n gan inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
xk5p rap k5lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=5 mult=5
xk5n ran k5ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=5 mult=5
xs5p outp k5lp p1 p1b vdd vss lapis_tg
xs5n outn k5ln p1 p1b vdd vss lapis_tg
xs4p rap gan p2 p2b vdd vss lapis_tg
xs4n ran gap p2 p2b vdd vss lapis_tg
xk4p rbp k4lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=6 mult=6
xk4n rbn k4ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=6 mult=6
xs7p v1p k4lp p2 p2b vdd vss lapis_tg
xs7n v1n k4ln p2 p2b vdd vss lapis_tg
xk6p rbp k6lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8 mult=8
xk6n rbn k6ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8 mult=8
xs9p outp k6lp p2 p2b vdd vss lapis_tg
xs9n outn k6ln p2 p2b vdd vss lapis_tg
xs12p rbp gbn p2 p2b vdd vss lapis_tg
xs12n rbn gbp p2 p2b vdd vss lapis_tg
xk3p gbp inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 mult=2
xk3n gbn inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
cwire v1p vss 340f
.ends bq_schematic

* The same units as an extraction writes them: switches as transistors, plates on named nets.
.subckt bq_extracted vdd vss inp inn outp outn v1p v1n
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=20 mf=20
X2 gap v1n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=20 mf=20
X3 gbn outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=30 mult=30 mf=30
X4 gbp outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=30 mult=30 mf=30
X5 xarray_rap xarray_k1lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=3 mult=3 mf=3
X6 xarray_ran xarray_k1ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=3 mult=3 mf=3
X7 inp p2 xarray_k1lp vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X8 inn p2b xarray_k1ln vdd sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.84 l=0.35
X9 gap inp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=4 mult=4 mf=4
X10 gan inn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=4 mult=4 mf=4
X11 xarray_rap xarray_k5lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=5 mult=5 mf=5
X12 xarray_ran xarray_k5ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=5 mult=5 mf=5
X13 xarray_k5lp p1 outp vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X14 xarray_k5ln p1 outn vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X15 xarray_rap p2 gan vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X16 gap p2 xarray_ran vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X17 xarray_rbp xarray_k4lp sky130_fd_pr__cap_mim_m3_1 l=29.1 w=4.85 m=1 mult=1 mf=6
X18 xarray_rbn xarray_k4ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=6 mult=6 mf=6
X19 v1p p2 xarray_k4lp vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X20 v1n p2 xarray_k4ln vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X21 xarray_rbp xarray_k6lp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=8 mult=8 mf=8
X22 xarray_rbn xarray_k6ln sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=8 mult=8 mf=8
X23 outp p2b xarray_k6lp vdd sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.84 l=0.35
X24 outn p2b xarray_k6ln vdd sky130_fd_pr__pfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.84 l=0.35
X25 xarray_rbp p2 gbn vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X26 xarray_rbn p2 gbp vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=0.42 l=0.35
X27 gbp inp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2 mult=2 mf=2
X28 gbn inn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2 mult=2 mf=2
X29 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=40 mult=40 mf=40
X30 v1p xa_cmc sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7 m=1 mult=1 mf=1
X31 xb_m1_8891_11724# xb_m1_7667_11244# sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7 m=1 mult=1 mf=1
C1 gan vss 2.1f
.ends bq_extracted

* A unit wired to nothing the reading knows.
.subckt bq_stray vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=20
X2 stray_a stray_b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=3 mult=3
.ends bq_stray

* A unit count that is not a whole number.
.subckt bq_garbled vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=2x mult=2x
.ends bq_garbled

* A capacitor of 15.7 um square on the filter's own nets, 10.48 units.
.subckt bq_remainder vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=20
X2 outp cmc sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7 m=1 mult=1
.ends bq_remainder

* A unit a little wider than the others, 1.002 units.
.subckt bq_wide vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.86 m=1 mult=1
.ends bq_wide

* The schematic with one K6 half a unit short.
.subckt bq_halves vdd vss inp inn outp outn v1p v1n vcmo vcmi p1 p1b p2 p2b
xcap gan v1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=20 mult=20
xcan gap v1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=20 mult=20
xcbp gbn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=30 mult=30
xcbn gbp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=30 mult=30
xk1p rap k1lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=3 mult=3
xk1n ran k1ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=3 mult=3
xs1p inp k1lp p2 p2b vdd vss lapis_tg
xs1n inn k1ln p2 p2b vdd vss lapis_tg
xk2p gap inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
xk2n gan inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
xk5p rap k5lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=5 mult=5
xk5n ran k5ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=5 mult=5
xs5p outp k5lp p1 p1b vdd vss lapis_tg
xs5n outn k5ln p1 p1b vdd vss lapis_tg
xs4p rap gan p2 p2b vdd vss lapis_tg
xs4n ran gap p2 p2b vdd vss lapis_tg
xk4p rbp k4lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=6 mult=6
xk4n rbn k4ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=6 mult=6
xs7p v1p k4lp p2 p2b vdd vss lapis_tg
xs7n v1n k4ln p2 p2b vdd vss lapis_tg
xk6p rbp k6lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7 mult=7
xk6n rbn k6ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8 mult=8
xs9p outp k6lp p2 p2b vdd vss lapis_tg
xs9n outn k6ln p2 p2b vdd vss lapis_tg
xs12p rbp gbn p2 p2b vdd vss lapis_tg
xs12n rbn gbp p2 p2b vdd vss lapis_tg
xk3p gbp inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 mult=2
xk3n gbn inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
.ends bq_halves

* mf that does not match the unit count.
.subckt bq_mf vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=20 mf=1
.ends bq_mf

* m and mult that differ.
.subckt bq_mult vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=2
.ends bq_mult

* Cut short: no end line.
.subckt bq_cut vdd vss
X1 gan v1p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=20 mult=20
