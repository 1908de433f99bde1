kind = "logic"
about = "buffer whose second stage is gated by a net nothing drives"

[ports]
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "A"

[[device]]
name = "MN1"
type = "nfet_01v8"
d = "AN"
g = "A"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP1"
type = "pfet_01v8_hvt"
d = "AN"
g = "A"
s = "VPWR"
b = "VPB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MN2"
type = "nfet_01v8"
d = "Y"
g = "ANN"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP2"
type = "pfet_01v8_hvt"
d = "Y"
g = "ANN"
s = "VPWR"
b = "VPB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[placement]
n = ["MN1", "MN2"]
p = ["MP1", "MP2"]
