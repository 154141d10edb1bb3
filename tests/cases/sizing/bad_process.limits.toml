# A corner whose process the kit doesn't have
kind = "analog"
kit = "sky130"

[[corner]]
name = "xx_27"
process = "xx"
vdd = 3.3
temp = 27
