# design review DR5 proof case: the sar10 array at the design review's parasitic estimates with the bridge
# 3 % above the bridge equation, which leaves code 511 about 0.9 LSB narrow at the mid-scale carry
unit_f = 300e-15
par_msb_f = 0.45e-12
par_lsb_f = 0.48e-12
bridge_factor = 1.03
vdda_v = 3.3
