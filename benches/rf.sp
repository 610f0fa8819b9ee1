rf: trim search at 27 C and 1.20 V, then Te and S11 of both states at the corner
.param code=8 modev=1 vsup={vdd}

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
Vmode vm 0 {modev*vsup}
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

* Every operating point of the top with the extracted window has ended in gmin stepping, after a plain
* Newton attempt that failed, so that attempt is skipped: the same point, about 1.5 s sooner each.
* KLU would be faster still but breaks .noise.
.options noopiter

.control
set num_threads=1
op
let tcorner = v(tsense)
let vcorner = v(vdd)
set tcor = "$&tcorner"
set vcor = "$&vcorner"

* TRIM SEARCH
* One code per process and passive set, found at 27 C and 1.20 V and held at every temperature and supply.
* reset restores the corner's temperature, so the search sets 27 C again after each reset.
alterparam vsup=1.2
set bestdb = 100
set code = 8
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
op
echo "search_temp_c = $&v(tsense)"
echo "trim_code = $code"
echo "search_s11_db = $bestdb"

* COLD STATE AT THE CORNER
option temp=$tcor
alterparam vsup=$vcor
alterparam code=$code
alterparam modev=1
reset
op
let supply_cold = -1000*i(vdd)
echo "supply_cold_ma = $&supply_cold"
echo "temp_c = $&v(tsense)"
echo "vdd_v = $&v(vdd)"
noise v(rfin) Iin lin 21 1.35e9 1.45e9
echo "noise plot $curplot"
setplot previous
echo "noise plot $curplot"
wrdata te_noise.dat onoise_spectrum
ac lin 21 1.35e9 1.45e9
let s11 = 2*v(rfin)/50 - 1
wrdata te_s11.dat s11
let s11_cold_db = vecmax(db(s11))
echo "s11_cold_db = $&s11_cold_db"

* AMBIENT STATE
alterparam modev=0
reset
op
let supply_ambient = -1000*i(vdd)
echo "supply_ambient_ma = $&supply_ambient"
noise v(rfin) Iin lin 21 1.35e9 1.45e9
setplot previous
wrdata te_noise_ambient.dat onoise_spectrum
ac lin 21 1.35e9 1.45e9
let s11_ambient = 2*v(rfin)/50 - 1
wrdata te_s11_ambient.dat s11_ambient
let s11_ambient_db = vecmax(db(s11_ambient))
echo "s11_ambient_db = $&s11_ambient_db"
.endc
.end
