# Known-answer configuration for the noise estimate's poly resistors

kind = "models"
kit = "sky130"

[models]
no_liberty = "a lone-resistor noise deck with no cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[library]
cells = []

[[bench]]
name = "noise_poly"
deck = "tests/cases/noise_poly.sp"
