10 x 10 um cap_cmim driven by 1 V at 1 MHz
v1 a 0 dc 0 ac 1
xc1 a 0 cap_cmim w=10u l=10u
.control
ac lin 1 1meg 1meg
let c_ff = mag(i(v1))/(2*pi*1e6)*1e15
print c_ff
.endc
