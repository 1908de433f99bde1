kind = "logic"
about = "two gates either side of an output column whose li1 crosses the channel"

[ports]
inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "~(A | B)"

[[device]]
name = "MN_A"
type = "nfet_01v8"
d = "Y"
g = "A"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MN_B"
type = "nfet_01v8"
d = "Y"
g = "B"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP_A"
type = "pfet_01v8_hvt"
d = "Y"
g = "A"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP_B"
type = "pfet_01v8_hvt"
d = "Y"
g = "B"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[placement]
n = ["MN_A", "MN_B"]
p = ["MP_A", "MP_B"]
