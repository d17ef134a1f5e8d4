kind = "analog"
kit = "sky130"

# the rows are drawn first by klayout -zz -rd output=build/primitives_sky130 -r tests/cases/sky130_rows.py,
# and the tests draw them elsewhere and pass -D rows=FOLDER
[vars]
rows = "build/primitives_sky130"

[library]
cells = [
    "row_n_min_1", "row_n_min_4", "row_n_wide_1", "row_n_wide_4", "row_n_long_1", "row_n_long_4",
    "row_p_min_1", "row_p_min_4", "row_p_wide_1", "row_p_wide_4", "row_p_long_1", "row_p_long_4",
]
layout = "$rows/{cell}.gds"
schematic = "$rows/{cell}.spice"
