kind = "logic"
about = "inverter with a low-threshold nfet"

[ports]
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "~A"

[[device]]
name = "MN1"
type = "nfet_01v8_lvt"
d = "Y"
g = "A"
s = "VGND"
b = "VNB"
sh = { w = 0.65, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP1"
type = "pfet_01v8_hvt"
d = "Y"
g = "A"
s = "VPWR"
b = "VPB"
sh = { w = 1.0, l = 0.15, nf = 1, stack = 1 }
dh = { w = 0.5, l = 0.15, nf = 2, stack = 1 }

[placement]
n = ["MN1"]
p = ["MP1"]
