orgbal cmp_time: comparator decision time and kickback at 1 mV
* ==============================================================================
* cmp_time.sp  comparator decision time and kickback at 1 mV
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param common = 0.37
.param step   = 1m

* ------------------------------------------------------------------------------
* Supply, clock and enable
* ------------------------------------------------------------------------------
Vsupply VDD      0        {vdd}

* 80 MHz with 100 ps edges, 6.15 ns flat high as in the det bench
Vclk    CLK      0        pulse(0 {vdd} 5n 100p 100p 6.15n 12.5n)

* The sequencer raises cmp_en just after one rising edge and drops it after
* the next, so the clock gate passes every fourth pulse, here at 17.5 ns and
* 67.5 ns.
Ven     CMP_EN   0        pulse(0 {vdd} 5.3n 100p 100p 12.3n 50n)

* ------------------------------------------------------------------------------
* Comparator at +1 mV and at -1 mV
* ------------------------------------------------------------------------------
* The DC sources stand in for the hold nodes of the detectors, and Rlp and
* Cout for their 5 kohm and 2 pF output low-pass.
VinpP   HOLDP_P  0        {common + step/2}
VinnP   HOLDN_P  0        {common - step/2}
RlpPP   HOLDP_P  INP_P    5k
CoutPP  INP_P    0        2p
RlpNP   HOLDN_P  INN_P    5k
CoutNP  INN_P    0        2p
XckP    CLK CMP_EN 0 0 VDD VDD GCLK_P sky130_fd_sc_hd__dlclkp_1
XcmpP   VDD 0 INP_P INN_P GCLK_P OUT_P sa_comp

VinpN   HOLDP_N  0        {common - step/2}
VinnN   HOLDN_N  0        {common + step/2}
RlpPN   HOLDP_N  INP_N    5k
CoutPN  INP_N    0        2p
RlpNN   HOLDN_N  INN_N    5k
CoutNN  INN_N    0        2p
XckN    CLK CMP_EN 0 0 VDD VDD GCLK_N sky130_fd_sc_hd__dlclkp_1
XcmpN   VDD 0 INP_N INN_N GCLK_N OUT_N sa_comp

* Each set-reset latch starts holding the other decision, so that the first
* firing must flip OUT.
.ic v(xcmpp.q)=0 v(xcmpp.qb)={vdd} v(xcmpn.q)={vdd} v(xcmpn.qb)=0

.control
set num_threads=1
save v(vdd) v(gclk_p) v(gclk_n) v(out_p) v(out_n) v(inp_p) v(inn_p) v(inp_n) v(inn_n)
tran 10p 68n 0 20p

let half    = v(vdd)[0]/2
let diffpos = v(inp_p) - v(inn_p)
let diffneg = v(inp_n) - v(inn_n)

* Decision time from the gated clock to OUT, first firing
meas tran t_clk_p  when v(gclk_p)=half rise=1
meas tran t_out_p  when v(out_p)=half rise=1
meas tran t_clk_n  when v(gclk_n)=half rise=1
meas tran t_out_n  when v(out_n)=half fall=1
let decide_pos_ns = (t_out_p - t_clk_p)*1e9
let decide_neg_ns = (t_out_n - t_clk_n)*1e9
let decide_ns = max(decide_pos_ns, decide_neg_ns)

* OUT read two cycles after the firing
meas tran read_p find v(out_p) at=42.6n
meas tran read_n find v(out_n) at=42.6n
let decision_pos = read_p gt half
let decision_neg = read_n gt half

* Input difference just before the first and the second firing
meas tran pos_before find diffpos at=17.4n
meas tran pos_after  find diffpos at=67.4n
meas tran neg_before find diffneg at=17.4n
meas tran neg_after  find diffneg at=67.4n
let kick_pos_mv = abs(pos_after - pos_before)*1000
let kick_neg_mv = abs(neg_after - neg_before)*1000
let kick_mv = max(kick_pos_mv, kick_neg_mv)

print decide_pos_ns decide_neg_ns decide_ns
print decision_pos decision_neg
print kick_pos_mv kick_neg_mv kick_mv
.endc

.end
