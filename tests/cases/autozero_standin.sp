* Stand-in for the comparator in benches/autozero.sp, written for tests/test_autozero_bench.py.
* Each auto-zero loop is an ideal series R L to a fixed trip point, switched in while AZN is low, so that
* the loop on the node capacitance is a second-order one of known damping (ZETA1 on IN with the 19.262 pF MSB
* node of tests/cases/cdac_standin.sp at tt, ZETA2 on in2 with 0.25 pF) and a natural frequency of 1 MHz. Ideal
* elements, bench use only.
.subckt comparator in out azn en enn vdda vddd vss
.param f0=1meg c1=19.262p c2=0.25p
.param lloop1={1/((2*3.14159265358979*f0)^2*c1)} rloop1={2*ZETA1*sqrt(lloop1/c1)}
.param lloop2={1/((2*3.14159265358979*f0)^2*c2)} rloop2={2*ZETA2*sqrt(lloop2/c2)}
s1 in a1 vss azn closed_low
* the resistor sits next to the switch: with the inductor there, the switch closing onto the array's cap_cmim
* stopped gear with a timestep too small
r1 a1 b1 {rloop1}
l1 b1 trip1 {lloop1}
vtrip1 trip1 vss 1.45
cin2 in2 vss {c2}
s2 in2 a2 vss azn closed_low
r2 a2 b2 {rloop2}
l2 b2 trip2 {lloop2}
vtrip2 trip2 vss 1.5
rkeep in2 trip2 1e12
rout out vss 1meg
.model closed_low sw vt=-1.65 vh=0 ron=1m roff=1e15
.ends comparator
