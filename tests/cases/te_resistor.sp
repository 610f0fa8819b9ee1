te resistor: one resistor at rfin, value rdut and temperature tdut (K) given with -D
.temp 27

Rdut rfin 0 50
Rterm rfin 0 50 noisy=0
Iin 0 rfin dc 0 ac 1

.control
set num_threads=1

* resistor value and temperature
* Temperatures are set through dtemp. In .noise, ngspice 45 adds an instance
* temp= value (in C) to the circuit temperature, so temp=-196.15 gives 104 K.
alter rdut resistance = $rdut
alter @rdut[dtemp] = $tdut - 300.15

* noise and S11
noise v(rfin) Iin lin 21 1.30e9 1.50e9
setplot noise1
wrdata te_noise.txt onoise_spectrum

ac lin 21 1.30e9 1.50e9
let s11 = 2*v(rfin)/50 - 1
wrdata te_sparam.txt s11
.endc

.end
