.subckt lapis_logic vdd vss clk reset cal_done_out
+ t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ sel1 sel0 cal calb osh1 osh1b osh2 osh2b osh3 osh3b osh4 osh4b strobe run q

* INPUT BRIDGES
* Both kinds of bridge are referenced to node 0, so vss must be ground.
aclock [clk reset q] [dclk dreset dq] logic_in
.model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)

* SEQUENCER
* The first node of each list is the top bit of the Verilator vector.
aseq [dclk dreset dq]
+ [dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ dsel1 dsel0 dcal_n dosh_n3 dosh_n2 dosh_n1 dosh_n0 dstrobe drun ddone] sequencer
.model sequencer d_cosim(simulation="$ROOT/build/cosim/lapis_seq.so" delay=1n)

* OUTPUT BRIDGES
aout
+ [dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0
+ dsel1 dsel0 dcal_n dosh_n3 dosh_n2 dosh_n1 dosh_n0 dstrobe drun ddone]
+ [bt19 bt18 bt17 bt16 bt15 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0
+ bsel1 bsel0 bcal_n bosh_n3 bosh_n2 bosh_n1 bosh_n0 bstrobe brun bdone] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* TRIMS
* static after calibration, smallest buffer
xt19 bt19 vss vss vdd vdd t19 sky130_fd_sc_hd__buf_1
xt18 bt18 vss vss vdd vdd t18 sky130_fd_sc_hd__buf_1
xt17 bt17 vss vss vdd vdd t17 sky130_fd_sc_hd__buf_1
xt16 bt16 vss vss vdd vdd t16 sky130_fd_sc_hd__buf_1
xt15 bt15 vss vss vdd vdd t15 sky130_fd_sc_hd__buf_1
xt14 bt14 vss vss vdd vdd t14 sky130_fd_sc_hd__buf_1
xt13 bt13 vss vss vdd vdd t13 sky130_fd_sc_hd__buf_1
xt12 bt12 vss vss vdd vdd t12 sky130_fd_sc_hd__buf_1
xt11 bt11 vss vss vdd vdd t11 sky130_fd_sc_hd__buf_1
xt10 bt10 vss vss vdd vdd t10 sky130_fd_sc_hd__buf_1
xt9 bt9 vss vss vdd vdd t9 sky130_fd_sc_hd__buf_1
xt8 bt8 vss vss vdd vdd t8 sky130_fd_sc_hd__buf_1
xt7 bt7 vss vss vdd vdd t7 sky130_fd_sc_hd__buf_1
xt6 bt6 vss vss vdd vdd t6 sky130_fd_sc_hd__buf_1
xt5 bt5 vss vss vdd vdd t5 sky130_fd_sc_hd__buf_1
xt4 bt4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xt3 bt3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xt2 bt2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xt1 bt1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xt0 bt0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1

* CALMUX SELECT
xsel1 bsel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
xsel0 bsel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1

* INPUT SHORTS
* eight transmission gates in two biquads
xcal bcal_n vss vss vdd vdd cal sky130_fd_sc_hd__inv_2
xcalb bcal_n vss vss vdd vdd calb sky130_fd_sc_hd__buf_2

* OUTPUT SHORTS
* one output-short gate pair each
xosh1 bosh_n0 vss vss vdd vdd osh1 sky130_fd_sc_hd__inv_1
xosh1b bosh_n0 vss vss vdd vdd osh1b sky130_fd_sc_hd__buf_1
xosh2 bosh_n1 vss vss vdd vdd osh2 sky130_fd_sc_hd__inv_1
xosh2b bosh_n1 vss vss vdd vdd osh2b sky130_fd_sc_hd__buf_1
xosh3 bosh_n2 vss vss vdd vdd osh3 sky130_fd_sc_hd__inv_1
xosh3b bosh_n2 vss vss vdd vdd osh3b sky130_fd_sc_hd__buf_1
xosh4 bosh_n3 vss vss vdd vdd osh4 sky130_fd_sc_hd__inv_1
xosh4b bosh_n3 vss vss vdd vdd osh4b sky130_fd_sc_hd__buf_1

* CONTROL
* latch clock, sharp edge
xstrobe bstrobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xrun brun vss vss vdd vdd run sky130_fd_sc_hd__buf_1
xdone bdone vss vss vdd vdd cal_done_out sky130_fd_sc_hd__buf_1
.ends lapis_logic
