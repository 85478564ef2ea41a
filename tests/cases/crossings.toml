# three corners between the specification's, for make crossings (doc/records.md)
include = "signoff/purl_lock.toml"

# ff MOS at the low supply, hot; res, cap as in the ff corners
[[corner]]
name = "ff_1p4_hot"
process = "ff"
vdd = 1.4
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

# ss MOS, res and cap at bcs
[[corner]]
name = "ss_rc_bcs"
process = "ss"
vdd = 1.5
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

# ff MOS, res and cap at wcs
[[corner]]
name = "ff_rc_wcs"
process = "ff"
vdd = 1.5
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"
