.subckt acl_core rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad nbias vdd vss

* RF CORE
* 1144 um = 13 x the reference, for 7.9 mA at code 8 and about 1.7 pF of gate capacitance
XMcore mid gate src vss sg13_lv_nmos w=1144u l=0.13u ng=208
XMcasc drain vcas mid vss sg13_lv_nmos w=1144u l=0.13u ng=208
* Cgs lowers omega_T at the same current density, so Ls can be large enough to put Gamma_opt on S11*
* while the gate still matches at the middle trim code. The bias and the replica do not see it.
XCgs gate src cap_cmim w=10u l=10u  ; 0.15 pF

* CASCODE NODE DAMPING
* With a reactive source at the gate, Cgd of Mcore turns the core's drain into a negative resistance
* from 0.5 to 2 GHz (down to about -40 ohm), and the cascode passes it to the output. Rmid loads mid
* at RF to cancel it. Cmid blocks DC and is below 50 ohm from 0.45 GHz up.
XRmid mid middamp vss rppd w=20u l=2.45u b=0  ; 0.7 of the first length, for mu in band and 0.4 K
XCmid middamp vss cap_cmim w=70u l=70u  ; 7.4 pF

* DRAIN DAMPING
* The drain's own capacitance leaves |S22| near 0.93 at 10 GHz, which sets mu there. Rdd and Cdd load the
* drain above a few GHz and barely in band (Cdd is -j230 ohm at 1.4 GHz).
XRdd drain dd vss rppd w=20u l=3.5u b=0
XCdd dd vss cap_cmim w=18u l=18u  ; 0.49 pF

* GATE BIAS
* Rb keeps the bias network out of the band noise (about 1 K)
XRb vref gate vss rhigh w=0.5u l=7.4u b=0
* Each precharge switch is a transmission gate, because near 0.58 V at slow_cold an nMOS alone is barely on.
XSpre_bn vref pre gate vss sg13_lv_nmos w=40u l=0.13u ng=8
XSpre_bp vref preb gate vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMpre_n preb pre vss vss sg13_lv_nmos w=2u l=0.13u
XMpre_p preb pre vdd vdd sg13_lv_pmos w=4u l=0.13u

* MODE SWITCHES
* S1 is an RF short at slow_cold and 1.08 V (below 20 ohm)
XS1 gate ambf vss vss sg13_lv_nmos w=160u l=0.13u ng=32
* AMBIENT TERMINATION
* With the gate grounded, Lg and Cp resonate well above the band, so the port sees an inductive
* susceptance. Camb in series with Ramb cancels it, which needs Ramb and S2 together below 50 ohm.
XS2 ramb ambf vss vss sg13_lv_nmos w=200u l=0.13u ng=40  ; wide, as the model's channel noise runs above thermal
XRamb rfin ramb_cap vss rppd w=10u l=1.05u b=0
XCamb ramb_cap ramb cap_cmim w=55u l=55u  ; 4.5 pF

* MODE BUFFER
* three stages, so amb is the inverse of cold with the drive for S1 and S2
XMi1n cold1 cold vss vss sg13_lv_nmos w=1u l=0.13u
XMi1p cold1 cold vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi2n cold2 cold1 vss vss sg13_lv_nmos w=2u l=0.13u
XMi2p cold2 cold1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMi3n amb cold2 vss vss sg13_lv_nmos w=6u l=0.13u
XMi3p amb cold2 vdd vdd sg13_lv_pmos w=12u l=0.13u
* The last stage's channel noise reached the gate through the gate capacitance of S1 and S2 (2.8 K of Te).
* Rambf (13 kohm) and that capacitance filter it, and Rambf's own noise, with a corner far below the band.
XRambf amb ambf vss rhigh w=0.5u l=4u b=0

* REFERENCE AND REPLICA
* One instance a finger, 16 each, 11.4 um2 in all. The kit draws the length once an instance, and a
* 2 nm length step of all of Mref moves the replica by 3.4%, so fewer instances left a sigma of 3.2%.
XMref1 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref2 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref3 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref4 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref5 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref6 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref7 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref8 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref9 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref10 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref11 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref12 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref13 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref14 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref15 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMref16 rmid vref vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrc vref vcas rmid vss sg13_lv_nmos w=88u l=0.13u ng=16
XCref vref vss cap_cmim w=60u l=60u

XRrep gate repg vss rhigh w=0.5u l=7.4u b=0
XSpre_rn gate pre repg vss sg13_lv_nmos w=4u l=0.13u
XSpre_rp gate preb repg vdd sg13_lv_pmos w=4u l=0.13u
XMrep1 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep2 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep3 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep4 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep5 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep6 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep7 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep8 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep9 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep10 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep11 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep12 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep13 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep14 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep15 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrep16 repmid repg vss vss sg13_lv_nmos w=5.5u l=0.13u
XMrepc rep vcas_rep repmid vss sg13_lv_nmos w=352u l=0.13u ng=64  ; wide, so the regulator has headroom for its gate

* REPLICA DRAIN REGULATION
* Holds repmid at rmid, so the replica and Mref see the same drain voltage. With one cascode gate for both,
* the replica's cascode (drain near vdd - 0.25 V) sat 16 to 46 mV lower in Vgs than Mref's (drain at vref)
* through DIBL, and the replica ran 1.8 to 4.5% above Mref.
XMota_tail ota_tail vcp vdd vdd sg13_lv_pmos w=2u l=4u  ; copy of the cascode bias diode, 5.3 uA
XMota_rep vcas_rep repmid ota_tail vdd sg13_lv_pmos w=2u l=4u ng=2
XMota_ref ota_ref rmid ota_tail vdd sg13_lv_pmos w=2u l=4u ng=2
XMota_load_ref ota_ref ota_ref vss vss sg13_lv_nmos w=1u l=10u
XMota_load_rep vcas_rep ota_ref vss vss sg13_lv_nmos w=0.95u l=10u  ; 5% narrow, for the offset of its higher drain
XCota vcas_rep vss cap_cmim w=10u l=10u

* CASCODE BIAS
* divider, so the core's and Mref's cascodes share one gate and one drain voltage below them
XRc1 vdd vcas vss rppd w=0.5u l=6u b=0
XRc2 vcas vss vss rppd w=0.5u l=13.5u b=0
XCcas vcas vss cap_cmim w=30u l=30u

* BENCH CURRENT INPUT
* The bench current passes a copy of the DAC and ladder cascodes before its diode, so the ibias pin is their
* gate and their sources sit at the diode's voltage at every corner. An rppd-fed bias stack left the ladder
* 2.7% low at the slow corners and the DAC 4% low.
XMbc ibias ibias nbias vss sg13_lv_nmos w=38u l=1u ng=38  ; cascode density at 50 uA
XMb nbias nbias vss vss sg13_lv_nmos w=75u l=2u ng=75  ; 37.5 units of the DAC's 1.33 uA unit
XCbias ibias vss cap_cmim w=10u l=10u

* TRIM DAC
* 30 fixed units (0.8) and binary 1, 2, 4, 8 units of 0.4/15, steered into dac_sum or dumped to vdd
XMu0 dac_sum nbias vss vss sg13_lv_nmos w=60u l=2u ng=60
XMu1 d1 nbias vss vss sg13_lv_nmos w=2u l=2u ng=2
XMu2 d2 nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMu3 d3 nbias vss vss sg13_lv_nmos w=8u l=2u ng=8
XMu4 d4 nbias vss vss sg13_lv_nmos w=16u l=2u ng=16
XMs1 dac_sum trim0 d1 vss sg13_lv_nmos w=1u l=0.13u
XMs2 dac_sum trim1 d2 vss sg13_lv_nmos w=2u l=0.13u
XMs3 dac_sum trim2 d3 vss sg13_lv_nmos w=4u l=0.13u
XMs4 dac_sum trim3 d4 vss sg13_lv_nmos w=8u l=0.13u
XMk1 vdd trimb0 d1 vss sg13_lv_nmos w=1u l=0.13u
XMk2 vdd trimb1 d2 vss sg13_lv_nmos w=2u l=0.13u
XMk3 vdd trimb2 d3 vss sg13_lv_nmos w=4u l=0.13u
XMk4 vdd trimb3 d4 vss sg13_lv_nmos w=8u l=0.13u
XMtn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* DAC CASCODE
* holds dac_sum at the bench diode's voltage, so the units' output conductance adds no error
XMdac_cascode pdiode ibias dac_sum vss sg13_lv_nmos w=38u l=1u ng=38

* PMOS CASCODE BIAS
XMbias_sink vcp nbias vss vss sg13_lv_nmos w=8u l=2u ng=8  ; 4 units, 5.3 uA
XMbias_diode vcp vcp vdd vdd sg13_lv_pmos w=2u l=4u  ; vcp about 0.85 V below vdd

* REFERENCE MIRROR
* 1 to 12 under a low-voltage cascode, so Mpo's drain follows Mpd's whatever vref does
XMpd pdiode_top pdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=4
XMpdc pdiode vcp pdiode_top vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMpo vref_top pdiode vdd vdd sg13_lv_pmos w=480u l=1u ng=48
XMpoc vref vcp vref_top vdd sg13_lv_pmos w=480u l=0.5u ng=48

* LADDER MIRROR
* 38 units = 1.0133 x ibias, a fixed copy ahead of the trim; 19 instances of 2 units under one cascode
XMl1 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl2 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl3 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl4 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl5 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl6 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl7 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl8 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl9 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl10 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl11 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl12 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl13 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl14 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl15 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl16 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl17 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl18 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl19 lad_mirror nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMlad_cascode lad ibias lad_mirror vss sg13_lv_nmos w=38u l=1u ng=38  ; lad is the window's 23-unit tap
.ends acl_core
