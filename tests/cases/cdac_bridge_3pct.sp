* design review DR5 proof case as an array of ideal capacitors: unit 300 fF, C_par,MSB 0.45 pF, C_par,LSB 0.48 pF
* and the bridge 3 % above (32 x 300 fF + 0.48 pF) / 31, the values of bridge_3pct.toml
.subckt cdac msb lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss
c9 msb p9 4.8p
c8 msb p8 2.4p
c7 msb p7 1.2p
c6 msb p6 0.6p
c5 msb p5 0.3p
c4 lsb p4 4.8p
c3 lsb p3 2.4p
c2 lsb p2 1.2p
c1 lsb p1 0.6p
c0 lsb p0 0.3p
ct lsb pt 0.3p
cbridge msb lsb 0.3349161290p
cparmsb msb vss 0.45p
cparlsb lsb vss 0.48p
.ends cdac
