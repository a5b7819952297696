# A small configuration for tools/datasheet.py's tests: includes the case's limits file.
include = "limits.toml"
