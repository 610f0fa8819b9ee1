supply: Te of the cold state at 1.08, 1.20 and 1.32 V with the trim code held
.param code=8 vsup={vdd}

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

* Every operating point of the top with the extracted window has ended in gmin stepping, after a plain
* Newton attempt that failed, so that attempt is skipped: the same point, about 1.5 s sooner each.
* KLU would be faster still but breaks .noise.
.options noopiter

.control
set num_threads=1

* TRIM SEARCH
* The code is found once at 1.20 V, as in production test, and held over the supply range.
alterparam vsup=1.2
set bestdb = 100
set code = 8
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$kk
  reset
  ac lin 11 1.35e9 1.45e9
  let worst = vecmax(db(2*v(rfin)/50 - 1))
  if worst < $bestdb
    set bestdb = "$&worst"
    set code = $kk
  end
end
echo "trim_code = $code"
alterparam code=$code

* SUPPLY SWEEP
foreach millivolts 1080 1200 1320
  let volts = $millivolts/1000
  set volts = "$&volts"
  alterparam vsup=$volts
  reset
  op
  let supply = -1000*i(vdd)
  echo "supply_{$millivolts}_ma = $&supply"
  noise v(rfin) Iin lin 21 1.35e9 1.45e9
  setplot previous
  wrdata te_noise_{$millivolts}.dat onoise_spectrum
  ac lin 21 1.35e9 1.45e9
  let s11 = 2*v(rfin)/50 - 1
  wrdata te_s11_{$millivolts}.dat s11
  let s11_db = vecmax(db(s11))
  echo "s11_{$millivolts}_db = $&s11_db"
end
.endc
.end
