.subckt acl_match rfin gate vss

* DC BLOCK
XCblk rfin n1 cap_cmim w=81.6u l=81.6u

* INPUT MATCH
* Cp and Lg take the device's input impedance to 50 ohm, and Gamma_opt with it
XCp n1 vss cap_cmim w=14u l=14u  ; 0.30 pF
XLg n1 gate acl_inductor ind=8.4n

* LOW-FREQUENCY SHUNT
* lossy well below the band, where the port would otherwise see a reactive network. 60 nH halves its
* share of Te against 30 nH, and mu below 1 GHz stays above 1.19.
XRs rfin nlf vss rppd w=20u l=0.5u b=0
XLlf nlf vss acl_inductor ind=60n

* WIRE LOADS
* Estimates from the metal's area and fringe capacitance (TopMetal2 3.2 aF/um2 and 31 aF/um an edge,
* TopMetal1 5.6 aF/um2 and 37 aF/um an edge). The core's own wiring comes from its extraction.
Cwire_rfin rfin vss 15f  ; 150 um of TopMetal2, 10 um wide, port to Cblk and to S2
Cwire_n1 n1 vss 5f  ; 50 um of TopMetal2, 10 um wide, Cblk to Cp and Lg
Cwire_gate gate vss 10f  ; 100 um of TopMetal1, 5 um wide, Lg to the core's gate pin
.ends acl_match
