Supply order of the level shifters: VDDA up without VDDD, then VDDD removed with VDDA kept
* VDDA ramps to its corner value over 20 us with VDDD and every input at 0 V. Then VDDD comes up and the inputs take
* the state that PD leaves after an abort in a trial (comp_en, az low, msb_hold, lsb_reset high, track high and the
* plates at 1010011010, ideal sources that follow VDDD), and VDDD is ramped down again over 10 us. comp_en,
* msb_hold and lsb_reset must rest in the safe state (comparator off, both nodes held) at both checks, and track
* and the plates must keep their state without VDDD. Each output is printed at both checks.

.param t_ramp=20u t_check_up=30u t_vddd_up=40u t_vddd_down=60u t_check_down=80u
.csparam t_check_up={t_check_up} t_check_down={t_check_down} half={vdd/2}
.options reltol=1e-4 method=gear

xdut comp_en_in az_in msb_hold_in lsb_reset_in track_in plate9_in plate8_in plate7_in plate6_in plate5_in plate4_in
+ plate3_in plate2_in plate1_in plate0_in
+ en enn azn msbinitn lsbinit track plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ vdda vddd vss levelshift
vdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vddd vddd 0 pwl(0 0 {t_check_up} 0 {t_vddd_up} {vddd} {t_vddd_down - 10u} {vddd} {t_vddd_down} 0)
vss vss 0 0
ecomp_en comp_en_in 0 vddd 0 0
eaz az_in 0 vddd 0 0
emsb_hold msb_hold_in 0 vddd 0 1
elsb_reset lsb_reset_in 0 vddd 0 1
etrack track_in 0 vddd 0 1
eplate9 plate9_in 0 vddd 0 1
eplate8 plate8_in 0 vddd 0 0
eplate7 plate7_in 0 vddd 0 1
eplate6 plate6_in 0 vddd 0 0
eplate5 plate5_in 0 vddd 0 0
eplate4 plate4_in 0 vddd 0 1
eplate3 plate3_in 0 vddd 0 1
eplate2 plate2_in 0 vddd 0 0
eplate1 plate1_in 0 vddd 0 1
eplate0 plate0_in 0 vddd 0 0

.control
tran 10n $&t_check_down 0 50n
meas tran en_up_v find v(en) at=$&t_check_up
meas tran enn_up_v find v(enn) at=$&t_check_up
meas tran msbinitn_up_v find v(msbinitn) at=$&t_check_up
meas tran lsbinit_up_v find v(lsbinit) at=$&t_check_up
meas tran en_down_v find v(en) at=$&t_check_down
meas tran enn_down_v find v(enn) at=$&t_check_down
meas tran msbinitn_down_v find v(msbinitn) at=$&t_check_down
meas tran lsbinit_down_v find v(lsbinit) at=$&t_check_down
meas tran track_down_v find v(track) at=$&t_check_down
meas tran plate9_down_v find v(plate9) at=$&t_check_down
meas tran plate8_down_v find v(plate8) at=$&t_check_down
meas tran plate7_down_v find v(plate7) at=$&t_check_down
meas tran plate6_down_v find v(plate6) at=$&t_check_down
meas tran plate5_down_v find v(plate5) at=$&t_check_down
meas tran plate4_down_v find v(plate4) at=$&t_check_down
meas tran plate3_down_v find v(plate3) at=$&t_check_down
meas tran plate2_down_v find v(plate2) at=$&t_check_down
meas tran plate1_down_v find v(plate1) at=$&t_check_down
meas tran plate0_down_v find v(plate0) at=$&t_check_down
let unsafe_up = (en_up_v gt half) + (enn_up_v lt half) + (msbinitn_up_v gt half) + (lsbinit_up_v lt half)
let unsafe_down = (en_down_v gt half) + (enn_down_v lt half) + (msbinitn_down_v gt half) + (lsbinit_down_v lt half)
let lost_states = (track_down_v lt half) + (plate9_down_v lt half) + (plate8_down_v gt half) + (plate7_down_v lt half) + (plate6_down_v gt half) + (plate5_down_v gt half) + (plate4_down_v lt half) + (plate3_down_v lt half) + (plate2_down_v gt half) + (plate1_down_v lt half) + (plate0_down_v gt half)
print unsafe_up unsafe_down lost_states
.endc
