budget: share of each element in the cold state's Te at 1.4 GHz, after the rf bench's trim search
.param code=8 vsup={vdd} budget_code=-1
.csparam budget_code_value={budget_code}

* SUPPLIES AND PINS
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iibias vib ibias 50u
Rib vib ibias 1meg
Vt0 t0 0 {vsup*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vsup*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vsup*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vsup*floor(code/8)}
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Vmode vm 0 {vsup}
Rmode vm mode 1k
Vclk clk 0 0
Vrst rst_n 0 0
Vstart start 0 0

* DEVICE AND PORT
Xdut rfin ibias trim0 trim1 trim2 trim3 mode clk rst_n start busy pass fault0 fault1 fault2 vdd 0 acl_top
Rterm rfin 0 50 noisy=0
Iin 0 rfin dc 0 ac 1
.include $ROOT/spice/acl_top.spice

* corner sensors, read once before the search moves temperature and supply
Btemp tsense 0 v=temper
Rtemp tsense 0 1k

.control
set num_threads=1
op
let tcorner = v(tsense)
let vcorner = v(vdd)
set tcor = "$&tcorner"
set vcor = "$&vcorner"

* TRIM SEARCH
* the rf bench's search, so that the budget belongs to the code in use, unless budget_code gives one
alterparam vsup=1.2
set code = 8
if budget_code_value < 0
  set bestdb = 100
  foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code=$kk
    reset
    option temp=27
    ac lin 11 1.35e9 1.45e9
    let worst = vecmax(db(2*v(rfin)/50 - 1))
    if worst < $bestdb
      set bestdb = "$&worst"
      set code = $kk
    end
  end
else
  let fixed_code = floor(budget_code_value)
  set code = "$&fixed_code"
end
echo "trim_code = $code"

* COLD STATE AT THE CORNER
option temp=$tcor
alterparam vsup=$vcor
alterparam code=$code
reset
op
let supply_cold = -1000*i(vdd)
echo "supply_cold_ma = $&supply_cold"

* TE AS THE RF BENCH TAKES IT
noise v(rfin) Iin lin 21 1.35e9 1.45e9
setplot previous
wrdata te_noise.dat onoise_spectrum
ac lin 21 1.35e9 1.45e9
let s11 = 2*v(rfin)/50 - 1
wrdata te_s11.dat s11

* CONTRIBUTIONS
* The trailing 1 makes ngspice keep every noise generator's share of onoise at the one frequency. At a
* single frequency there is no integrated plot, so the density plot stays current. It goes out as an
* ASCII rawfile, because its vector names hold spaces.
noise v(rfin) Iin lin 1 1.4e9 1.4e9 1
set filetype=ascii
write budget_noise.raw
ac lin 1 1.4e9 1.4e9
let s11_spot = 2*v(rfin)/50 - 1
wrdata budget_s11.dat s11_spot
.endc
.end
