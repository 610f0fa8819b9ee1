noise_match: Gamma_opt of the cold-state two-port against S11* with the drain load in place, at 1.4 GHz
.param code=8 vsup={vdd}

* WINDOW ENDS
* The window's own units at its DC levels, as in the core bench. The extracted window itself needed over
* 30 minutes a corner here, because its bistable output latches drove the operating points of the trim
* search through thousands of gmin steps, and the rhigh gate resistor keeps rep and lad off the RF path.
.subckt window_ends rep lad vdd vss
XRrep_1_1 vdd rep_string_1_1 vss rppd w=2u l=1.65u b=0
XRrep_1_2 rep_string_1_1 rep_string_1_2 vss rppd w=2u l=1.65u b=0
XRrep_1_3 rep_string_1_2 rep_string_1_3 vss rppd w=2u l=1.65u b=0
XRrep_1_4 rep_string_1_3 rep_string_1_4 vss rppd w=2u l=1.65u b=0
XRrep_1_5 rep_string_1_4 rep vss rppd w=2u l=1.65u b=0
XRrep_2_1 vdd rep_string_2_1 vss rppd w=2u l=1.65u b=0
XRrep_2_2 rep_string_2_1 rep_string_2_2 vss rppd w=2u l=1.65u b=0
XRrep_2_3 rep_string_2_2 rep_string_2_3 vss rppd w=2u l=1.65u b=0
XRrep_2_4 rep_string_2_3 rep_string_2_4 vss rppd w=2u l=1.65u b=0
XRrep_2_5 rep_string_2_4 rep vss rppd w=2u l=1.65u b=0
XRrep_3_1 vdd rep_string_3_1 vss rppd w=2u l=1.65u b=0
XRrep_3_2 rep_string_3_1 rep_string_3_2 vss rppd w=2u l=1.65u b=0
XRrep_3_3 rep_string_3_2 rep_string_3_3 vss rppd w=2u l=1.65u b=0
XRrep_3_4 rep_string_3_3 rep_string_3_4 vss rppd w=2u l=1.65u b=0
XRrep_3_5 rep_string_3_4 rep vss rppd w=2u l=1.65u b=0
XRladder_1 vdd ladder_1 vss rppd w=2u l=1.65u b=0
XRladder_2 ladder_1 ladder_2 vss rppd w=2u l=1.65u b=0
XRladder_3 ladder_2 ladder_3 vss rppd w=2u l=1.65u b=0
XRladder_4 ladder_3 ladder_4 vss rppd w=2u l=1.65u b=0
XRladder_5 ladder_4 ladder_5 vss rppd w=2u l=1.65u b=0
XRladder_6 ladder_5 ladder_6 vss rppd w=2u l=1.65u b=0
XRladder_7 ladder_6 ladder_7 vss rppd w=2u l=1.65u b=0
XRladder_8 ladder_7 ladder_8 vss rppd w=2u l=1.65u b=0
XRladder_9 ladder_8 ladder_9 vss rppd w=2u l=1.65u b=0
XRladder_10 ladder_9 ladder_10 vss rppd w=2u l=1.65u b=0
XRladder_11 ladder_10 ladder_11 vss rppd w=2u l=1.65u b=0
XRladder_12 ladder_11 ladder_12 vss rppd w=2u l=1.65u b=0
XRladder_13 ladder_12 ladder_13 vss rppd w=2u l=1.65u b=0
XRladder_14 ladder_13 ladder_14 vss rppd w=2u l=1.65u b=0
XRladder_15 ladder_14 ladder_15 vss rppd w=2u l=1.65u b=0
XRladder_16 ladder_15 ladder_16 vss rppd w=2u l=1.65u b=0
XRladder_17 ladder_16 ladder_17 vss rppd w=2u l=1.65u b=0
XRladder_18 ladder_17 ladder_18 vss rppd w=2u l=1.65u b=0
XRladder_19 ladder_18 ladder_19 vss rppd w=2u l=1.65u b=0
XRladder_20 ladder_19 ladder_20 vss rppd w=2u l=1.65u b=0
XRladder_21 ladder_20 ladder_21 vss rppd w=2u l=1.65u b=0
XRladder_22 ladder_21 ladder_22 vss rppd w=2u l=1.65u b=0
XRladder_23 ladder_22 lad vss rppd w=2u l=1.65u b=0
.ends window_ends

* SUPPLIES AND PINS
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iibias_a vib ibias_a 50u
Rib_a vib ibias_a 1meg
Iibias_b vib ibias_b 50u
Rib_b vib ibias_b 1meg
Vt0 t0 0 {vsup*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vsup*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vsup*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vsup*floor(code/8)}
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Vcold vc 0 {vsup}
Rcold vc cold 1k
Vpre pre 0 0

* TWO-PORT WITH PORT 2 AT THE DRAIN
* The sequencer is left out and its outputs are held by sources (cold state, no precharge, clock stopped).
Xrf_a rfin_a gate_a src_a drain_a ibias_a trim0 trim1 trim2 trim3 cold pre rep_a lad_a nbias_a 0 vdd 0 acl_rf_path
Xends_a rep_a lad_a vdd 0 window_ends
Cwire_rep_a rep_a 0 15f
Cwire_lad_a lad_a 0 15f
V1 rfin_a 0 dc 0 ac 0 portnum 1 z0 50
V2 drain_a 0 dc {vsup} ac 0 portnum 2 z0 50

* ONE-PORT WITH THE LOAD IN PLACE
* Iin_b stays at zero during sp and is raised for the ac runs alone. It adds no port source, because
* sp gives SOpt only with exactly two.
Xrf_b rfin_b gate_b src_b drain_b ibias_b trim0 trim1 trim2 trim3 cold pre rep_b lad_b nbias_b 0 vdd 0 acl_rf_path
Vsense_b vdd vdd_b 0
Xload_b drain_b vdd_b 0 acl_load
Xends_b rep_b lad_b vdd 0 window_ends
Cwire_rep_b rep_b 0 15f
Cwire_lad_b lad_b 0 15f
Rterm_b rfin_b 0 50
Iin_b 0 rfin_b dc 0 ac 0

* corner sensors, read once before the search moves temperature and supply
Btemp tsense 0 v=temper
Rtemp tsense 0 1k

.include $ROOT/spice/acl_rf_path.spice

.control
set num_threads=1
op
let tcorner = v(tsense)
let vcorner = v(vdd)
set tcor = "$&tcorner"
set vcor = "$&vcorner"

* TRIM SEARCH
* The rf bench's search on the one-port copy, at 27 C and 1.20 V, so that the figure belongs to the code
* in use. reset restores the corner's temperature, so 27 C is set again after each reset.
alterparam vsup=1.2
set bestdb = 100
set code = 8
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$kk
  reset
  option temp=27
  alter iin_b acmag=1
  ac lin 11 1.35e9 1.45e9
  let worst = vecmax(db(2*v(rfin_b)/50 - 1))
  if worst < $bestdb
    set bestdb = "$&worst"
    set code = $kk
  end
end
op
echo "search_temp_c = $&v(tsense)"
echo "trim_code = $code"
echo "search_s11_db = $bestdb"

* BACK AT THE CORNER
option temp=$tcor
alterparam vsup=$vcor
alterparam code=$code
reset
alter iin_b acmag=0
op
echo "temp_c = $&v(tsense)"
let iport = -1000*i(v2)
let iload = 1000*i(vsense_b)
let err = 100*abs(iport/iload - 1)
echo "idrain_port_ma = $&iport"
echo "idrain_load_ma = $&iload"
echo "idrain_mismatch_pct = $&err"
if err > 5
  echo "noise_match: drain current with port 2 differs from the loaded one by $&err percent"
  quit 1
end

* NOISE PARAMETERS
sp lin 1 1.4e9 1.4e9 1
let gopt_re = real(SOpt)
let gopt_im = imag(SOpt)
let nfmin = real(NFmin)
set gopt_re = "$&gopt_re"
set gopt_im = "$&gopt_im"
echo "nfmin_db = $&nfmin"

* INPUT REFLECTION WITH THE LOAD
alter iin_b acmag=1
ac lin 1 1.4e9 1.4e9
let s11 = 2*v(rfin_b)/50 - 1
let gopt = $gopt_re + j($gopt_im)
let gopt_distance = mag(gopt - conj(s11))
let gopt_mag = mag(gopt)
let gopt_deg = 180/pi*ph(gopt)
let s11_mag = mag(s11)
let s11_deg = 180/pi*ph(s11)
echo "gopt_distance = $&gopt_distance"
echo "gopt_mag = $&gopt_mag"
echo "gopt_deg = $&gopt_deg"
echo "s11_mag = $&s11_mag"
echo "s11_deg = $&s11_deg"
.endc
.end
