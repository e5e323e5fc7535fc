Ancad comparator: decision time at 0.5 mV overdrive, both polarities

.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/clock_gate.spice

.param od=0.5m

* supplies, with ammeters for the comparator and its clock gate
vdd vdd 0 {vdd}
vss vss 0 0
vcmp vdd vdd_cmp 0
vclock vdd vdd_clock 0
vref vref_src 0 {vref}
rref vref_src vref 100

* clock and enable
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
rclk clk_src clk 100
rclkn clk_src clk_neg 100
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
xcg clk en clkc vdd_clock vss clock_gate
xcmp inp inn clkc dp dn vdd_cmp vss comparator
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

* the latches start in the state opposite to the decision
.ic v(q)=0 v(qb)={vdd} v(q_neg)={vdd} v(qb_neg)=0

.tran 10p 85n
.save v(clk) v(q) v(q_neg) i(vcmp) i(vclock)

.meas tran t_clk when v(clk)='vdd/2' rise=1
.meas tran t_q when v(q)='vdd/2' rise=1
.meas tran t_q_neg when v(q_neg)='vdd/2' fall=1
.meas tran t_dec_ns param='(t_q-t_clk)*1e9'
.meas tran t_dec_neg_ns param='(t_q_neg-t_clk)*1e9'

* one full clock period from before the rise, so the reset after the fall is included
.meas tran q_cmp integ i(vcmp) from=10n to=72.5n
.meas tran q_clock integ i(vclock) from=10n to=72.5n
.meas tran e_dec_fj param='q_cmp*vdd*1e15'
.meas tran e_clock_fj param='q_clock*vdd*1e15'
.end
