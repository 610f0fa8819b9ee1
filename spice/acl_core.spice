.subckt acl_core rfin gate src drain ibias trim0 trim1 trim2 trim3 cold pre rep lad vdd vss

* RF CORE
* 1144 um = 13 x the reference, for 7.9 mA at code 8 and about 1.7 pF of gate capacitance
XMcore mid gate src vss sg13_lv_nmos w=1144u l=0.13u ng=208
XMcasc drain vcas mid vss sg13_lv_nmos w=1144u l=0.13u ng=208

* CASCODE NODE DAMPING
* With a reactive source at the gate, Cgd of Mcore turns the core's drain into a negative resistance
* from 0.5 to 2 GHz (down to about -40 ohm), and the cascode passes it to the output. Rmid loads mid
* at RF to cancel it. Cmid blocks DC and is below 50 ohm from 0.45 GHz up.
XRmid mid middamp vss rppd w=20u l=3.5u b=0
XCmid middamp vss cap_cmim w=70u l=70u  ; 7.4 pF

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
XS1 gate amb vss vss sg13_lv_nmos w=160u l=0.13u ng=32
* ambient termination, S2 on resistance in series with Ramb
XS2 ramb amb vss vss sg13_lv_nmos w=100u l=0.13u ng=20
XRamb rfin ramb vss rppd w=10u l=1.52u b=0

* MODE BUFFER
* three stages, so amb is the inverse of cold with the drive for S1 and S2
XMi1n cold1 cold vss vss sg13_lv_nmos w=1u l=0.13u
XMi1p cold1 cold vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi2n cold2 cold1 vss vss sg13_lv_nmos w=2u l=0.13u
XMi2p cold2 cold1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XMi3n amb cold2 vss vss sg13_lv_nmos w=6u l=0.13u
XMi3p amb cold2 vdd vdd sg13_lv_pmos w=12u l=0.13u

* REFERENCE AND REPLICA
* four instances each, 11.4 um2 in all, for 2.5% current error at 1 sigma
XMref1 rmid vref vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMref2 rmid vref vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMref3 rmid vref vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMref4 rmid vref vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMrc vref vcas rmid vss sg13_lv_nmos w=88u l=0.13u ng=16
XCref vref vss cap_cmim w=60u l=60u

XRrep gate repg vss rhigh w=0.5u l=7.4u b=0
XSpre_rn gate pre repg vss sg13_lv_nmos w=4u l=0.13u
XSpre_rp gate preb repg vdd sg13_lv_pmos w=4u l=0.13u
XMrep1 repmid repg vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMrep2 repmid repg vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMrep3 repmid repg vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMrep4 repmid repg vss vss sg13_lv_nmos w=22u l=0.13u ng=4
XMrepc rep vcas repmid vss sg13_lv_nmos w=88u l=0.13u ng=16

* CASCODE BIAS
* divider, so the three cascodes share one gate and one drain voltage below them
XRc1 vdd vcas vss rppd w=0.5u l=6u b=0
XRc2 vcas vss vss rppd w=0.5u l=13.5u b=0
XCcas vcas vss cap_cmim w=30u l=30u

* BENCH CURRENT DIODE
* 37.5 units of the DAC's 1.33 uA unit, all fingers 1 um x 2 um
XMb ibias ibias vss vss sg13_lv_nmos w=75u l=2u ng=75

* TRIM DAC
* 30 fixed units (0.8) and binary 1, 2, 4, 8 units of 0.4/15, steered into dac_sum or dumped to vdd
XMu0 dac_sum ibias vss vss sg13_lv_nmos w=60u l=2u ng=60
XMu1 d1 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2
XMu2 d2 ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMu3 d3 ibias vss vss sg13_lv_nmos w=8u l=2u ng=8
XMu4 d4 ibias vss vss sg13_lv_nmos w=16u l=2u ng=16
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
* Holds the DAC's drains near the bench diode's voltage. Left at pdiode, 0.2 V above the diode at typ and
* 0.4 V at fast_cold, the units gave 9% and 19% too much current. It drops into triode at the slow corners,
* where pdiode is already close to the diode.
XMdac_cascode pdiode cascode_gate dac_sum vss sg13_lv_nmos w=38u l=1u ng=38
XMdac_cascode_copy cascode_gate cascode_gate cascode_stack vss sg13_lv_nmos w=4u l=1u ng=4  ; cascode / 9.5
XMdac_diode_copy cascode_stack cascode_stack vss vss sg13_lv_nmos w=8u l=2u ng=8  ; bench diode density
XRdac_cascode_bias vdd cascode_gate vss rppd w=0.5u l=50u b=3  ; about 5 uA
XCdac_cascode cascode_gate vss cap_cmim w=10u l=10u

* REFERENCE MIRROR
* 1 to 12 at L = 2 um, so the Vsd difference between diode and output costs little
XMpd pdiode pdiode vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XMpo vref pdiode vdd vdd sg13_lv_pmos w=240u l=2u ng=48

* LADDER MIRROR
* 38 units = 1.0133 x ibias, a fixed copy ahead of the trim; 19 instances of 2 units
XMl1 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl2 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl3 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl4 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl5 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl6 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl7 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl8 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl9 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl10 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl11 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl12 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl13 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl14 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl15 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl16 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl17 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl18 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMl19 lad ibias vss vss sg13_lv_nmos w=4u l=2u ng=4
.ends acl_core
