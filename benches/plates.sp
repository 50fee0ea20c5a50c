Bottom plates of the extracted array driven by the switches, at track start, in a trial and at the end
* The controls stand for the shifted lines at VDDA, with 2 ns edges. CLK is high for its shortest share (45 %), so
* the hold opens as early as it can. The first run is a full-scale input (VIN 3.298 V, code 1023): every plate
* charges the held MSB node at track start, and at the end every plate falls with both node switches closing
* one edge earlier. The trials are compressed to one step to the code-1023 state. The second run at VIN = 0
* gives the bit 9 trial from VSS with the node floating near Vm, and its rejection, for the plate's edges. An
* ideal switch stands in for the auto-zero between the release of the hold and the end of the auto-zero, which is
* one cycle long here because nothing moves in it. Before both, the operating point is swept over VIN with track
* held high and 10 mV forced across bit 9's input switch, for its on-resistance.
* rshunt gives every node 1e12 ohm to ground, without which the operating point of the extracted switches found
* no solution at the cold corners; over a conversion it moves the floating MSB node by less than 1 uV.

.param tclk=1.6u naz=1 dcon=0 vin=3.298 vm=1.45 thigh={0.45*tclk}
.param full={vin > vdd/2 ? 1 : 0}
.param t_reset={thigh} t_track={tclk} t_release={tclk+thigh} t_open={(1+naz)*tclk+thigh} t_first={(2+naz)*tclk}
.param t_accept={t_first+thigh} t_end={t_first+tclk} t_fall={t_end+thigh} t_stop={t_fall+tclk}
.param t_reject={t_first+tclk} t_second={t_reject+tclk}
* the node switches close at the end of the full-scale run only; in the zero-input run both nodes float throughout
.param t_close={t_end + (1-full)*4*tclk}
.csparam t_track={t_track} t_release={t_release} t_fall={t_fall} t_stop={t_stop} t_first={t_first}
.csparam t_reject={t_reject} t_second={t_second} tenth={vdd/10240} vtop={vdd-vdd/10240} v10={0.1*vdd} v90={0.9*vdd}
.csparam step_v={vdd/1024} vin={vin} half={vdd/2}
.options reltol=1e-4 method=gear rshunt=1e12

xcdac msb lsb p9c p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac
xdut vin track plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt vdda vss switches
vp9 p9 p9c 0
vdda vdda 0 {vdd}
vss vss 0 0
vvin vin 0 {vin}

* node switches: lsb reset released at the falling edge of cycle 0, msb hold at that of cycle 1, both closed at the
* rising edge that latches bit 0
vlsbinit lsbinit 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+2n} 0 {t_close} 0 {t_close+2n} {vdd})
vmsbinitn msbinitn 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd} {t_close} {vdd} {t_close+2n} 0)
vtrack track 0 pwl(0 {dcon*vdd} {t_track} 0 {t_track+2n} {vdd} {t_first} {vdd} {t_first+2n} 0)

* bit 9 set at the last falling edge of the auto-zero; in the first run the others join it one edge after track
* falls and all fall at the end, in the second bit 9 is rejected at the next rising edge
vplate9 plate9 0 pwl(0 0 {t_open} 0 {t_open+2n} {vdd} {t_reject + full*(t_fall-t_reject)} {vdd}
+ {t_reject + full*(t_fall-t_reject)+2n} 0)
vrest rest 0 pwl(0 0 {t_accept} 0 {t_accept+2n} {full*vdd} {t_fall} {full*vdd} {t_fall+2n} 0)
eplate8 plate8 0 rest 0 1
eplate7 plate7 0 rest 0 1
eplate6 plate6 0 rest 0 1
eplate5 plate5 0 rest 0 1
eplate4 plate4 0 rest 0 1
eplate3 plate3 0 rest 0 1
eplate2 plate2 0 rest 0 1
eplate1 plate1 0 rest 0 1
eplate0 plate0 0 rest 0 1

* auto-zero stand-in
saz msb vm az 0 autozero
vvm vm 0 {vm}
vaz az 0 pwl(0 0 {t_release+2n} 0 {t_release+4n} 1 {t_open} 1 {t_open+2n} 0)
.model autozero sw vt=0.5 vh=0 ron=2k roff=1e15

* on-resistance of bit 9's input switch: 10 mV from VIN onto its plate, connected only in the sweep
eforce force 0 vin 0 1
vforce force forced 0.01
sforce forced p9 on 0 forcing
von on 0 {dcon}
.model forcing sw vt=0.5 vh=0 ron=1m roff=1e15

.control
alterparam dcon=1
reset
dc vvin 0 3.3 0.05
let ron = 0.01/abs(i(vforce))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
meas dc ron_vss_ohm find ron at=0
meas dc ron_vdda_ohm find ron at=3.25
print ron_max_ohm
print ron_min_ohm

alterparam dcon=0
reset
* full scale: track start and the end
tran 1n $&t_stop 0 10n
meas tran msb_peak_v max v(msb) from=$&t_track to=$&t_release
let plate_error = abs(v(p9) - vin)
let plate_error = max(plate_error, abs(v(p8) - vin))
let plate_error = max(plate_error, abs(v(p7) - vin))
let plate_error = max(plate_error, abs(v(p6) - vin))
let plate_error = max(plate_error, abs(v(p5) - vin))
let plate_error = max(plate_error, abs(v(p4) - vin))
let plate_error = max(plate_error, abs(v(p3) - vin))
let plate_error = max(plate_error, abs(v(p2) - vin))
let plate_error = max(plate_error, abs(v(p1) - vin))
let plate_error = max(plate_error, abs(v(p0) - vin))
let plate_error = max(plate_error, abs(v(pt) - vin))
meas tran plate_error_v find plate_error at=$&t_release
let plate_error_lsb = plate_error_v/step_v
print plate_error_lsb
meas tran lsb_min_v min v(lsb) from=$&t_fall to=$&t_stop
meas tran msb_end_min_v min v(msb) from=$&t_fall to=$&t_stop

* zero input: bit 9 tried from VSS and rejected
alterparam vin=0
reset
tran 1n $&t_second 0 10n
meas tran rise_s trig v(p9) val=$&v10 rise=1 td=$&t_first targ v(p9) val=$&v90 rise=1 td=$&t_first
meas tran rise_settled_s trig v(track) val=$&half fall=1 td=$&t_first targ v(p9) val=$&vtop rise=1 td=$&t_first
meas tran fall_s trig v(p9) val=$&v90 fall=1 td=$&t_reject targ v(p9) val=$&v10 fall=1 td=$&t_reject
meas tran fall_settled_s trig v(plate9) val=$&half fall=1 td=$&t_reject targ v(p9) val=$&tenth fall=1 td=$&t_reject
let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
let rise_settled_ns = rise_settled_s*1e9
let fall_settled_ns = fall_settled_s*1e9
print rise_ns fall_ns rise_settled_ns fall_settled_ns
meas tran trial_msb_max_v max v(msb) from=$&t_first to=$&t_second
meas tran trial_msb_min_v min v(msb) from=$&t_first to=$&t_second
.endc
