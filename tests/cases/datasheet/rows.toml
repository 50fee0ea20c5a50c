name = "datasheet_case"

[[corner]]
name = "tt"
process = "tt"
cap = "typ"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_wcs_cold"
process = "ss"
cap = "wcs"
vdd = 3.3
temp = -40
params = {vddd = 1.08}

[[corner]]
name = "ff_bcs_hot"
process = "ff"
cap = "bcs"
vdd = 3.3
temp = 85
params = {vddd = 1.32}

[[spec]]
name = "dnl_max"
figure = "transfer.dnl_max_lsb"
min = -0.7
max = 0.7
unit = "LSB"
about = "DNL, largest over all codes"

[[spec]]
name = "sndr"
figure = "transfer.sndr_db"
min = 61.75
unit = "dB"
about = "SNDR, a limit that ss_wcs_cold misses"

[[spec]]
name = "carry_dnl_max"
figure = "carries.dnl_max_lsb"
min = -0.7
max = 0.7
unit = "LSB"
about = "DNL at the major carries, transistor level"

[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 300
unit = "uV"
about = "comparator input noise, rms"

[[spec]]
name = "dnl_max_mc"
figure = "transfer.dnl_max_lsb"
min = -0.7
max = 0.7
unit = "LSB"
about = "DNL, largest over all codes, mismatch"
samples = 3

[[spec]]
name = "gain_error"
figure = "transfer.gain_error_pct"
min = -0.13
max = 0.13
unit = "%"
about = "gain error"
stretch = true

[[spec]]
name = "area"
figure = "sar10.area_um2"
max = 150000
unit = "um2"
about = "area of the converter"
stretch = true
