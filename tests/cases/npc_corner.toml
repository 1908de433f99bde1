kind = "logic"
about = "an inverter with a wide p row, then two inverters on B; one npc box spans the C contact and the first B contact"

[ports]
inputs = ["C", "B"]
outputs = ["Y1", "Y2", "Y3"]

[function]
Y1 = "~C"
Y2 = "~B"
Y3 = "~B"

[[device]]
name = "MN1"
type = "nfet_01v8"
d = "Y1"
g = "C"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP1"
type = "pfet_01v8_hvt"
d = "Y1"
g = "C"
s = "VPWR"
b = "VPB"
sh = { w = 0.84, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MN2"
type = "nfet_01v8"
d = "Y2"
g = "B"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP2"
type = "pfet_01v8_hvt"
d = "Y2"
g = "B"
s = "VPWR"
b = "VPB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MN3"
type = "nfet_01v8"
d = "Y3"
g = "B"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }
[[device]]
name = "MP3"
type = "pfet_01v8_hvt"
d = "Y3"
g = "B"
s = "VPWR"
b = "VPB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[placement]
n = ["MN1", "|", "MN2", "MN3"]
p = ["MP1", "|", "MP2", "MP3"]
