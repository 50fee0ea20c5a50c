Comparator auto-zero from VDDA with the array on its input
* Cycle 0 starts at t = 0, and the comparator is enabled 100 ns later. The MSB node is held at VDDA until the falling
* edge of cycle 1, when the shorts close. In use they open naz cycles later (t_open). Here they stay
* closed, so the residue at t_open is taken against the value that the loop settles to, and small
* charge kicks into both loops then show whether they ring.

.param tclk=1.6u naz=4 vin=1
.param t_reset={0.5*tclk} t_track={tclk} t_release={1.5*tclk} t_open={(1.5+naz)*tclk}
.param t_kick={t_open+6*tclk} t_kick2={t_kick+4*tclk} t_end={t_kick2+4*tclk}
.csparam t_release={t_release} t_open={t_open} t_kick={t_kick} t_kick2={t_kick2} t_end={t_end}
.csparam t_settled={t_kick-10n} t_ring={t_kick+0.2*tclk} t_ring2={t_kick2+0.2*tclk} t_before2={t_kick2-10n} t_last={t_end-10n}
* abstol stays at the default 1 pA. At 1 fA the operating point does not converge against the 55 mohm series
* resistors of the array's cap_cmim, and the transient op that ngspice falls back to takes longer than the run.
.options reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear

xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
* the comparator leaves power-down 100 ns into cycle 0, so in2 starts from its clamp
ven en 0 pwl(0 0 100n 0 105n {vdd})
venn enn 0 pwl(0 {vdd} 100n {vdd} 105n 0)
vazn azn 0 pwl(0 {vdd} {t_release} {vdd} {t_release+5n} 0)

* array on the input
xcdac in lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac

* node switches as in the conversion: lsb reset released at the falling edge of cycle 0, msb hold at that of cycle 1
vlsbinit lsbinit 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+5n} 0)
vmsbinitn msbinitn 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})

* every plate from VSS to VIN at the rising edge of cycle 1
* The 100 ns ramp keeps the charging current through the hold switch small, so that the MSB node stays within
* about 0.1 V of VDDA and settles there well before the release.
vplate plate 0 pwl(0 0 {t_track} 0 {t_track+100n} {vin})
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

* small charge kicks into the two loops once they have settled
ckick1 in kick1 100f
vkick1 kick1 0 pwl(0 0 {t_kick} 0 {t_kick+5n} 1)
ckick2 xdut.in2 kick2 0.2f
vkick2 kick2 0 pwl(0 0 {t_kick2} 0 {t_kick2+5n} 1)

.control
tran 5n $&t_end 0 10n

* deviations from the settled values, so that a kick of a few mV on 1.45 V keeps its digits in meas
meas tran az_final_v find v(in) at=$&t_settled
meas tran az2_final_v find v(xdut.in2) at=$&t_settled
let dev1_mv = (v(in) - az_final_v)*1e3
let dev2_mv = (v(xdut.in2) - az2_final_v)*1e3
meas tran az_residue_mv find dev1_mv at=$&t_open
meas tran az2_residue_mv find dev2_mv at=$&t_open
meas tran az_low_mv min dev1_mv from=$&t_release to=$&t_settled
meas tran kick_top_mv max dev1_mv from=$&t_kick to=$&t_ring
meas tran kick_low_mv min dev1_mv from=$&t_kick to=$&t_before2
meas tran kick_final_mv find dev1_mv at=$&t_before2
meas tran kick2_top_mv max dev2_mv from=$&t_kick2 to=$&t_ring2
meas tran kick2_low_mv min dev2_mv from=$&t_kick2 to=$&t_last
meas tran kick2_final_mv find dev2_mv at=$&t_last
* min takes only the time points, while find interpolates between them, so each low also counts the end of
* its window, where the deviation is the final value; an overdamped loop then reads exactly 0, not -1e-11
let az_low_below = az_low_mv lt 0
let kick_below = kick_low_mv lt kick_final_mv
let kick2_below = kick2_low_mv lt kick2_final_mv
let az_low_end_mv = az_low_below*az_low_mv
let kick_low_end_mv = kick_below*kick_low_mv + (1 - kick_below)*kick_final_mv
let kick2_low_end_mv = kick2_below*kick2_low_mv + (1 - kick2_below)*kick2_final_mv
let az_undershoot_mv = 0 - az_low_end_mv
let az_overshoot_pct = 100*(kick_final_mv - kick_low_end_mv)/(kick_top_mv - kick_final_mv)
let az2_overshoot_pct = 100*(kick2_final_mv - kick2_low_end_mv)/(kick2_top_mv - kick2_final_mv)
print az_undershoot_mv az_overshoot_pct az2_overshoot_pct
.endc
.end
