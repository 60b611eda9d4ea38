# Test case of docs/datasheet.py (tests/test_datasheet.py): a locked-limits file with four corners,
# two rows at every corner, a model row and its stretch row (no bench has run them) and a
# mismatch row.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "gain"
figure = "conv.gain_db"
min = 3
unit = "dB"
about = "conversion gain"

[[spec]]
name = "nf"
figure = "noise.nf_dsb_db"
max = 13
unit = "dB"
about = "noise figure estimate"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -4
unit = "dBm"
about = "IIP3 from the model"

[[spec]]
name = "iip3_stretch"
figure = "model.iip3_dbm"
min = 0
unit = "dBm"
stretch = true
about = "stretch: IIP3 from the model"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -25
max = 25
unit = "mV"
samples = 24
statistic = "3sigma"
about = "IF offset at mean +/- 3 sigma"
