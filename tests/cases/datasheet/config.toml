name = "fixture"
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "vbv_rejection"
figure = "vbv_ref.dvbv_dvdd_pct"
min = -2
max = 2
unit = "%"
corners = ["tt"]
reason = "a reason of the fixture"
about = "dVBV/dVDD at DC; schematic"
