Average supply current of the converter at 0.8 kS/s, from one conversion, eight idle cycles and an idle point
* The logic is the XSPICE form of the routed netlist, whose own gates draw nothing: only the charge that its
* outputs give the level shifters comes from VDDD. The charge of VDDA and VDDD is integrated over the START
* synchroniser's three cycles and the 17 of the conversion, and over eight idle cycles with CLK running after it.
* The period of 1.25 ms holds the conversion and (period / tclk - 20) cycles at the idle cycles' mean charge. The
* operating point in idle, with CLK low, is printed beside the idle cycles' mean current for comparison.

.param tclk=1.6u thigh={0.5*tclk} vddd=1.2 vin=1.65 period=1.25m
.param r0={7*tclk} t_start={r0-3*tclk} t_end={r0+17*tclk} t_idle={r0+25*tclk} idle={0}
.csparam tclk_s={tclk} period_s={period} t_start={t_start} t_end={t_end} t_idle={t_idle}
.options reltol=1e-4 method=gear rshunt=1e12 minbreak=10p

xdut vin clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdda vddd vss sar10_gates
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvin vin 0 {vin}
vclk clk 0 pulse(0 {vddd*(1-idle)} {tclk} 1n 1n {thigh-1n} {tclk})
vpd pd 0 pwl(0 {vddd*(1-idle)} {2*tclk} {vddd*(1-idle)} {2*tclk+1n} 0)
vstart start 0 pwl(0 0 {r0-2.25*tclk} 0 {r0-2.25*tclk+1n} {vddd*(1-idle)} {r0-0.25*tclk} {vddd*(1-idle)}
+ {r0-0.25*tclk+1n} 0)

.include ../build/netlists/sar10_gates.spice
.include ../build/netlists/sarlogic_gates.spice

.control
tran 5n $&t_idle
meas tran qa_conv integ i(vdda) from=$&t_start to=$&t_end
meas tran qd_conv integ i(vddd) from=$&t_start to=$&t_end
meas tran qa_idle integ i(vdda) from=$&t_end to=$&t_idle
meas tran qd_idle integ i(vddd) from=$&t_end to=$&t_idle
let cycles = period_s / tclk_s
let q_conv = -(qa_conv + qd_conv)
let q_cycle = -(qa_idle + qd_idle) / 8
let iavg_ua = 1e6 * (q_conv + (cycles - 20) * q_cycle) / period_s
let iavg_vdda_ua = -1e6 * (qa_conv + (cycles - 20) * qa_idle / 8) / period_s
let iavg_vddd_ua = -1e6 * (qd_conv + (cycles - 20) * qd_idle / 8) / period_s
let q_conv_pc = 1e12 * q_conv
let idle_cycles_na = 1e9 * q_cycle / tclk_s
print iavg_ua
print iavg_vdda_ua
print iavg_vddd_ua
print q_conv_pc
print idle_cycles_na

* idle with PD, START and CLK low; the XSPICE flip-flops start at 0, which is the cleared state
alterparam idle = 1
reset
op
let idle_op_na = -1e9 * (i(vdda) + i(vddd))
print idle_op_na
.endc
.end
