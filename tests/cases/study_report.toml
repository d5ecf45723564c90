# Study report test configuration
include = "tests/cases/study_report.limits.toml"

[[corner]]
name = "b_withheld"
process = "ss"
vdd = 3.0
temp = -40
