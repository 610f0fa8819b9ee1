* LUMPED INDUCTOR
* Series resistance fixed at the band centre for Q = 15 at 1.4 GHz.
.subckt acl_inductor a b ind=1n
L1 a mid {ind}
R1 mid b {2*3.14159265*1.4e9*ind/15}
.ends acl_inductor
