kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_cap = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {res_scale = 1.2, cap_scale = 1.2, wire_cap = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {res_scale = 0.8, cap_scale = 0.8, wire_cap = 0.15e-15}

[[spec]]
name = "band_low"
figure = "dco.f_low_ghz"
max = 3.0
unit = "GHz"
about = "lowest frequency of the band set"

[[spec]]
name = "band_high"
figure = "dco.f_high_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency of the band set"

[[spec]]
name = "tau_error"
figure = "tau.error_pct"
max = 0.8
unit = "% of T_CKV"
about = "cancellation error"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
unit = "ps rms"
about = "integrated jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4
unit = "ps rms"
stretch = true
about = "integrated jitter, stretch goal"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 6
max = 10
unit = "MHz"
about = "closed-loop bandwidth"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 32
unit = "mW"
corners = ["tt"]
reason = "power is given at the typical corner only"
about = "supply power"
