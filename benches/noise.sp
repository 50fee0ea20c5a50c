Comparator input-referred noise, decision phase and the part held on the array
* The parts add as a root sum of squares, because the held parts change from one conversion to the next.
* The decision part is the open-loop noise at the frozen auto-zero point, referred to the bottom plates and
* integrated from f_low to f_high. The lower edge is the high-pass corner that the auto-zero sets for the
* last bit trial, 1/(2 pi 10 tclk) with ten cycles between the opening of the shorts and the bit 0
* decision (8 kHz at a 2 us clock). The upper edge is the noise bandwidth of a half-period decision window,
* 1/tclk (500 kHz at 2 us).
* The held part is the closed-loop noise on IN while the INV1 short is closed, integrated from the same
* f_low to 10 GHz, where the spectrum has long rolled off. Noise below f_low is still the same at the bit 0
* decision and cancels. INV2 holds its own loop noise on cc, which counts divided by the gain of INV1.

.param tclk=1.6u
.csparam f_low={1/(2*3.14159265358979*10*tclk)} f_high={1/tclk}

xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
ven en 0 {vdd}
venn enn 0 0
vazn azn 0 0

* array on the input with both node switches open, every plate on one source, so that the noise is referred to VIN
xcdac in lsb p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pt msbinitn lsbinit vdda vss cdac
vmsbinitn msbinitn 0 {vdd}
vlsbinit lsbinit 0 0
vsig plate 0 dc {vdd/2} ac 1
vp9 p9 plate 0
vp8 p8 plate 0
vp7 p7 plate 0
vp6 p6 plate 0
vp5 p5 plate 0
vp4 p4 plate 0
vp3 p3 plate 0
vp2 p2 plate 0
vp1 p1 plate 0
vp0 p0 plate 0
vpt pt plate 0

* dc-only shorts, so the auto-zero point stays frozen once the switches open; 1e12 H keeps their
* resonance with the array and cc below 1 Hz
lfreeze1 in xdut.out1 1e12
lfreeze2 xdut.in2 xdut.out2 1e12

.control
* closed loop, shorts on; each total is kept in a variable because every analysis opens a new plot
op
let vm_closed_v = v(in)
let vopen = v(vdda)
print vm_closed_v
set vopen = $&vopen
noise v(in) vsig dec 50 $&f_low 10g
set held1 = $&onoise_total
noise v(xdut.in2) vsig dec 50 $&f_low 10g
set held2 = $&onoise_total

* frozen point, shorts off
alter vazn dc = $vopen
op
let vm_open_v = v(in)
let vm2_open_v = v(xdut.in2)
print vm_open_v vm2_open_v
ac lin 1 10k 10k
let gain = abs(v(xdut.out1))/abs(v(in))
set gain1 = $&gain
noise v(xdut.out2) vsig dec 50 $&f_low $&f_high
set decision = $&inoise_total

* spot densities for the noise proof, flicker at 1 kHz and white at 2 MHz
noise v(xdut.out2) vsig lin 2 1k 2meg
setplot previous
let sv_1k_nv = inoise_spectrum[0]*1e9
let sv_2meg_nv = inoise_spectrum[1]*1e9
let gain1 = $gain1
let vn_decision_uv = $decision*1e6
let vn_held_uv = $held1*1e6
let vn_held2_uv = $held2/gain1*1e6
let vn_in_uv = sqrt(vn_decision_uv^2 + vn_held_uv^2 + vn_held2_uv^2)
print gain1 sv_1k_nv sv_2meg_nv
print vn_decision_uv vn_held_uv vn_held2_uv vn_in_uv
.endc
.end
