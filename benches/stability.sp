stability: mu with port 2 in place of the drain load, and Gamma_in with the load, at every trim code
.param code=8 vsup={vdd}

* SUPPLIES AND PINS
Vdd vdd 0 {vsup}
Iibias_a vdd ibias_a 50u
Iibias_b vdd ibias_b 50u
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
Vclk clk 0 0

* TWO-PORT WITH PORT 2 AT THE DRAIN
* The sequencer is left out and its outputs are held by sources (cold state, no precharge, clock stopped).
Xrf_a rfin_a gate_a src_a drain_a ibias_a trim0 trim1 trim2 trim3 cold pre rep_a lad_a nbias_a 0 vdd 0 acl_rf_path
Xwindow_a rep_a lad_a nbias_a clk vdd 0 hi_a lo_a acl_window
Cwire_rep_a rep_a 0 15f
Cwire_lad_a lad_a 0 15f
V1 rfin_a 0 dc 0 ac 1 portnum 1 z0 50
V2 drain_a 0 dc {vsup} ac 0 portnum 2 z0 50

* ONE-PORT WITH THE LOAD IN PLACE
Xrf_b rfin_b gate_b src_b drain_b ibias_b trim0 trim1 trim2 trim3 cold pre rep_b lad_b nbias_b 0 vdd 0 acl_rf_path
Vsense_b vdd vdd_b 0
Xload_b drain_b vdd_b 0 acl_load
Xwindow_b rep_b lad_b nbias_b clk vdd 0 hi_b lo_b acl_window
Cwire_rep_b rep_b 0 15f
Cwire_lad_b lad_b 0 15f
V3 rfin_b 0 dc 0 ac 0 portnum 3 z0 50

.include $ROOT/spice/acl_rf_path.spice

* KLU, since sp here runs without noise and the extracted window factors far faster with it
.options klu

.control
set num_threads=1
set mumin = 100
set gmax = 0
set ierr = 0
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$kk
  reset
  op
  let iload = 1000*i(vsense_b)
  let iport = -1000*i(v2)
  let err = 100*abs(iport/iload - 1)
  echo "code $kk idrain_port_ma $&iport idrain_load_ma $&iload"
  if err > $ierr
    set ierr = "$&err"
  end
  if $kk = 8
    set iport8 = "$&iport"
    set iload8 = "$&iload"
  end
  sp dec 40 0.1e9 10e9
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
  let mumin_k = vecmin(mu)
  let gamma_k = mag(S_3_3)
  let gmax_k = vecmax(gamma_k)
  let fmu_k = vecmax(real(frequency)*(mu le mumin_k))/1e9
  let fgamma_k = vecmax(real(frequency)*(gamma_k ge gmax_k))/1e9
  echo "code $kk mu_min $&mumin_k at $&fmu_k GHz gamma_in_max $&gmax_k at $&fgamma_k GHz"
  set curves = stability_code_{$kk}.dat
  wrdata $curves mu gamma_k
  if mumin_k < $mumin
    set mumin = "$&mumin_k"
    set fmu = "$&fmu_k"
  end
  if gmax_k > $gmax
    set gmax = "$&gmax_k"
    set fgamma = "$&fgamma_k"
  end
end
echo "idrain_port_ma = $iport8"
echo "idrain_load_ma = $iload8"
echo "idrain_mismatch_pct = $ierr"
if $ierr > 5
  echo "stability: drain current with port 2 differs from the loaded one by $ierr percent"
  quit 1
end
echo "mu_min = $mumin"
echo "mu_min_ghz = $fmu"
echo "gamma_in_max = $gmax"
echo "gamma_in_max_ghz = $fgamma"
.endc
.end
