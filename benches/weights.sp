Capacitor array weights at the MSB node and the parasitics of both nodes, from AC runs
* Each bottom plate has its own source. For the weights both nodes float as in a trial, each tied to its DC
* level through 1e15 ohm, and one run drives each plate alone; a bit's weight is its share of the MSB node's
* swing when every plate moves. For the capacitances the nodes are tied to AC ground through 1 mohm and the
* currents into their sources are read. C_par of a node is its whole capacitance less that of its own units and
* of the bridge, so it holds the wiring to ground and to the plates of the other side.

.param fac=1meg rnode=1e15 amsb=0 alsb=0
.param a9=0 a8=0 a7=0 a6=0 a5=0 a4=0 a3=0 a2=0 a1=0 a0=0 at=0
.csparam fac={fac} omega={2*3.14159265358979*fac}

xdut msb lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac
vdda vdda 0 {vdd}
vss vss 0 0
* both node switches open
vmsbinitn msbinitn 0 {vdd}
vlsbinit lsbinit 0 0

rmsb msb msbsource {rnode}
vmsb msbsource 0 dc {vdd/2} ac {amsb}
rlsb lsb lsbsource {rnode}
vlsb lsbsource 0 dc 0 ac {alsb}

v9 p9 0 dc 0 ac {a9}
v8 p8 0 dc 0 ac {a8}
v7 p7 0 dc 0 ac {a7}
v6 p6 0 dc 0 ac {a6}
v5 p5 0 dc 0 ac {a5}
v4 p4 0 dc 0 ac {a4}
v3 p3 0 dc 0 ac {a3}
v2 p2 0 dc 0 ac {a2}
v1 p1 0 dc 0 ac {a1}
v0 p0 0 dc 0 ac {a0}
vt pt 0 dc 0 ac {at}

.control
* weights, one plate at a time
alterparam a9 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s9 = $&part
alterparam a9 = 0
alterparam a8 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s8 = $&part
alterparam a8 = 0
alterparam a7 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s7 = $&part
alterparam a7 = 0
alterparam a6 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s6 = $&part
alterparam a6 = 0
alterparam a5 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s5 = $&part
alterparam a5 = 0
alterparam a4 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s4 = $&part
alterparam a4 = 0
alterparam a3 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s3 = $&part
alterparam a3 = 0
alterparam a2 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s2 = $&part
alterparam a2 = 0
alterparam a1 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s1 = $&part
alterparam a1 = 0
alterparam a0 = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set s0 = $&part
alterparam a0 = 0
alterparam at = 1
reset
ac lin 1 $&fac $&fac
let part = real(v(msb))
set st = $&part
alterparam at = 0

setplot const
let total = $s9 + $s8 + $s7 + $s6 + $s5 + $s4 + $s3 + $s2 + $s1 + $s0 + $st
let lsb = total/1024
let w9_lsb = $s9/lsb
let w8_lsb = $s8/lsb
let w7_lsb = $s7/lsb
let w6_lsb = $s6/lsb
let w5_lsb = $s5/lsb
let w4_lsb = $s4/lsb
let w3_lsb = $s3/lsb
let w2_lsb = $s2/lsb
let w1_lsb = $s1/lsb
let w0_lsb = $s0/lsb
let wt_lsb = $st/lsb
let attenuation = total
print w9_lsb w8_lsb w7_lsb w6_lsb w5_lsb w4_lsb w3_lsb w2_lsb w1_lsb w0_lsb wt_lsb attenuation

* width of code 2^k - 1 less 1 LSB, the DNL at each major carry of the nominal array
let carry1 = w1_lsb - (w0_lsb) - 1
let carry2 = w2_lsb - (w0_lsb + w1_lsb) - 1
let carry3 = w3_lsb - (w0_lsb + w1_lsb + w2_lsb) - 1
let carry4 = w4_lsb - (w0_lsb + w1_lsb + w2_lsb + w3_lsb) - 1
let carry5 = w5_lsb - (w0_lsb + w1_lsb + w2_lsb + w3_lsb + w4_lsb) - 1
let carry6 = w6_lsb - (w0_lsb + w1_lsb + w2_lsb + w3_lsb + w4_lsb + w5_lsb) - 1
let carry7 = w7_lsb - (w0_lsb + w1_lsb + w2_lsb + w3_lsb + w4_lsb + w5_lsb + w6_lsb) - 1
let carry8 = w8_lsb - (w0_lsb + w1_lsb + w2_lsb + w3_lsb + w4_lsb + w5_lsb + w6_lsb + w7_lsb) - 1
let carry9 = w9_lsb - (w0_lsb + w1_lsb + w2_lsb + w3_lsb + w4_lsb + w5_lsb + w6_lsb + w7_lsb + w8_lsb) - 1
let carry_dnl_max_lsb = carry1
let carry_dnl_min_lsb = carry1
if carry2 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry2
end
if carry2 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry2
end
if carry3 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry3
end
if carry3 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry3
end
if carry4 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry4
end
if carry4 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry4
end
if carry5 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry5
end
if carry5 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry5
end
if carry6 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry6
end
if carry6 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry6
end
if carry7 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry7
end
if carry7 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry7
end
if carry8 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry8
end
if carry8 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry8
end
if carry9 > carry_dnl_max_lsb
  let carry_dnl_max_lsb = carry9
end
if carry9 < carry_dnl_min_lsb
  let carry_dnl_min_lsb = carry9
end
print carry_dnl_max_lsb carry_dnl_min_lsb

* capacitances, both nodes at AC ground
alterparam rnode = 1e-3
alterparam a9 = 1
alterparam a8 = 1
alterparam a7 = 1
alterparam a6 = 1
alterparam a5 = 1
reset
ac lin 1 $&fac $&fac
let c = abs(imag(i(vmsb)))/omega
set msb_units = $&c
alterparam a9 = 0
alterparam a8 = 0
alterparam a7 = 0
alterparam a6 = 0
alterparam a5 = 0
alterparam a4 = 1
alterparam a3 = 1
alterparam a2 = 1
alterparam a1 = 1
alterparam a0 = 1
alterparam at = 1
reset
ac lin 1 $&fac $&fac
let c = abs(imag(i(vlsb)))/omega
set lsb_units = $&c
alterparam a4 = 0
alterparam a3 = 0
alterparam a2 = 0
alterparam a1 = 0
alterparam a0 = 0
alterparam at = 0
alterparam amsb = 1
reset
ac lin 1 $&fac $&fac
let c = abs(imag(i(vmsb)))/omega
set msb_total = $&c
let c = abs(imag(i(vlsb)))/omega
set bridge = $&c
alterparam amsb = 0
alterparam alsb = 1
reset
ac lin 1 $&fac $&fac
let c = abs(imag(i(vlsb)))/omega
set lsb_total = $&c

setplot const
let cu_ff = $msb_units/31*1e15
let cu_lsb_side_ff = $lsb_units/32*1e15
let cs_ff = $bridge*1e15
let cpar_msb_ff = ($msb_total - $msb_units - $bridge)*1e15
let cpar_lsb_ff = ($lsb_total - $lsb_units - $bridge)*1e15
print cu_ff cu_lsb_side_ff cs_ff cpar_msb_ff cpar_lsb_ff
.endc
