Comparator decisions at half an LSB after a residue of 32 LSB of the other sign
* After the auto-zero the bottom plates step as in the 31 to 32 carry: the rejected bit leaves the MSB
* node 32 LSB away from the trip point for half a cycle, then the next trial bit brings it to half an
* LSB on the other side. The decision must be made by the following rising edge, half a cycle later.
* Both signs are run, one after the other.

.param tclk=2u naz=2 lsb={vdd/1024} vin=1
.param t_release={1.5*tclk} t_open={(1.5+naz)*tclk}
.param t_fall1={t_open+tclk} t_fall2={t_open+3*tclk}
.csparam t_fall1={t_fall1} t_fall2={t_fall2} t_stop={t_fall2+tclk} half_vddd={vddd/2}
.csparam t_before1={t_fall1-10n} t_before2={t_fall2-10n} t_latch1={t_fall1+0.5*tclk-10n} t_latch2={t_fall2+0.5*tclk-10n}
.options reltol=1e-5 vntol=1e-8 abstol=1e-15 method=gear

xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
* the comparator leaves power-down 100 ns into cycle 0, so in2 starts from its clamp
ven en 0 pwl(0 0 100n 0 105n {vdd})
venn enn 0 pwl(0 {vdd} 100n {vdd} 105n 0)
vazn azn 0 pwl(0 {vdd} {t_release} {vdd} {t_release+5n} 0 {t_open} 0 {t_open+5n} {vdd})

carray in plate 19p
vplate plate 0 pwl(0 {vin} {t_fall1-0.5*tclk} {vin} {t_fall1-0.5*tclk+5n} {vin-32*lsb}
+ {t_fall1} {vin-32*lsb} {t_fall1+5n} {vin+0.5*lsb}
+ {t_fall2-0.5*tclk} {vin+0.5*lsb} {t_fall2-0.5*tclk+5n} {vin+32*lsb}
+ {t_fall2} {vin+32*lsb} {t_fall2+5n} {vin-0.5*lsb})

shold in vdda hold 0 holdswitch
vhold hold 0 pwl(0 1 {t_release} 1 {t_release+5n} 0)
.model holdswitch sw vt=0.5 vh=0 ron=5k roff=1e15

.control
tran 5n $&t_stop 0 10n
meas tran out_high_v find v(out) at=$&t_before1
meas tran out_above_v find v(out) at=$&t_latch1
meas tran out_low_v find v(out) at=$&t_before2
meas tran out_below_v find v(out) at=$&t_latch2
* a decision that never comes leaves the sentinel of 1 s
let fall_at = 1
let rise_at = 1
meas tran fall_at when v(out)=$&half_vddd fall=last from=$&t_fall1 to=$&t_latch1
meas tran rise_at when v(out)=$&half_vddd rise=last from=$&t_fall2 to=$&t_latch2
let decide_down_ns = (fall_at - t_fall1)*1e9
let decide_up_ns = (rise_at - t_fall2)*1e9
let wrong_decisions = (out_above_v gt half_vddd) + (out_below_v lt half_vddd) + (out_high_v lt half_vddd) + (out_low_v gt half_vddd)
print decide_down_ns decide_up_ns wrong_decisions
.endc
.end
