Level shifters from VDDD to VDDA: delay of every line and the static current in both states
* Every input toggles at once from ideal sources at VDDD with 1 ns edges. A delay runs from the input crossing half
* of VDDD to the output crossing half of VDDA, on the output of the same sense where the line has one. The static
* current is the sum drawn from VDDA and VDDD at the operating point with every input low, then every input high.

.param state=0 t_up=200n t_down=600n t_stop=1u
.csparam t_up={t_up} t_down={t_down} t_stop={t_stop} half={vdd/2} half_vddd={vddd/2}
.options reltol=1e-4 method=gear

xdut comp_en_in az_in msb_hold_in lsb_reset_in track_in plate9_in plate8_in plate7_in plate6_in plate5_in plate4_in plate3_in plate2_in plate1_in plate0_in
+ en enn azn msbinitn lsbinit track plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ vdda vddd vss levelshift
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vcomp_en comp_en_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vaz az_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vmsb_hold msb_hold_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vlsb_reset lsb_reset_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vtrack track_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate9 plate9_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate8 plate8_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate7 plate7_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate6 plate6_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate5 plate5_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate4 plate4_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate3 plate3_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate2 plate2_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate1 plate1_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)
vplate0 plate0_in 0 pwl(0 {state*vddd} {t_up} {state*vddd} {t_up+1n} {vddd} {t_down} {vddd} {t_down+1n} 0)

.control
* static current in both states
op
let static_low_na = -(i(vdda) + i(vddd))*1e9
print static_low_na
alterparam state=1
reset
op
let static_high_na = -(i(vdda) + i(vddd))*1e9
print static_high_na

alterparam state=0
reset
tran 0.1n $&t_stop 0 0.5n
meas tran up_comp_en trig v(comp_en_in) val=$&half_vddd rise=1 targ v(en) val=$&half rise=1 td=$&t_up
meas tran down_comp_en trig v(comp_en_in) val=$&half_vddd fall=1 targ v(en) val=$&half fall=1 td=$&t_down
meas tran up_az trig v(az_in) val=$&half_vddd rise=1 targ v(azn) val=$&half fall=1 td=$&t_up
meas tran down_az trig v(az_in) val=$&half_vddd fall=1 targ v(azn) val=$&half rise=1 td=$&t_down
meas tran up_msb_hold trig v(msb_hold_in) val=$&half_vddd rise=1 targ v(msbinitn) val=$&half fall=1 td=$&t_up
meas tran down_msb_hold trig v(msb_hold_in) val=$&half_vddd fall=1 targ v(msbinitn) val=$&half rise=1 td=$&t_down
meas tran up_lsb_reset trig v(lsb_reset_in) val=$&half_vddd rise=1 targ v(lsbinit) val=$&half rise=1 td=$&t_up
meas tran down_lsb_reset trig v(lsb_reset_in) val=$&half_vddd fall=1 targ v(lsbinit) val=$&half fall=1 td=$&t_down
meas tran up_track trig v(track_in) val=$&half_vddd rise=1 targ v(track) val=$&half rise=1 td=$&t_up
meas tran down_track trig v(track_in) val=$&half_vddd fall=1 targ v(track) val=$&half fall=1 td=$&t_down
meas tran up_plate9 trig v(plate9_in) val=$&half_vddd rise=1 targ v(plate9) val=$&half rise=1 td=$&t_up
meas tran down_plate9 trig v(plate9_in) val=$&half_vddd fall=1 targ v(plate9) val=$&half fall=1 td=$&t_down
meas tran up_plate8 trig v(plate8_in) val=$&half_vddd rise=1 targ v(plate8) val=$&half rise=1 td=$&t_up
meas tran down_plate8 trig v(plate8_in) val=$&half_vddd fall=1 targ v(plate8) val=$&half fall=1 td=$&t_down
meas tran up_plate7 trig v(plate7_in) val=$&half_vddd rise=1 targ v(plate7) val=$&half rise=1 td=$&t_up
meas tran down_plate7 trig v(plate7_in) val=$&half_vddd fall=1 targ v(plate7) val=$&half fall=1 td=$&t_down
meas tran up_plate6 trig v(plate6_in) val=$&half_vddd rise=1 targ v(plate6) val=$&half rise=1 td=$&t_up
meas tran down_plate6 trig v(plate6_in) val=$&half_vddd fall=1 targ v(plate6) val=$&half fall=1 td=$&t_down
meas tran up_plate5 trig v(plate5_in) val=$&half_vddd rise=1 targ v(plate5) val=$&half rise=1 td=$&t_up
meas tran down_plate5 trig v(plate5_in) val=$&half_vddd fall=1 targ v(plate5) val=$&half fall=1 td=$&t_down
meas tran up_plate4 trig v(plate4_in) val=$&half_vddd rise=1 targ v(plate4) val=$&half rise=1 td=$&t_up
meas tran down_plate4 trig v(plate4_in) val=$&half_vddd fall=1 targ v(plate4) val=$&half fall=1 td=$&t_down
meas tran up_plate3 trig v(plate3_in) val=$&half_vddd rise=1 targ v(plate3) val=$&half rise=1 td=$&t_up
meas tran down_plate3 trig v(plate3_in) val=$&half_vddd fall=1 targ v(plate3) val=$&half fall=1 td=$&t_down
meas tran up_plate2 trig v(plate2_in) val=$&half_vddd rise=1 targ v(plate2) val=$&half rise=1 td=$&t_up
meas tran down_plate2 trig v(plate2_in) val=$&half_vddd fall=1 targ v(plate2) val=$&half fall=1 td=$&t_down
meas tran up_plate1 trig v(plate1_in) val=$&half_vddd rise=1 targ v(plate1) val=$&half rise=1 td=$&t_up
meas tran down_plate1 trig v(plate1_in) val=$&half_vddd fall=1 targ v(plate1) val=$&half fall=1 td=$&t_down
meas tran up_plate0 trig v(plate0_in) val=$&half_vddd rise=1 targ v(plate0) val=$&half rise=1 td=$&t_up
meas tran down_plate0 trig v(plate0_in) val=$&half_vddd fall=1 targ v(plate0) val=$&half fall=1 td=$&t_down
let slowest_up = up_comp_en
let slowest_up = max(slowest_up, up_az)
let slowest_up = max(slowest_up, up_msb_hold)
let slowest_up = max(slowest_up, up_lsb_reset)
let slowest_up = max(slowest_up, up_track)
let slowest_up = max(slowest_up, up_plate9)
let slowest_up = max(slowest_up, up_plate8)
let slowest_up = max(slowest_up, up_plate7)
let slowest_up = max(slowest_up, up_plate6)
let slowest_up = max(slowest_up, up_plate5)
let slowest_up = max(slowest_up, up_plate4)
let slowest_up = max(slowest_up, up_plate3)
let slowest_up = max(slowest_up, up_plate2)
let slowest_up = max(slowest_up, up_plate1)
let slowest_up = max(slowest_up, up_plate0)
let slowest_down = down_comp_en
let slowest_down = max(slowest_down, down_az)
let slowest_down = max(slowest_down, down_msb_hold)
let slowest_down = max(slowest_down, down_lsb_reset)
let slowest_down = max(slowest_down, down_track)
let slowest_down = max(slowest_down, down_plate9)
let slowest_down = max(slowest_down, down_plate8)
let slowest_down = max(slowest_down, down_plate7)
let slowest_down = max(slowest_down, down_plate6)
let slowest_down = max(slowest_down, down_plate5)
let slowest_down = max(slowest_down, down_plate4)
let slowest_down = max(slowest_down, down_plate3)
let slowest_down = max(slowest_down, down_plate2)
let slowest_down = max(slowest_down, down_plate1)
let slowest_down = max(slowest_down, down_plate0)
let delay_up_ns = slowest_up*1e9
let delay_down_ns = slowest_down*1e9
print delay_up_ns delay_down_ns
.endc
