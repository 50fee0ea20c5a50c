name = "mc_case"

[[spec]]
name = "dnl_max"
figure = "transfer.dnl_max_lsb"
min = -0.7
max = 0.7
unit = "LSB"

[[spec]]
name = "dnl_max_mc"
figure = "transfer.dnl_max_lsb"
min = -0.7
max = 0.7
unit = "LSB"
samples = 3

[[spec]]
name = "dnl_min_mc"
figure = "transfer.dnl_min_lsb"
min = -0.7
max = 0.7
unit = "LSB"
samples = 3

[[spec]]
name = "inl_max_mc"
figure = "transfer.inl_max_lsb"
min = -1.0
max = 1.0
unit = "LSB"
samples = 3

[[spec]]
name = "inl_min_mc"
figure = "transfer.inl_min_lsb"
min = -1.0
max = 1.0
unit = "LSB"
samples = 3

[[spec]]
name = "sndr_mc"
figure = "transfer.sndr_db"
min = 54
unit = "dB"
samples = 3
