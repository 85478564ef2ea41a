# the core as Magic extracts it, one device a finger, for make perfinger (doc/records.md): as
# signoff/purl_lock.toml without pa_core's `extracted` key
include = "signoff/purl_lock.limits.toml"

[spice]
options = "reltol=3e-4 method=trap trtol=20"

[[cell]]
name = "pa_core"
layout = "build/pa_core.gds"
schematic = "cells/pa_core.spice"
parasitics = "c"
bench = "freerun"
reason = "an RF power-oscillator core with no logic of its own; its rows are the [[spec]] rows on the rf, freerun, wake and pdown benches"

[[cell]]
name = "pa_bias"
schematic = "cells/pa_bias.spice"
bench = "rf"
reason = "a bias block (mirror, switches) with no logic of its own; its rows are the [[spec]] rows, with iref_headroom and the tail current printed by rf"

[[cell]]
name = "carrier_det"
schematic = "cells/carrier_det.spice"
bench = "rf"
reason = "an analog carrier detector whose one logic output gates the tail; judged in signoff/purl_lock.toml"

[[bench]]
name = "rf"
deck = "benches/rf.sp"
post = "python3 benches/rfpost.py"

[[bench]]
name = "freerun"
deck = "benches/freerun.sp"
may_fail = ["m_tsu", "m_ta", "m_tb"]

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 benches/wakepost.py"
minutes = 20

[[bench]]
name = "pdown"
deck = "benches/pdown.sp"
minutes = 30

[[bench]]
name = "seq"
command = "make -s seq-bench"
no_corners = "logic simulation in Icarus at zero delay, RTL and the synthesised netlist; the model runs on each corner's committed parameters (model/params) within the one run"
minutes = 15

[[bench]]
name = "flow"
command = "bash flow/run.sh"
no_corners = "the stock OpenROAD flow times its own slow and fast Liberty corners in one run"
minutes = 20

[[bench]]
name = "model"
command = "python3 model/model_bench.py"
cell = ["pa_core", "pa_bias", "carrier_det"]
minutes = 40
