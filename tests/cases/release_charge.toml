# split array of the converter with its LSB node released at VSS while the plates are at VSS and the MSB node
# is held at VDDA, so the node keeps -Cs VDDA through tracking (design review DR9)
unit = 296.24e-15
par_msb = 1.1020e-12
par_lsb = 1.1375e-12
vdda = 3.3
vm = 1.65
inputs = [0.05, 1.65, 3.25]
codes = [0, 1, 255, 256, 511, 512, 1023]
