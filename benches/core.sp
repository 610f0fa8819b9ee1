core: acl_core alone in its match, Ls and load, trim search at 27 C and 1.20 V, then Te of the cold state at the corner
.param code=8 vsup={vdd}
.param lg=8.4n llf=60n ls=1.3n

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
* outside a self-test the sequencer passes mode to cold and holds pre low
Vcold cold_source 0 {vsup}
Rcold cold_source cold 1k
Vpre pre_source 0 0
Rpre pre_source pre 1k

* DEVICE AND PORT
Xdut rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad nbias vdd 0 acl_core
Rterm rfin 0 50 noisy=0
Iin 0 rfin dc 0 ac 1

* INPUT MATCH
* The inductors are an L and the series resistance of Q = 15 at 1.4 GHz, as in the lumped inductor.
XCblk rfin n1 cap_cmim w=81.6u l=81.6u
XCp n1 0 cap_cmim w=14u l=14u
Lg n1 lg_loss {lg}
RLg lg_loss gate {2*3.14159265*1.4e9*lg/15}
XRs rfin nlf 0 rppd w=20u l=0.5u b=0
Llf nlf llf_loss {llf}
RLlf llf_loss 0 {2*3.14159265*1.4e9*llf/15}

* SOURCE DEGENERATION
Ls src ls_loss {ls}
RLs ls_loss 0 {2*3.14159265*1.4e9*ls/15}

* DRAIN LOAD AND SUPPLY DECOUPLING
XRload vdd drain 0 rppd w=20u l=3.5u b=0
XCdec vdd 0 cap_cmim w=100u l=100u

* WINDOW LOADS
* The window's own units at its DC levels. Three strings of five units are the 5/3 of a unit that its
* twelve strings of twenty make. Its preamplifier input gates are left out, as the rhigh gate resistor
* isolates the replica from rep and lad.
XRrep_1_1 vdd rep_string_1_1 0 rppd w=2u l=1.65u b=0
XRrep_1_2 rep_string_1_1 rep_string_1_2 0 rppd w=2u l=1.65u b=0
XRrep_1_3 rep_string_1_2 rep_string_1_3 0 rppd w=2u l=1.65u b=0
XRrep_1_4 rep_string_1_3 rep_string_1_4 0 rppd w=2u l=1.65u b=0
XRrep_1_5 rep_string_1_4 rep 0 rppd w=2u l=1.65u b=0
XRrep_2_1 vdd rep_string_2_1 0 rppd w=2u l=1.65u b=0
XRrep_2_2 rep_string_2_1 rep_string_2_2 0 rppd w=2u l=1.65u b=0
XRrep_2_3 rep_string_2_2 rep_string_2_3 0 rppd w=2u l=1.65u b=0
XRrep_2_4 rep_string_2_3 rep_string_2_4 0 rppd w=2u l=1.65u b=0
XRrep_2_5 rep_string_2_4 rep 0 rppd w=2u l=1.65u b=0
XRrep_3_1 vdd rep_string_3_1 0 rppd w=2u l=1.65u b=0
XRrep_3_2 rep_string_3_1 rep_string_3_2 0 rppd w=2u l=1.65u b=0
XRrep_3_3 rep_string_3_2 rep_string_3_3 0 rppd w=2u l=1.65u b=0
XRrep_3_4 rep_string_3_3 rep_string_3_4 0 rppd w=2u l=1.65u b=0
XRrep_3_5 rep_string_3_4 rep 0 rppd w=2u l=1.65u b=0
XRladder_1 vdd ladder_1 0 rppd w=2u l=1.65u b=0
XRladder_2 ladder_1 ladder_2 0 rppd w=2u l=1.65u b=0
XRladder_3 ladder_2 ladder_3 0 rppd w=2u l=1.65u b=0
XRladder_4 ladder_3 ladder_4 0 rppd w=2u l=1.65u b=0
XRladder_5 ladder_4 ladder_5 0 rppd w=2u l=1.65u b=0
XRladder_6 ladder_5 ladder_6 0 rppd w=2u l=1.65u b=0
XRladder_7 ladder_6 ladder_7 0 rppd w=2u l=1.65u b=0
XRladder_8 ladder_7 ladder_8 0 rppd w=2u l=1.65u b=0
XRladder_9 ladder_8 ladder_9 0 rppd w=2u l=1.65u b=0
XRladder_10 ladder_9 ladder_10 0 rppd w=2u l=1.65u b=0
XRladder_11 ladder_10 ladder_11 0 rppd w=2u l=1.65u b=0
XRladder_12 ladder_11 ladder_12 0 rppd w=2u l=1.65u b=0
XRladder_13 ladder_12 ladder_13 0 rppd w=2u l=1.65u b=0
XRladder_14 ladder_13 ladder_14 0 rppd w=2u l=1.65u b=0
XRladder_15 ladder_14 ladder_15 0 rppd w=2u l=1.65u b=0
XRladder_16 ladder_15 ladder_16 0 rppd w=2u l=1.65u b=0
XRladder_17 ladder_16 ladder_17 0 rppd w=2u l=1.65u b=0
XRladder_18 ladder_17 ladder_18 0 rppd w=2u l=1.65u b=0
XRladder_19 ladder_18 ladder_19 0 rppd w=2u l=1.65u b=0
XRladder_20 ladder_19 ladder_20 0 rppd w=2u l=1.65u b=0
XRladder_21 ladder_20 ladder_21 0 rppd w=2u l=1.65u b=0
XRladder_22 ladder_21 ladder_22 0 rppd w=2u l=1.65u b=0
XRladder_23 ladder_22 lad 0 rppd w=2u l=1.65u b=0
* nbias carries the gates of the two preamplifier tails and of the bias-presence sense
XMtail_high vdd nbias 0 0 sg13_lv_nmos w=36u l=2u ng=36
XMtail_low vdd nbias 0 0 sg13_lv_nmos w=36u l=2u ng=36
XMbias_sense vdd nbias 0 0 sg13_lv_nmos w=8u l=2u ng=8

* WIRE LOADS
* the estimates of the match, the load and the top
Cwire_rfin rfin 0 15f
Cwire_n1 n1 0 5f
Cwire_gate gate 0 10f
Cwire_src src 0 7f
Cwire_drain drain 0 9f
Cwire_rep rep 0 15f
Cwire_lad lad 0 15f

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
* The rf bench's search, at 27 C and 1.20 V. reset restores the corner's temperature, so 27 C is set again
* after each reset.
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
reset
op
echo "temp_c = $&v(tsense)"
echo "vdd_v = $&v(vdd)"
noise v(rfin) Iin lin 21 1.35e9 1.45e9
setplot previous
wrdata te_noise.dat onoise_spectrum
ac lin 21 1.35e9 1.45e9
let s11 = 2*v(rfin)/50 - 1
wrdata te_s11.dat s11
let s11_cold_db = vecmax(db(s11))
echo "s11_cold_db = $&s11_cold_db"
.endc
.end
