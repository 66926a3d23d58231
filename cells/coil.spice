* tank coil, pi model of a 2.0 nH differential spiral
* series r gives q = 10 at 3.2 GHz; cox with rsub and csub at each end shunt about 0.10 pF a node

.subckt coil outp outn vss
ls outp mid 2.0n
rs mid outn 4.02
coxp outp subp 0.13p
rsubp subp vss 1k
csubp subp vss 0.43p
coxn outn subn 0.13p
rsubn subn vss 1k
csubn subn vss 0.43p
.ends coil
