te pad: 3 dB T pad at t1 (K) ahead of a 50 ohm termination at t2 (K), given with -D
.temp 27

* PAD
* Series arms 50 (3 - 2 sqrt2) and shunt 100 sqrt2 give exactly half power.
Rpad1 rfin mid 8.5786438
Rpad2 mid 0 141.42136
Rpad3 mid out 8.5786438
Rload out 0 50

Rterm rfin 0 50 noisy=0
Iin 0 rfin dc 0 ac 1

.control
set num_threads=1

* temperatures through dtemp
alter @rpad1[dtemp] = $t1 - 300.15
alter @rpad2[dtemp] = $t1 - 300.15
alter @rpad3[dtemp] = $t1 - 300.15
alter @rload[dtemp] = $t2 - 300.15

* noise and S11
noise v(rfin) Iin lin 21 1.30e9 1.50e9
setplot noise1
wrdata te_noise.txt onoise_spectrum

ac lin 21 1.30e9 1.50e9
let s11 = 2*v(rfin)/50 - 1
wrdata te_sparam.txt s11
.endc

.end
