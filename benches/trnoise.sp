Comparator decision of the bit 0 trial with noise on the plates
* Auto-zero and node switches as in the decision bench, then the trials of a conversion towards the 340 to 341
* transition: the residues of bits 9 to 1 are -171, 85, -43, 21, -11, 5, -3, 1 and -1 LSB of VIN, and bit 0 sees od.
* A trial rises at a falling edge of CLK (45 % low time) and is latched at the next rising edge, which ends the run.
* A positive od puts IN above the trip point, where OUT must be low.
* The noise source vnoise (s1 to s2) sits in series with the plates, so it is referred to VIN as the noise bench's
* input noise is. It is a PWL record in a file that the study writes and includes for each run. The INV1 loop sees
* it too, so its low frequencies are tracked in the auto-zero and the rest is held on the array when the short opens.

.param tclk=1.6u naz=4 lsb={vdd/1024} vin=1 thigh={0.55*tclk}
.param t_reset={thigh} t_track={tclk} t_release={tclk+thigh} t_open={(1+naz)*tclk+thigh} t_first={(2+naz)*tclk}
.param od=0
.param t9={t_first+thigh} t8={t9+tclk} t7={t8+tclk} t6={t7+tclk} t5={t6+tclk} t4={t5+tclk} t3={t4+tclk}
.param t2={t3+tclk} t1={t2+tclk} t0={t1+tclk}
.csparam t_stop={t_first+10*tclk} half_vddd={vddd/2}
* abstol stays at the default 1 pA, as in the decision bench
.options reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear

xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
ven en 0 pwl(0 0 100n 0 105n {vdd})
venn enn 0 pwl(0 {vdd} 100n {vdd} 105n 0)
vazn azn 0 pwl(0 {vdd} {t_release} {vdd} {t_release+5n} 0 {t_open} 0 {t_open+5n} {vdd})

* array on the input
xcdac in lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac
vlsbinit lsbinit 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+5n} 0)
vmsbinitn msbinitn 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})

* residues of the trials
vplate plate s1 pwl(0 0 {t9} 0 {t9+5n} {-171*lsb} {t8} {-171*lsb} {t8+5n} {85*lsb} {t7} {85*lsb} {t7+5n} {-43*lsb}
+ {t6} {-43*lsb} {t6+5n} {21*lsb} {t5} {21*lsb} {t5+5n} {-11*lsb} {t4} {-11*lsb} {t4+5n} {5*lsb}
+ {t3} {5*lsb} {t3+5n} {-3*lsb} {t2} {-3*lsb} {t2+5n} {1*lsb} {t1} {1*lsb} {t1+5n} {-1*lsb}
+ {t0} {-1*lsb} {t0+5n} {od*lsb})
vin s2 0 pwl(0 0 {t_track} 0 {t_track+100n} {vin})
vp9 p9 plate 0
vp8 p8 plate 0
vp7 p7 plate 0
vp6 p6 plate 0
vp5 p5 plate 0
vp4 p4 plate 0
vp3 p3 plate 0
vp2 p2 plate 0
vp1 p1 plate 0
vp0 p0 plate 0
vpt pt plate 0

.control
tran 5n $&t_stop 0 10n
let out_latch_v = v(out)[length(v(out)) - 1]
let half_v = half_vddd
print out_latch_v half_v
.endc
.end
