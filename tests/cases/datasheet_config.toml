include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["nelif_ota", "nelif_cmd"]
schematic = "spice/{cell}.sp"

[[bench]]
name = "tuned"
command = "tclsh benches/tuned.tcl"
cell = ["nelif_biquad", "nelif_ota", "nelif_cmd", "nelif_cmload", "nelif_casbias",
        "nelif_comp", "nelif_bias", "nelif_dac", "nelif_vcm"]
minutes = 60

# PROJECT ROWS
[[spec]]
name = "bandwidth"
about = "Width between the -3 dB edges of the tuned passband, 1.06 MHz within 10%"
figure = "tuned.bandwidth_mhz"
min = 0.954
max = 1.166
unit = "MHz"
