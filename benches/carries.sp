DNL of the converter at the mid-scale, 255 to 256 and 31 to 32 carries
* The logic is the XSPICE form of the routed netlist, and CLK is low for its shortest share (45 %), which is the
* time a decision has. Conversions start every 20 cycles. A first run of two conversions, at 512 LSB and at 32 LSB,
* finds the levels of those two transitions from the residues of their bit 9 and bit 5 trials, with the
* attenuation taken as 0.97; the level of the 256 transition is interpolated between them. The second run takes
* two conversions for each carry k, 0.3 LSB below and above its level. The post script reads each transition from
* the residue of the trial that decides it, takes the attenuation from the two residues of that trial, checks
* every code, and prints the DNL of codes k - 1 and k.

.param tclk=1.6u thigh={0.55*tclk} vddd=1.2 calibrate=1 level512=512 level32=32
.param level256={level32+(level512-level32)*224/480}
.param lsb={vdd/1024} r0={7*tclk} step={20*tclk}
.param vin0={(calibrate*512+(1-calibrate)*(level512-0.3))*lsb} vin1={(calibrate*32+(1-calibrate)*(level512+0.3))*lsb}
.param vin2={(level256-0.3)*lsb} vin3={(level256+0.3)*lsb}
.param vin4={(level32-0.3)*lsb} vin5={(level32+0.3)*lsb}
.param t_stop={r0+(5-4*calibrate)*step+17*tclk}
.csparam lsb_v={lsb} tclk_s={tclk} r0_s={r0} step_s={step} t_stop={t_stop}
.csparam ref512={r0+6*tclk-10n} res512={r0+7*tclk-3n} ref32={r0+step+6*tclk-10n} res32={r0+step+11*tclk-3n}
.options reltol=1e-4 method=gear rshunt=1e12 minbreak=10p

xdut vin clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdda vddd vss sar10_gates
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vclk clk 0 pulse(0 {vddd} {tclk} 1n 1n {thigh-1n} {tclk})
vpd pd 0 pwl(0 {vddd} {2*tclk} {vddd} {2*tclk+1n} 0)

* VIN steps a cycle after each conversion ends
vvin vin 0 pwl(0 {vin0}
+ {r0+0*step+18*tclk} {vin0} {r0+0*step+18*tclk+1n} {vin1}
+ {r0+1*step+18*tclk} {vin1} {r0+1*step+18*tclk+1n} {vin2}
+ {r0+2*step+18*tclk} {vin2} {r0+2*step+18*tclk+1n} {vin3}
+ {r0+3*step+18*tclk} {vin3} {r0+3*step+18*tclk+1n} {vin4}
+ {r0+4*step+18*tclk} {vin4} {r0+4*step+18*tclk+1n} {vin5})

* START rises a quarter period before the rising edge that is three edges ahead of each reset cycle
vstart start 0 pwl(0 0
+ {r0+0*step-2.25*tclk} 0 {r0+0*step-2.25*tclk+1n} {vddd} {r0+0*step-0.25*tclk} {vddd} {r0+0*step-0.25*tclk+1n} 0
+ {r0+1*step-2.25*tclk} 0 {r0+1*step-2.25*tclk+1n} {vddd} {r0+1*step-0.25*tclk} {vddd} {r0+1*step-0.25*tclk+1n} 0
+ {r0+2*step-2.25*tclk} 0 {r0+2*step-2.25*tclk+1n} {vddd} {r0+2*step-0.25*tclk} {vddd} {r0+2*step-0.25*tclk+1n} 0
+ {r0+3*step-2.25*tclk} 0 {r0+3*step-2.25*tclk+1n} {vddd} {r0+3*step-0.25*tclk} {vddd} {r0+3*step-0.25*tclk+1n} 0
+ {r0+4*step-2.25*tclk} 0 {r0+4*step-2.25*tclk+1n} {vddd} {r0+4*step-0.25*tclk} {vddd} {r0+4*step-0.25*tclk+1n} 0
+ {r0+5*step-2.25*tclk} 0 {r0+5*step-2.25*tclk+1n} {vddd} {r0+5*step-0.25*tclk} {vddd} {r0+5*step-0.25*tclk+1n} 0)

.include ../build/netlists/sar10_gates.spice
.include ../build/netlists/sarlogic_gates.spice

.control
* the levels of the 512 and 32 transitions
tran 5n $&t_stop
meas tran reference512 find v(xdut.msb) at=$&ref512
meas tran residue512 find v(xdut.msb) at=$&res512
meas tran reference32 find v(xdut.msb) at=$&ref32
meas tran residue32 find v(xdut.msb) at=$&res32
let level512 = 512 + (residue512 - reference512) / (0.97 * lsb_v)
let level32 = 32 + (residue32 - reference32) / (0.97 * lsb_v)
print level512
print level32

* the carries
alterparam calibrate = 0
alterparam level512 = $&level512
alterparam level32 = $&level32
reset
let t_stop = r0_s + 5 * step_s + 17 * tclk_s
tran 5n $&t_stop
wrdata carries.txt v(vin) v(xdut.msb) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
print lsb_v
print tclk_s
print r0_s
print step_s
.endc
.end
