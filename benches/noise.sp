Comparator input-referred noise at the frozen auto-zero point
* The noise is integrated from 8 kHz to 500 kHz. The lower edge is the high-pass corner that the
* auto-zero sets for the last bit trial, 1/(2 pi 20 us) with ten 2 us cycles between the opening of the
* shorts and the bit 0 decision. The upper edge is the noise bandwidth of a 1 us decision window,
* 1/(2 x 1 us), half a period of the 500 kHz clock.

xdut in out azn en enn vdda vddd vss comparator
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
ven en 0 {vdd}
venn enn 0 0
vazn azn 0 0

* array on the input, referred to its bottom plates
carray in plate 19p
vsig plate 0 dc {vdd/2} ac 1

* dc-only shorts, so the auto-zero point stays frozen once the switches open
lfreeze1 in xdut.out1 1e9
lfreeze2 xdut.in2 xdut.out2 1e9

.control
op
let vm_closed_v = v(in)
print vm_closed_v
let vopen = v(vdda)
alter vazn dc = vopen
op
let vm_open_v = v(in)
let vm2_open_v = v(xdut.in2)
print vm_open_v vm2_open_v
* the integrated noise is the current plot after the analysis
noise v(xdut.out2) vsig dec 50 8k 500k
let vn_in_uv = inoise_total*1e6
print vn_in_uv
.endc
.end
