v {xschem version=3.4.7 file_version=1.2
* written by gigcap/views/symbol.py (make views) from gigcap/views/pins.py, do not edit
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
L 4 -140 -110 -120 -110 {}
T {VIN} -115 -114 0 0 0.2 0.2 {}
L 4 -140 -90 -120 -90 {}
T {CLK} -115 -94 0 0 0.2 0.2 {}
L 4 -140 -70 -120 -70 {}
T {START} -115 -74 0 0 0.2 0.2 {}
L 4 -140 -50 -120 -50 {}
T {PD} -115 -54 0 0 0.2 0.2 {}
L 4 120 -110 140 -110 {}
T {D9} 115 -114 0 1 0.2 0.2 {}
L 4 120 -90 140 -90 {}
T {D8} 115 -94 0 1 0.2 0.2 {}
L 4 120 -70 140 -70 {}
T {D7} 115 -74 0 1 0.2 0.2 {}
L 4 120 -50 140 -50 {}
T {D6} 115 -54 0 1 0.2 0.2 {}
L 4 120 -30 140 -30 {}
T {D5} 115 -34 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
T {D4} 115 -14 0 1 0.2 0.2 {}
L 4 120 10 140 10 {}
T {D3} 115 6 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
T {D2} 115 26 0 1 0.2 0.2 {}
L 4 120 50 140 50 {}
T {D1} 115 46 0 1 0.2 0.2 {}
L 4 120 70 140 70 {}
T {D0} 115 66 0 1 0.2 0.2 {}
L 4 120 90 140 90 {}
T {EOC} 115 86 0 1 0.2 0.2 {}
L 4 -40 -150 -40 -130 {}
T {VDDA} -44 -125 1 1 0.2 0.2 {}
L 4 40 -150 40 -130 {}
T {VDDD} 36 -125 1 1 0.2 0.2 {}
L 4 0 130 0 150 {}
T {VSS} -4 125 1 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=VIN dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=CLK dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=START dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=PD dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=D9 dir=out}
B 5 137.5 -92.5 142.5 -87.5 {name=D8 dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=D7 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=D6 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=D5 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=D4 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=D3 dir=out}
B 5 137.5 27.5 142.5 32.5 {name=D2 dir=out}
B 5 137.5 47.5 142.5 52.5 {name=D1 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=D0 dir=out}
B 5 137.5 87.5 142.5 92.5 {name=EOC dir=out}
B 5 -42.5 -152.5 -37.5 -147.5 {name=VDDA dir=inout}
B 5 37.5 -152.5 42.5 -147.5 {name=VDDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 100 -146 0 0 0.2 0.2 {}
