te tank: series RLC branch at t1 (K) across a 50 ohm shunt at t2 (K), given with -D
.temp 27

* BRANCHES
* The series branch resonates at 1.59 GHz, above the band, so Te slopes
* steadily across 1.35 to 1.45 GHz and its largest value sits at a band edge.
Rseries rfin a 20
Lseries a b 10n
Cseries b 0 1p
Rshunt rfin 0 50

Rterm rfin 0 50 noisy=0
Iin 0 rfin dc 0 ac 1

.control
set num_threads=1

* temperatures through dtemp
alter @rseries[dtemp] = $t1 - 300.15
alter @rshunt[dtemp] = $t2 - 300.15

* noise and S11
noise v(rfin) Iin lin 21 1.30e9 1.50e9
setplot noise1
wrdata te_noise.txt onoise_spectrum

ac lin 21 1.30e9 1.50e9
let s11 = 2*v(rfin)/50 - 1
wrdata te_sparam.txt s11
.endc

.end
