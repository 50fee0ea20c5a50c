First bit-trial edge through the level shifters, the switches, the array and the comparator at full scale
* Ideal sources at VDDD stand for the SAR logic and follow the conversion table: plate[9] is set at the last falling
* edge of the auto-zero while track still holds every plate on VIN, and at the next rising edge only track falls.
* Bit 9's plate then goes from VIN = 3.298 V to VDDA, and once it has settled every other plate leaves VIN and falls
* to VSS with the MSB node floating.
* The node's minimum over the edge and its settled level just before the next falling edge are printed apart.

.param tclk=1.6u naz=4 vin=3.298 thigh={0.45*tclk}
.param t_reset={thigh} t_track={tclk} t_release={tclk+thigh} t_open={(1+naz)*tclk+thigh} t_first={(2+naz)*tclk}
.param t_next={t_first+thigh}
.csparam t_first={t_first} t_next={t_next} t_settled={t_next-10n} half={vdd/2} plate_half={vin/2}
* reltol of 1e-3 and the 20 ns largest step cut the run from 250 s to about 90 s a corner and moved the node's
* minimum by less than 1 uV. Without rshunt (1e12 ohm from every node to ground) one run at fs_bcs_cold stopped on
* a time step too small in the level shifters' extracted wiring.
.options reltol=1e-3 method=gear rshunt=1e12

xshift comp_en az msb_hold lsb_reset track_in plate9_in plate8_in plate7_in plate6_in plate5_in plate4_in
+ plate3_in plate2_in plate1_in plate0_in en enn azn msbinitn lsbinit track plate9 plate8 plate7 plate6 plate5
+ plate4 plate3 plate2 plate1 plate0 vdda vddd vss levelshift
xdut vin track plate9 plate8 plate7 plate6 plate5 plate4 plate3 plate2 plate1 plate0
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt vdda vss switches
xcdac msb lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac
xcomp msb comp azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvin vin 0 {vin}

* logic outputs, 1 ns edges
vcomp_en comp_en 0 pwl(0 0 100n 0 101n {vddd})
vlsb_reset lsb_reset 0 pwl(0 {vddd} {t_reset} {vddd} {t_reset+1n} 0)
vmsb_hold msb_hold 0 pwl(0 {vddd} {t_release} {vddd} {t_release+1n} 0)
vaz az 0 pwl(0 0 {t_release} 0 {t_release+1n} {vddd} {t_open} {vddd} {t_open+1n} 0)
vtrack track_in 0 pwl(0 0 {t_track} 0 {t_track+1n} {vddd} {t_first} {vddd} {t_first+1n} 0)
vplate9 plate9_in 0 pwl(0 0 {t_open} 0 {t_open+1n} {vddd})
vplate8 plate8_in 0 0
vplate7 plate7_in 0 0
vplate6 plate6_in 0 0
vplate5 plate5_in 0 0
vplate4 plate4_in 0 0
vplate3 plate3_in 0 0
vplate2 plate2_in 0 0
vplate1 plate1_in 0 0
vplate0 plate0_in 0 0

.control
tran 1n $&t_next 0 20n
meas tran node_min_v min v(msb) from=$&t_first to=$&t_next
meas tran node_settled_v find v(msb) at=$&t_settled
let edge_dip_v = node_settled_v - node_min_v
print edge_dip_v

* delay from the shifted track line to each plate crossing half of its swing, the largest printed
meas tran track_at when v(track)=$&half fall=1 td=$&t_first
meas tran at8 when v(p8)=$&plate_half fall=1 td=$&t_first
meas tran at7 when v(p7)=$&plate_half fall=1 td=$&t_first
meas tran at6 when v(p6)=$&plate_half fall=1 td=$&t_first
meas tran at5 when v(p5)=$&plate_half fall=1 td=$&t_first
meas tran at4 when v(p4)=$&plate_half fall=1 td=$&t_first
meas tran at3 when v(p3)=$&plate_half fall=1 td=$&t_first
meas tran at2 when v(p2)=$&plate_half fall=1 td=$&t_first
meas tran at1 when v(p1)=$&plate_half fall=1 td=$&t_first
meas tran at0 when v(p0)=$&plate_half fall=1 td=$&t_first
meas tran att when v(pt)=$&plate_half fall=1 td=$&t_first
let latest = max(at8, at7)
let latest = max(latest, at6)
let latest = max(latest, at5)
let latest = max(latest, at4)
let latest = max(latest, at3)
let latest = max(latest, at2)
let latest = max(latest, at1)
let latest = max(latest, at0)
let latest = max(latest, att)
let earliest = min(at8, at7)
let earliest = min(earliest, at6)
let earliest = min(earliest, at5)
let earliest = min(earliest, at4)
let earliest = min(earliest, at3)
let earliest = min(earliest, at2)
let earliest = min(earliest, at1)
let earliest = min(earliest, at0)
let earliest = min(earliest, att)
let track_to_plate_ns = (latest - track_at)*1e9
let plate_spread_ns = (latest - earliest)*1e9
print track_to_plate_ns plate_spread_ns
meas tran plate9_min_v min v(p9) from=$&t_first to=$&t_next
.endc
