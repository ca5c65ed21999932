kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
params = {vddd = 1.32}

[[spec]]
name = "centre_tuned"
about = "Tuned centre error from 2.00 MHz at the locked codes"
figure = "tuned.centre_error_pct"
max = 4.0
unit = "%"

[[spec]]
name = "image_rejection_mismatch"
about = "Image rejection at the locked code, fixed-seed mismatch"
figure = "tuned.image_rejection_db"
min = 22
unit = "dB"
samples = 3

[[spec]]
name = "power"
about = "Supply power, loop clocked, logic on transistors"
figure = "power.power_uw"
max = 400
unit = "uW"
corners = ["tt"]
reason = "the specification holds supply power at 1.2 V, 27 C and the typical process only"

[[spec]]
name = "lock_windows"
about = "Windows to lock from one code off, logic in d_cosim"
figure = "loop.lock_windows"
max = 3
unit = "windows"

[[spec]]
name = "lock_from_reset_model"
about = "Windows from reset to lock, real-number model"
figure = "model.lock_windows"
max = 100
unit = "windows"

[[spec]]
name = "hd3_stretch"
about = "HD3 for a 100 mVpp differential tone at 2 MHz (stretch)"
figure = "hd3.hd3_dbc"
max = -40
unit = "dBc"
stretch = true

[[spec]]
name = "image_rejection_typical_stretch"
about = "Image rejection at the locked code, typical (stretch)"
figure = "tuned.image_rejection_db"
min = 33
unit = "dB"
corners = ["tt"]
reason = "the specification asks this stretch figure at the typical corner"
stretch = true

[[spec]]
name = "function_typical"
about = "Whole circuit, tuned: -2 MHz tone below the +2 MHz tone"
figure = "loop.tone_rejection_db"
min = 22
unit = "dB"
corners = ["tt"]
reason = "the main function at the typical corner alone, beside its row at every corner"

[[spec]]
name = "function"
about = "Whole circuit, tuned: -2 MHz tone below the +2 MHz tone"
figure = "loop.tone_rejection_db"
min = 22
unit = "dB"
