* start hints for the operating point of a tsense instance xdut; a uic run must not have them,
* since they stall its first step
.nodeset v(xdut.pg_p)=1.9 v(xdut.pg_c)=1.85 v(xdut.vb)=0.6 v(xdut.vcasn)=1.5 v(xdut.vpc)=1.1
+ v(xdut.vnc)=1.2 v(xdut.gate)=0.6 v(xdut.otaout)=0.6 v(xdut.vbe)=0.63 v(xdut.tap)=0.63
+ v(xdut.det)=0 v(xdut.nref_p)=0.9 v(xdut.nref_c)=0.9 v(xdut.c8)=0.65
