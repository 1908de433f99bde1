kind = "logic"
about = "pass gate whose two nets swap rows across the gate, a cycle that no dogleg can break"

[ports]
inputs = ["A", "Y"]
outputs = ["X"]

[function]
X = "A & Y"

[[device]]
name = "MN1"
type = "nfet_01v8"
d = "X"
g = "A"
s = "Y"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP1"
type = "pfet_01v8_hvt"
d = "Y"
g = "A"
s = "X"
b = "VPB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[placement]
n = ["MN1"]
p = ["MP1"]
