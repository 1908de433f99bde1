kind = "tap"
about = "well and substrate tap"
sites = 1
ports = ["VGND", "VPWR"]

[[tap]]
type = "ptap"
net = "VGND"
[[tap]]
type = "ntap"
net = "VPWR"
