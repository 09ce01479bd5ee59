.subckt lapis_bq1 vdd vss inp inn outp outn v1p v1n vcmo vcmi p1 p1b p2 p2b c1 c1b c2 c2b
+ ib_a ib_b ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 cal calb osh_a osh_ab osh_b osh_bb

* Section: pole r 0.980 at 0.0496 rad, zero at 1070 Hz, DC gain 7/10.
* Units of 50 fF (cap_mim_m3_1, 4.85 um square) from scripts/coeffs.tcl. Top plates face the
* virtual grounds, bottom plates the driven side.

* OTAS
xa vdd vss gap gan v1p v1n ib_a vcmo c1 c1b c2 c2b ta4 ta3 ta2 ta1 ta0 lapis_ota
xb vdd vss gbp gbn outp outn ib_b vcmo c1 c1b c2 c2b tb4 tb3 tb2 tb1 tb0 lapis_ota

* INTEGRATING CAPACITORS
* CA = CB = 219 units, 10.95 pF, sized for sampled kT/C
xcap gan v1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=219 mf=219 mult=219
xcan gap v1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=219 mf=219 mult=219
xcbp gbn outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=219 mf=219 mult=219
xcbn gbp outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=219 mf=219 mult=219

* K1 INPUT, SWITCHED, DELAY-FREE
* K1 = 7/219 with DC gain K1/K5 = 7/10
xk1p rap k1lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7 mf=7 mult=7
xk1n ran k1ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7 mf=7 mult=7
xs1p inp k1lp p2 p2b vdd vss lapis_tg
xs2p vcmo k1lp p1 p1b vdd vss lapis_tg
xs1n inn k1ln p2 p2b vdd vss lapis_tg
xs2n vcmo k1ln p1 p1b vdd vss lapis_tg

* K1 INPUT, UNSWITCHED, CROSSED
* with the switched K1 it makes the delayed input term K1 z^-1
xk2p gap inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7 mf=7 mult=7
xk2n gan inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7 mf=7 mult=7

* K5 FEEDBACK FROM OUTPUT, SWITCHED, DELAYED
* K5 = 10/219; shares the right-plate switches with K1
xk5p rap k5lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=10 mf=10 mult=10
xk5n ran k5ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=10 mf=10 mult=10
xs5p outp k5lp p1 p1b vdd vss lapis_tg
xs6p vcmo k5lp p2 p2b vdd vss lapis_tg
xs5n outn k5ln p1 p1b vdd vss lapis_tg
xs6n vcmo k5ln p2 p2b vdd vss lapis_tg

* FIRST INTEGRATOR RIGHT PLATES
xs3p rap vcmi p1 p1b vdd vss lapis_tg
xs4p rap gan p2 p2b vdd vss lapis_tg
xs3n ran vcmi p1 p1b vdd vss lapis_tg
xs4n ran gap p2 p2b vdd vss lapis_tg

* K4 FIRST TO SECOND INTEGRATOR, SWITCHED, DELAY-FREE
* K4 = 14/219 sets the first integrator's peak near full scale
xk4p rbp k4lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=14 mf=14 mult=14
xk4n rbn k4ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=14 mf=14 mult=14
xs7p v1p k4lp p2 p2b vdd vss lapis_tg
xs8p vcmo k4lp p1 p1b vdd vss lapis_tg
xs7n v1n k4ln p2 p2b vdd vss lapis_tg
xs8n vcmo k4ln p1 p1b vdd vss lapis_tg

* K6 DAMPING, SWITCHED, DELAY-FREE
* K6 = 9/219 = 1/r^2 - 1
xk6p rbp k6lp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=9 mf=9 mult=9
xk6n rbn k6ln sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=9 mf=9 mult=9
xs9p outp k6lp p2 p2b vdd vss lapis_tg
xs10p vcmo k6lp p1 p1b vdd vss lapis_tg
xs9n outn k6ln p2 p2b vdd vss lapis_tg
xs10n vcmo k6ln p1 p1b vdd vss lapis_tg

* SECOND INTEGRATOR RIGHT PLATES
xs11p rbp vcmi p1 p1b vdd vss lapis_tg
xs12p rbp gbn p2 p2b vdd vss lapis_tg
xs11n rbn vcmi p1 p1b vdd vss lapis_tg
xs12n rbn gbp p2 p2b vdd vss lapis_tg

* K3 INPUT TO SECOND INTEGRATOR, UNSWITCHED, CROSSED
* K3 = 4/219 places the zero
xk3p gbp inp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mf=4 mult=4
xk3n gbn inn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mf=4 mult=4

* CALIBRATION SHORTS
xsc1 gap vcmi cal calb vdd vss lapis_tg
xsc2 gan vcmi cal calb vdd vss lapis_tg
xsc3 gbp vcmi cal calb vdd vss lapis_tg
xsc4 gbn vcmi cal calb vdd vss lapis_tg
xsoa v1p v1n osh_a osh_ab vdd vss lapis_tg
xsob outp outn osh_b osh_bb vdd vss lapis_tg

.ends lapis_bq1
