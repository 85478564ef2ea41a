# make grid: the specification's range, 27 crossings named PROCESS_VDD_TEMP (doc/records.md)
# passives: ss MOS with bcs, ff MOS with wcs (the ends of f_free's spread, as the lock pairs them); tt default
include = "signoff/purl_lock.toml"

[[corner]]
name = "tt_1v4_m40"
process = "tt"
vdd = 1.4
temp = -40

[[corner]]
name = "tt_1v4_27"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "tt_1v4_85"
process = "tt"
vdd = 1.4
temp = 85

[[corner]]
name = "tt_1v5_m40"
process = "tt"
vdd = 1.5
temp = -40

[[corner]]
name = "tt_1v5_27"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "tt_1v5_85"
process = "tt"
vdd = 1.5
temp = 85

[[corner]]
name = "tt_1v6_m40"
process = "tt"
vdd = 1.6
temp = -40

[[corner]]
name = "tt_1v6_27"
process = "tt"
vdd = 1.6
temp = 27

[[corner]]
name = "tt_1v6_85"
process = "tt"
vdd = 1.6
temp = 85

[[corner]]
name = "ss_1v4_m40"
process = "ss"
vdd = 1.4
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v4_27"
process = "ss"
vdd = 1.4
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v4_85"
process = "ss"
vdd = 1.4
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v5_m40"
process = "ss"
vdd = 1.5
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v5_27"
process = "ss"
vdd = 1.5
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v5_85"
process = "ss"
vdd = 1.5
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v6_m40"
process = "ss"
vdd = 1.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v6_27"
process = "ss"
vdd = 1.6
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_1v6_85"
process = "ss"
vdd = 1.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_1v4_m40"
process = "ff"
vdd = 1.4
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v4_27"
process = "ff"
vdd = 1.4
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v4_85"
process = "ff"
vdd = 1.4
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v5_m40"
process = "ff"
vdd = 1.5
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v5_27"
process = "ff"
vdd = 1.5
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v5_85"
process = "ff"
vdd = 1.5
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v6_m40"
process = "ff"
vdd = 1.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v6_27"
process = "ff"
vdd = 1.6
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_1v6_85"
process = "ff"
vdd = 1.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
