MSB and LSB node range of the converter through whole conversions and aborts by PD
* The logic is the XSPICE form of the routed netlist. Each segment is started by a START edge so that its reset
* cycle begins at a rising edge r, and segments lie 25 cycles apart. The first run holds VIN at 3.298 V (code 1023):
* a whole conversion, then aborts by PD in the bit 0 trial 2 ns before the rising edge that would latch bit 0,
* 2 ns before the falling edge that raises it, and in the middle of its low phase, then a reset cycle that returns
* the plates of the last abort. The second run aborts in that mid-phase with CLK stopped at once, then in the
* auto-zero, and then converts VIN = 0, whose reset cycle also returns the plates that the auto-zero abort left on
* VIN. PD stays high for four cycles each time. CLK is high for 45 % of the period. The two runs are kept short
* because a single run of 280 us failed with a time step below the resolution of its time near 268 us. rshunt
* gives every node 1e12 ohm to ground, as in the plates bench.

.param tclk=1.6u thigh={0.45*tclk} vin_full=3.298 vddd=1.2 second=0
.param r0={7*tclk} r1={32*tclk} r2={57*tclk} r3={82*tclk} r4={107*tclk}
.param pd_a={r1+16*tclk-2n} pd_b={r2+15*tclk+thigh-2n} pd_c={r3+15*tclk+(tclk+thigh)/2}
.param pd_d={r0+15*tclk+(tclk+thigh)/2} pd_e={r1+3*tclk+(tclk+thigh)/2}
.param restart={pd_d+4*tclk} t_stop={(1-second)*(r4+2*tclk)+second*(r2+19*tclk)}
.csparam r2_s={r2} tclk_s={tclk} t_stop={t_stop} t_full={r0+16*tclk+thigh/2} t_zero={r2+16*tclk+thigh/2} half_vddd={vddd/2}
.options reltol=1e-4 method=gear rshunt=1e12

xdut vin clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdda vddd vss sar10_gates
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvin vin 0 pwl(0 {vin_full} {r2-3*tclk} {vin_full} {r2-3*tclk+1u} {(1-second)*vin_full})

* CLK, stopped in the second run's first abort until four cycles after it
vfree free 0 pulse(0 {vddd} {tclk} 1n 1n {thigh-1n} {tclk})
bclk clk 0 v = v(free) * ((second < 0.5) || (time < pd_d) || (time > restart) ? 1 : 0)

* START rises a quarter period before the rising edge that is three edges ahead of the reset cycle
vstart start 0 pwl(0 0
+ {r0-2.25*tclk} 0 {r0-2.25*tclk+1n} {vddd} {r0-0.25*tclk} {vddd} {r0-0.25*tclk+1n} 0
+ {r1-2.25*tclk} 0 {r1-2.25*tclk+1n} {vddd} {r1-0.25*tclk} {vddd} {r1-0.25*tclk+1n} 0
+ {r2-2.25*tclk} 0 {r2-2.25*tclk+1n} {vddd} {r2-0.25*tclk} {vddd} {r2-0.25*tclk+1n} 0
+ {r3-2.25*tclk} 0 {r3-2.25*tclk+1n} {vddd} {r3-0.25*tclk} {vddd} {r3-0.25*tclk+1n} 0
+ {r4-2.25*tclk} 0 {r4-2.25*tclk+1n} {vddd} {r4-0.25*tclk} {vddd} {r4-0.25*tclk+1n} 0)

* PD high through the supplies' start, then for four cycles from each abort of the run
vpd_first pd_first 0 pwl(0 0
+ {pd_a} 0 {pd_a+1n} {vddd} {pd_a+4*tclk} {vddd} {pd_a+4*tclk+1n} 0
+ {pd_b} 0 {pd_b+1n} {vddd} {pd_b+4*tclk} {vddd} {pd_b+4*tclk+1n} 0
+ {pd_c} 0 {pd_c+1n} {vddd} {pd_c+4*tclk} {vddd} {pd_c+4*tclk+1n} 0)
vpd_second pd_second 0 pwl(0 0
+ {pd_d} 0 {pd_d+1n} {vddd} {pd_d+4*tclk} {vddd} {pd_d+4*tclk+1n} 0
+ {pd_e} 0 {pd_e+1n} {vddd} {pd_e+4*tclk} {vddd} {pd_e+4*tclk+1n} 0)
vpd_start pd_start 0 pwl(0 {vddd} {2*tclk} {vddd} {2*tclk+1n} 0)
bpd pd 0 v = v(pd_start) + (1 - second) * v(pd_first) + second * v(pd_second)

.include ../build/netlists/sar10_gates.spice
.include ../build/netlists/sarlogic_gates.spice

.control
* code 1023, three aborts in the bit 0 trial with CLK running
tran 5n $&t_stop
let high_first = vecmax(v(xdut.msb))
let lsb_high = vecmax(v(xdut.lsb))
if lsb_high gt high_first
  let high_first = lsb_high
end
let low_first = vecmin(v(xdut.msb))
let lsb_low = vecmin(v(xdut.lsb))
if lsb_low lt low_first
  let low_first = lsb_low
end
meas tran eoc_full find v(eoc) at=$&t_full
let code_full = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level_full find v(d$bit) at=$&t_full
  let code_full = code_full + (level_full gt half_vddd) * 2^$bit
end
if eoc_full lt half_vddd
  let code_full = -1
end

* abort with CLK stopped, abort in the auto-zero, then VIN = 0
alterparam second = 1
reset
let t_second = r2_s + 19 * tclk_s
tran 5n $&t_second
let node_max_v = vecmax(v(xdut.msb))
let lsb_high = vecmax(v(xdut.lsb))
if lsb_high gt node_max_v
  let node_max_v = lsb_high
end
if tran1.high_first gt node_max_v
  let node_max_v = tran1.high_first
end
let node_min_v = vecmin(v(xdut.msb))
let lsb_low = vecmin(v(xdut.lsb))
if lsb_low lt node_min_v
  let node_min_v = lsb_low
end
if tran1.low_first lt node_min_v
  let node_min_v = tran1.low_first
end
meas tran eoc_zero find v(eoc) at=$&t_zero
let code_zero = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level_zero find v(d$bit) at=$&t_zero
  let code_zero = code_zero + (level_zero gt half_vddd) * 2^$bit
end
if eoc_zero lt half_vddd
  let code_zero = -1
end
* the first run's figures live in its own plot, tran1
let first_max_v = tran1.high_first
let first_min_v = tran1.low_first
let code_full = tran1.code_full
print first_max_v
print first_min_v
print node_max_v
print node_min_v
print code_full
print code_zero
.endc
.end
