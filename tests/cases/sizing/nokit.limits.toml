# A limits file for a kit that the sizing harness has no models for
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
