# Test coefficient set cut off in the middle of a table name
[reference]
model = "pmos_rvt"
[extrapol
