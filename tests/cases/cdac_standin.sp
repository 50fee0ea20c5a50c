* Small stand-in for the capacitor array in the comparator benches, written for tests/test_autozero_bench.py and
* tests/test_decision_bench.py. It has the ports and node switches of the cdac cell, but one cap_cmim 20 um wide
* for each bit, 20 um long for each unit, so that its MSB node has a hand value. Not a cell of the design.
.subckt cdac MSB LSB P9 P8 P7 P6 P5 P4 P3 P2 P1 P0 PT MSBINITN LSBINIT VDDA VSS
xc9 MSB P9 cap_cmim w=20u l=320u
xc8 MSB P8 cap_cmim w=20u l=160u
xc7 MSB P7 cap_cmim w=20u l=80u
xc6 MSB P6 cap_cmim w=20u l=40u
xc5 MSB P5 cap_cmim w=20u l=20u
xc4 LSB P4 cap_cmim w=20u l=320u
xc3 LSB P3 cap_cmim w=20u l=160u
xc2 LSB P2 cap_cmim w=20u l=80u
xc1 LSB P1 cap_cmim w=20u l=40u
xc0 LSB P0 cap_cmim w=20u l=20u
xct LSB PT cap_cmim w=20u l=20u
xcbridge MSB LSB cap_cmim w=20u l=20.7u
xmmsb_init MSB MSBINITN VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=1
xmlsb_init LSB LSBINIT VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
.ends cdac
