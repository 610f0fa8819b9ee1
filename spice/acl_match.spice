.subckt acl_match rfin gate vss

* DC BLOCK
XCblk rfin n1 cap_cmim w=81.6u l=81.6u

* INPUT MATCH
* Cp and Lg take the device's Gamma_opt to the port, and resonate near 1.4 GHz with the gate grounded
XCp n1 vss cap_cmim w=29.4u l=29.4u  ; 1.3 pF
XLg n1 gate acl_inductor ind=8.9n

* LOW-FREQUENCY SHUNT
* lossy below about 0.5 GHz, where the port would otherwise see a reactive network
XRs rfin nlf vss rppd w=20u l=0.5u b=0
XLlf nlf vss acl_inductor ind=30n
.ends acl_match
