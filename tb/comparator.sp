Ancad comparator: decision time at 0.5 mV overdrive, both polarities, and energy per decision

.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/clock_gate.spice

.param od=0.5m

* supplies, with ammeters for the run copy's comparator and clock gate
vdd vdd 0 {vdd}
vss vss 0 0
vcmp vdd vdd_cmp 0
vclock vdd vdd_clock 0
vref vref_src 0 {vref}
rref vref_src vref 100

* clock and enable, 16 MHz
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clk_src clk 100
rclkn clk_src clk_neg 100
rclkr clk_src clk_run 100
ven en_src 0 {vdd}
ren en_src en 100

* inputs, each behind its array and select switch
* The array nodes take VREF +/- od/2 at the operating point and then float behind 10 MEG,
* like a charged array, so kickback is not restored during the run.
vap ap_src vref {od/2}
van an_src vref {-od/2}
rap ap_src ap 10meg
ran an_src an 10meg
cap ap 0 4.9p
can an 0 4.9p
rinp ap inp 1.5k
rinn an inn 1.5k
cinp inp 0 100f
cinn inn 0 100f

* positive overdrive: DP falls, Q rises
xcg clk en clkc vdd vss clock_gate
xcmp inp inn clkc dp dn vdd vss comparator
xsr dp dn q qb vdd vss sr_latch
* controller flip-flop input and wire
cq q 0 5f
cqb qb 0 5f

* negative overdrive, same network with the inputs swapped: DN falls, Q falls
xcg_neg clk_neg en clkc_neg vdd vss clock_gate
xcmp_neg inn inp clkc_neg dp_neg dn_neg vdd vss comparator
xsr_neg dp_neg dn_neg q_neg qb_neg vdd vss sr_latch
* controller flip-flop input and wire
cq_neg q_neg 0 5f
cqb_neg qb_neg 0 5f

* run copy: the twelve decisions of a conversion from the first on
* P - N halves from decision to decision, from 256 mV to 0.125 mV, with the signs of a search
* that settles near a code, so the energy covers large and small overdrives alike. The levels
* change 45 ns after each rise, while the clock is low.
vrun_p run_p_src vref pwl(0 128m 65n 128m 66n -64m 127.5n -64m 128.5n 32m 190n 32m 191n 16m
+ 252.5n 16m 253.5n -8m 315n -8m 316n 4m 377.5n 4m 378.5n -2m 440n -2m 441n 1m 502.5n 1m
+ 503.5n -0.5m 565n -0.5m 566n 0.25m 627.5n 0.25m 628.5n -0.125m 690n -0.125m 691n 0.0625m)
erun_n run_n_src vref run_p_src vref -1
rrun_p run_p_src inp_run 1.5k
rrun_n run_n_src inn_run 1.5k
crun_p inp_run 0 500f
crun_n inn_run 0 500f
xcg_run clk_run en clkc_run vdd_clock vss clock_gate
xcmp_run inp_run inn_run clkc_run dp_run dn_run vdd_cmp vss comparator
xsr_run dp_run dn_run q_run qb_run vdd vss sr_latch
cq_run q_run 0 5f
cqb_run qb_run 0 5f

* the latches start in the state opposite to the decision
.ic v(q)=0 v(qb)={vdd} v(q_neg)={vdd} v(qb_neg)=0

.tran 10p 770n
.save v(clk) v(q) v(q_neg) i(vcmp) i(vclock)

.meas tran t_clk when v(clk)='vdd/2' rise=1
.meas tran t_q when v(q)='vdd/2' rise=1
.meas tran t_q_neg when v(q_neg)='vdd/2' fall=1
.meas tran t_dec_ns param='(t_q-t_clk)*1e9'
.meas tran t_dec_neg_ns param='(t_q_neg-t_clk)*1e9'

* twelve whole periods, each from 10 ns before a rise, so every reset is counted
.meas tran q_cmp integ i(vcmp) from=10n to=760n
.meas tran q_clock integ i(vclock) from=10n to=760n
.meas tran e_cmp_fj param='q_cmp*vdd*1e15/12'
.meas tran e_clock_fj param='q_clock*vdd*1e15/12'
.meas tran e_dec_fj param='(q_cmp+q_clock)*vdd*1e15/12'
.end
