kind = "logic"
about = "one gate whose n and p devices join the same two nets in opposite order, so the nets cross between the rows"

[ports]
inputs = ["A"]
outputs = ["X", "Y"]

[function]
X = "A"
Y = "A"

[[device]]
name = "MN_A"
type = "nfet_01v8"
d = "Y"
g = "A"
s = "X"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP_A"
type = "pfet_01v8_hvt"
d = "X"
g = "A"
s = "Y"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[placement]
n = ["MN_A"]
p = ["MP_A"]
