* Bench current swept into rep, the comparator clock and the read flops, shared by the edges and window
* benches. The deck around it defines ibias_nominal, rep, lad, clk_cmp, hi, lo and the Vladder sense.

.param target = {12*ibias_nominal*(0.8 + 0.4*8/15)}
.param decision = 40n
.param step = 0.005
.param decisions = 36
.param low_from = 0.76
.param high_from = 1.06
.param low_start = 0.12u
.param ramp_length = {decisions*decision}
.param high_start = {low_start + ramp_length}
.param stop_time = {high_start + ramp_length + decision}
.param edge = 0.1n

* BENCH CURRENT
* The sweep reaches rep through a cascode, so the swept current does not depend on rep.
Vcascode cascode vss {0.69*vdd}
XMsweep rep cascode sweep vss sg13_lv_nmos w=88u l=0.13u ng=16
Isweep sweep vss PWL(0 {low_from*target} {low_start} {low_from*target}
+ {high_start} {(low_from + decisions*step)*target} {high_start + 1n} {high_from*target}
+ {high_start + ramp_length} {(high_from + decisions*step)*target} {stop_time} {(high_from + decisions*step)*target})

* COMPARATOR CLOCK
* clk_cmp is high for one sequencer cycle in two, driven by sg13g2_buf_2 as in acl_seq.
Vcompare compare_source vss PULSE(0 {vdd} {decision/4} {edge} {edge} {decision/2 - edge} {decision})
Rcompare compare_source compare_drive 50
Xcompare_buffer clk_cmp compare_drive vdd vss sg13g2_buf_2

* READ FLOPS
* The sequencer reads hi and lo on the clock edge that ends clk_cmp. Only that edge is applied here.
Vread read_source vss PULSE(0 {vdd} {3*decision/4} {edge} {edge} {decision/2 - edge} {decision})
Rread read_source read 50
Vreset reset_source vss PWL(0 0 {decision/2} 0 {decision/2 + edge} {vdd})
Rreset reset_source rst_n 50
Xread_high hi_read read hi rst_n vdd vss sg13g2_dfrbpq_1
Xread_low lo_read read lo rst_n vdd vss sg13g2_dfrbpq_1

.csparam target_value = {target}
.csparam ibias_value = {ibias_nominal}
.csparam decision_value = {decision}
.csparam step_value = {step}
.csparam low_value = {low_from}
.csparam high_value = {high_from}
.csparam low_start_value = {low_start}
.csparam high_start_value = {high_start}
.csparam stop_value = {stop_time}
.csparam half_vdd = {vdd/2}
.csparam sweep_from = {0.7*target}
.csparam sweep_to = {1.3*target}
.csparam sweep_step = {0.01*target}

* KLU, since these runs hold no noise analysis and the extracted window factors far faster with it
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(rep) v(xwindow.ladder_17) v(lad) v(hi_read) v(lo_read) i(vladder)

* STATIC EDGES
* Where rep crosses the two taps with the clock stopped, which leaves out the comparators' offsets.
dc Isweep $&sweep_from $&sweep_to $&sweep_step
let ladder_error = 100*(i(vladder)[0]/(ibias_value*38/37.5) - 1)
echo "ladder_error_pct = $&ladder_error"
let low_difference = v(rep) - v(xwindow.ladder_17)
let high_difference = v(rep) - v(lad)
meas dc low_crossing when low_difference=0
meas dc high_crossing when high_difference=0
let edge_low_dc = 100*(low_crossing/target_value - 1)
let edge_high_dc = 100*(high_crossing/target_value - 1)
echo "edge_low_dc_pct = $&edge_low_dc"
echo "edge_high_dc_pct = $&edge_high_dc"

* SWEPT EDGES
* A decision is read half a decision after it is taken, so the edge lies half a step below the current
* of the first flipped decision, which is the current one decision before the flop moves.
tran 5n $&stop_value
meas tran low_flip when v(lo_read)=$&half_vdd fall=1 td=$&low_start_value
meas tran high_flip when v(hi_read)=$&half_vdd rise=1 td=$&high_start_value
let low_time = low_flip - decision_value
let high_time = high_flip - decision_value
let edge_low = 100*(low_value + step_value*(low_time - low_start_value)/decision_value - 1)
if low_time > high_start_value
  let edge_low = 100*(high_value + step_value*(low_time - high_start_value)/decision_value - 1)
end
let edge_high = 100*(high_value + step_value*(high_time - high_start_value)/decision_value - 1)
echo "edge_low_pct = $&edge_low"
echo "edge_high_pct = $&edge_high"
.endc
