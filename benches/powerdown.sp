Supply current of the converter with PD asserted
* The logic is the transistor-level netlist of the routed block on the kit's stdcells, so its leakage from VDDD
* counts. CLK and START are low and VIN is at mid-scale.

.param vddd=1.2
.options reltol=1e-4 rshunt=1e12

xdut vin clk start pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc vdda vddd vss sar10
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vvin vin 0 {vdd/2}
vclk clk 0 0
vstart start 0 0
vpd pd 0 {vddd}

.include ../build/netlists/sar10.spice
.include ../build/netlists/sarlogic.spice

.control
op
let ipd_na = -1e9 * (i(vdda) + i(vddd))
let ipd_vdda_na = -1e9 * i(vdda)
let ipd_vddd_na = -1e9 * i(vddd)
print ipd_na
print ipd_vdda_na
print ipd_vddd_na
.endc
.end
