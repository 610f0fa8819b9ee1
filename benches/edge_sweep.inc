* Bench current searched into rep, the comparator clock and the read flops, shared by the edges and window
* benches. The deck around it defines ibias_nominal, rep, lad, clk_cmp, hi, lo and the Vladder sense.

.param target = {12*ibias_nominal*(0.8 + 0.4*8/15)}
.param decision = 40n
.param edge = 0.1n

* SEARCH
* Each edge is a successive-approximation search of the bench current about its static crossing. The
* steps shrink by radix < 2, so the later steps can undo a decision that the preamplifiers misjudged while
* still settling from the previous step. The search ends within half_range/radix^decisions of the edge.
* The first decision after the operating point lacks the comparators' kickback and is not read.
.param decisions = 9
.param radix = 1.6
.param half_range = 0.03
.param first_step = {half_range*(radix - 1)/radix}
.param last_step = {first_step*pow(radix, 1 - decisions)}
.param reach = {half_range*(1 - pow(radix, -decisions))}
.param low_first = 1
.param high_first = {low_first + decisions + 1}
.param low_start = {low_first*decision}
.param stop_time = {(high_first + decisions - 0.1)*decision}
.param update_start = {3*decision/4 + 0.5n}
.param update_width = 1n
.param handover = {(low_first + decisions - 1)*decision + update_start}
.param hold = 1p

* BENCH CURRENT
* The search reaches rep through a cascode, so its current does not depend on rep.
Vcascode cascode vss {0.69*vdd}
XMsweep rep cascode sweep vss sg13_lv_nmos w=88u l=0.13u ng=16
Isweep sweep vss 0
Bsearch sweep vss I = {target}*(v(low)*(1 - v(phase)) + v(high)*v(phase))

* SEARCH STATE
* low and high hold each search's current in units of the target. Their centres are zero for the static
* sweep and are set to the static crossings before the transient. After each read, update moves the
* current one step up or down as the read flop says. phase hands rep to the upper search after the last
* lower decision, and the decision that follows is left unread while the upper preamplifier settles.
* Each hold capacitor sits on its centre source, not on vss. Where the operating point fails, ngspice's
* transient operating point starts every capacitor from zero, and a hold to vss was left far below its
* centre (0.742 against 0.848 at typ, sample 7), so the search ran out of range.
Vlow_centre low_centre vss 0
Vhigh_centre high_centre vss 0
Rlow_hold low low_centre 1e12
Clow_hold low low_centre {hold}
Rhigh_hold high high_centre 1e12
Chigh_hold high high_centre {hold}
Vphase phase vss PWL(0 0 {handover} 0 {handover + update_width} 1)
Vupdate update vss PULSE(0 1 {update_start} {edge} {edge} {update_width - edge} {decision})
Blow_update vss low I = {hold*first_step/update_width}*v(update)*(2*v(lo_read)/{vdd} - 1)
+ *pow({radix}, -floor(time/{decision} - {low_first}))*u(time - {low_start})*u({handover + decision/2} - time)
Bhigh_update vss high I = {hold*first_step/update_width}*v(update)*(1 - 2*v(hi_read)/{vdd})
+ *pow({radix}, -floor(time/{decision} - {high_first}))*u(time - {high_first*decision})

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
.csparam reach_value = {reach}
.csparam last_step_value = {last_step}
.csparam half_range_pct = {100*half_range}
.csparam low_start_value = {low_start}
.csparam stop_value = {stop_time}
.csparam step_time = {decision/8}
.csparam sweep_from = {0.7*target}
.csparam sweep_to = {1.3*target}
.csparam sweep_step = {0.01*target}

* KLU, since these runs hold no noise analysis and the extracted window factors far faster with it
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(rep) v(xwindow.ladder_17) v(lad) v(hi_read) v(lo_read) i(vladder) v(low) v(high)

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

* SEARCHED EDGES
* A search that took every step one way has not found its edge inside its range.
let low_centre = low_crossing/target_value
let high_centre = high_crossing/target_value
alter vlow_centre dc = $&low_centre
alter vhigh_centre dc = $&high_centre
tran $&step_time $&stop_value
* The transient has its own plot, so it reads the centres back from its start.
let low_centre = v(low)[0]
let high_centre = v(high)[0]
let low_found = v(low)[length(time) - 1]
let high_found = v(high)[length(time) - 1]
let edge_low = 100*(low_found - 1)
let edge_high = 100*(high_found - 1)
echo "edge_low_pct = $&edge_low"
echo "edge_high_pct = $&edge_high"
if abs(low_found - low_centre) > reach_value - last_step_value
  echo "Error: edge_low_pct lies more than $&half_range_pct% of the target from edge_low_dc_pct, outside the search"
end
if abs(high_found - high_centre) > reach_value - last_step_value
  echo "Error: edge_high_pct lies more than $&half_range_pct% of the target from edge_high_dc_pct, outside the search"
end
.endc
