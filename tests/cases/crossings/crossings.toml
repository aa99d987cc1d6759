# Two crossings for the report tests

include = "tests/cases/crossings/rows.toml"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
