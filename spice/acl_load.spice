.subckt acl_load drain vdd vss

* DRAIN LOAD
* the whole 50 ohm termination, so that port 2 of the stability bench replaces all of it
XRload vdd drain vss rppd w=20u l=3.5u b=0

* SUPPLY DECOUPLING
XCdec vdd vss cap_cmim w=100u l=100u

* WIRE LOAD
Cwire_drain drain vss 9f  ; 100 um of Metal5, 5 um wide (7.1 aF/um2, 28 aF/um an edge), core to Rload
.ends acl_load
