Wake-up of the converter from power-down, with the logic at transistor level
* The logic is the routed netlist on the kit's stdcells. First run: a conversion at 700.5 LSB ends with EOC high,
* PD rises in the following low phase of CLK and CLK stops three cycles later. VIN moves to 300.5 LSB, CLK starts
* again, and START rises 4 us before PD is released and stays high. t_valid_us runs from the release to the first
* EOC with code 300; false_eoc counts EOC still high at the release, every EOC with another code and every
* conversion after the first. eoc_clear_ns is the time from PD to the fall of EOC, which has no clock edge to
* wait for within 400 ns. conversion_cycles counts the cycles of the woken conversion, from the rise of comp_en
* to the end cycle. Second run: PD rises in the low phase of the bit 4 trial with CLK stopped at once, and
* ipd_stopped_na is the mean supply current from 1 us to 100 us after it. The post script reads the first run.

.param tclk=1.6u thigh={0.5*tclk} vddd=1.2 lsb={vdd/1024} second=0
.param r0={7*tclk} pd_first={24.75*tclk} stopped={27.75*tclk} restart={33.75*tclk} release={39.25*tclk}
.param pd_second={r0+11.75*tclk}
.param t_stop={(1-second)*60*tclk+second*(pd_second+101u)}
.csparam tclk_s={tclk} pd_first={pd_first} release={release} t_stop={t_stop} half_vddd={vddd/2}
.csparam pd_second={pd_second} from_second={pd_second+1u} to_second={pd_second+100u}
.options reltol=1e-4 method=gear rshunt=1e12

xdut vin clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdda vddd vss sar10
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvin vin 0 pwl(0 {700.5*lsb} {30*tclk} {700.5*lsb} {30*tclk+1u} {300.5*lsb})

* CLK stops three cycles after PD in the first run and at once in the second
vfree free 0 pulse(0 {vddd} {tclk} 1n 1n {thigh-1n} {tclk})
bclk clk 0 v = v(free) * ((second < 0.5) && ((time < stopped) || (time > restart)) || (second > 0.5) && (time < pd_second) ? 1 : 0)

vstart_first start_one 0 pwl(0 0 {r0-2.25*tclk} 0 {r0-2.25*tclk+1n} {vddd} {r0-0.25*tclk} {vddd}
+ {r0-0.25*tclk+1n} 0 {release-4u} 0 {release-4u+1n} {vddd})
vstart_second start_two 0 pwl(0 0 {r0-2.25*tclk} 0 {r0-2.25*tclk+1n} {vddd} {r0-0.25*tclk} {vddd}
+ {r0-0.25*tclk+1n} 0)
bstart start 0 v = (1 - second) * v(start_one) + second * v(start_two)

vpd_first pd_one 0 pwl(0 {vddd} {2*tclk} {vddd} {2*tclk+1n} 0 {pd_first} 0 {pd_first+1n} {vddd} {release} {vddd}
+ {release+1n} 0)
vpd_second pd_two 0 pwl(0 {vddd} {2*tclk} {vddd} {2*tclk+1n} 0 {pd_second} 0 {pd_second+1n} {vddd})
bpd pd 0 v = (1 - second) * v(pd_one) + second * v(pd_two)

.include ../build/netlists/sar10.spice
.include ../build/netlists/sarlogic.spice

.control
tran 5n $&t_stop
wrdata wakeup.txt v(eoc) v(xdut.comp_en) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
print tclk_s
print pd_first
print release

* PD in the bit 4 trial with CLK stopped
alterparam second = 1
reset
let t_second = pd_second + 101e-6
tran 5n $&t_second
meas tran charge_a integ i(vdda) from=$&from_second to=$&to_second
meas tran charge_d integ i(vddd) from=$&from_second to=$&to_second
let ipd_stopped_na = -1e9 * (charge_a + charge_d) / 99e-6
print ipd_stopped_na
.endc
.end
