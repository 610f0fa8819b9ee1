selftest: whole top from mode = 0 through the self-test sequence at code 8
.param tclk=20n tedge=0.2n trst=20n tstart=60n

* SEQUENCER TIMING
* Both counts must equal those of rtl/acl_seq.sv, cold_settle as COLD_SETTLE and sequence as the
* sequence_cycles that the sequencer's own bench prints. The run stops two cycles after busy falls.
.param cold_settle=20
.param sequence=57
.param tstop={tstart + (sequence + 2)*tclk}
.csparam cold_settle_time={cold_settle*tclk}
.csparam tstop_value={tstop}

* SUPPLY AND BENCH CURRENT
Vdd vdd 0 {vdd}
Vib vib 0 {vdd}
Iibias vib ibias 50u
Rib vib ibias 1meg

* TESTER PINS
* The tester runs the self-test at code 8, with every pin behind 1 kohm and 0.2 ns edges.
Vt3 t3 0 {vdd}
Rt0 0 trim0 1k
Rt1 0 trim1 1k
Rt2 0 trim2 1k
Rt3 t3 trim3 1k
Rmode 0 mode 1k
Vclk clk_source 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 {trst} 0 {trst + tedge} {vdd})
Rrst rst_source rst_n 1k
Vstart start_source 0 PWL(0 0 {tstart} 0 {tstart + tedge} {vdd})
Rstart start_source start 1k

* DEVICE AND PORT
* rfin sees the receiver's 50 ohm, as in use.
Xdut rfin ibias trim0 trim1 trim2 trim3 mode clk rst_n start busy pass fault0 fault1 fault2 vdd 0 acl_top
Rport rfin 0 50
Cbusy busy 0 10f
Cpass pass 0 10f
Cf0 fault0 0 10f
Cf1 fault1 0 10f
Cf2 fault2 0 10f
.include $ROOT/spice/acl_top.spice

* KLU, since the run holds no noise analysis and the extracted window factors far faster with it
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(vdd) v(busy) v(pass) v(fault0) v(fault1) v(fault2) v(xdut.cold) v(xdut.pre) v(xdut.clk_cmp) v(xdut.hi) v(xdut.lo) v(xdut.gate) v(xdut.rep) i(vdd)
* The reset and start edges fall between clock edges, and the 0.2 ns source edges are breakpoints,
* so a step limit of 1 ns leaves every edge resolved while the quiet half cycles go faster.
tran 0.1n $&tstop_value 0 1n
wrdata selftest_waves.dat v(xdut.cold) v(xdut.pre) v(xdut.clk_cmp) v(xdut.hi) v(xdut.lo) v(xdut.gate) v(xdut.rep) v(busy) v(pass)

* VERDICT
* pass counts only when busy rose and fell again, and the latched pass is high with fault code 0.
let last = length(time) - 1
let half = v(vdd)[0]/2
let busy_seen = vecmax(v(busy)) gt half
let busy_done = v(busy)[last] lt half
let pass_high = v(pass)[last] gt half
let fault_code = (v(fault0)[last] gt half) + 2*(v(fault1)[last] gt half) + 4*(v(fault2)[last] gt half)
let verdict = busy_seen*busy_done*pass_high*(fault_code eq 0)
echo "pass = $&verdict"
echo "fault_code = $&fault_code"

* STATE WINDOWS
meas tran t_busy_rise when v(busy)=0.6 rise=1
meas tran t_busy_fall when v(busy)=0.6 fall=1
meas tran t_cold_rise when v(xdut.cold)=0.6 rise=1
meas tran t_cold_fall when v(xdut.cold)=0.6 fall=1
let sequence_us = 1e6*(t_busy_fall - t_busy_rise)
echo "sequence_us = $&sequence_us"
let cold_from = t_cold_rise + cold_settle_time
let gate_to = t_cold_fall - 20e-9
set cold_from = "$&cold_from"
set cold_to = "$&t_cold_fall"
set gate_to = "$&gate_to"
set amb_to = "$&t_busy_fall"

* SUPPLY CURRENT
* Each state is averaged after its settle: cold over its decisions, and ambient until busy falls.
meas tran idd_cold avg i(vdd) from=$cold_from to=$cold_to
meas tran idd_ambient avg i(vdd) from=$cold_to to=$amb_to
let idd_cold_ma = -1000*idd_cold
let idd_ambient_ma = -1000*idd_ambient
let idd_ma = max(idd_cold_ma, idd_ambient_ma)
echo "idd_cold_ma = $&idd_cold_ma"
echo "idd_ambient_ma = $&idd_ambient_ma"
echo "idd_ma = $&idd_ma"

* GATE SETTLE
* residual of the core gate at the first cold decision against its value one cycle before the cold state ends
let t_decide = t_cold_rise + cold_settle_time
set t_decide = "$&t_decide"
meas tran vgate_decide find v(xdut.gate) at=$t_decide
meas tran vgate_end find v(xdut.gate) at=$gate_to
let gate_residual_mv = 1000*abs(vgate_decide - vgate_end)
echo "gate_residual_mv = $&gate_residual_mv"
.endc
.end
