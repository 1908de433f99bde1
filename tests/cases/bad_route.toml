kind = "logic"
about = "sixteen inverters in which the first eight drive the last eight, more crossing nets than tracks"

[ports]
inputs = ["A1", "A2", "A3", "A4", "A5", "A6", "A7", "A8"]
outputs = ["Y9", "Y10", "Y11", "Y12", "Y13", "Y14", "Y15", "Y16"]

[function]
Y9 = "A1"
Y10 = "A2"
Y11 = "A3"
Y12 = "A4"
Y13 = "A5"
Y14 = "A6"
Y15 = "A7"
Y16 = "A8"

[[device]]
name = "MN1"
type = "nfet_01v8"
d = "Y1"
g = "A1"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP1"
type = "pfet_01v8_hvt"
d = "Y1"
g = "A1"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN2"
type = "nfet_01v8"
d = "Y2"
g = "A2"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP2"
type = "pfet_01v8_hvt"
d = "Y2"
g = "A2"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN3"
type = "nfet_01v8"
d = "Y3"
g = "A3"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP3"
type = "pfet_01v8_hvt"
d = "Y3"
g = "A3"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN4"
type = "nfet_01v8"
d = "Y4"
g = "A4"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP4"
type = "pfet_01v8_hvt"
d = "Y4"
g = "A4"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN5"
type = "nfet_01v8"
d = "Y5"
g = "A5"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP5"
type = "pfet_01v8_hvt"
d = "Y5"
g = "A5"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN6"
type = "nfet_01v8"
d = "Y6"
g = "A6"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP6"
type = "pfet_01v8_hvt"
d = "Y6"
g = "A6"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN7"
type = "nfet_01v8"
d = "Y7"
g = "A7"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP7"
type = "pfet_01v8_hvt"
d = "Y7"
g = "A7"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN8"
type = "nfet_01v8"
d = "Y8"
g = "A8"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP8"
type = "pfet_01v8_hvt"
d = "Y8"
g = "A8"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN9"
type = "nfet_01v8"
d = "Y9"
g = "Y1"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP9"
type = "pfet_01v8_hvt"
d = "Y9"
g = "Y1"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN10"
type = "nfet_01v8"
d = "Y10"
g = "Y2"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP10"
type = "pfet_01v8_hvt"
d = "Y10"
g = "Y2"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN11"
type = "nfet_01v8"
d = "Y11"
g = "Y3"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP11"
type = "pfet_01v8_hvt"
d = "Y11"
g = "Y3"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN12"
type = "nfet_01v8"
d = "Y12"
g = "Y4"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP12"
type = "pfet_01v8_hvt"
d = "Y12"
g = "Y4"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN13"
type = "nfet_01v8"
d = "Y13"
g = "Y5"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP13"
type = "pfet_01v8_hvt"
d = "Y13"
g = "Y5"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN14"
type = "nfet_01v8"
d = "Y14"
g = "Y6"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP14"
type = "pfet_01v8_hvt"
d = "Y14"
g = "Y6"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN15"
type = "nfet_01v8"
d = "Y15"
g = "Y7"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP15"
type = "pfet_01v8_hvt"
d = "Y15"
g = "Y7"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MN16"
type = "nfet_01v8"
d = "Y16"
g = "Y8"
s = "VGND"
b = "VNB"
sh = { w = 0.42, l = 0.15, nf = 1, stack = 1 }

[[device]]
name = "MP16"
type = "pfet_01v8_hvt"
d = "Y16"
g = "Y8"
s = "VPWR"
b = "VPB"
sh = { w = 0.64, l = 0.15, nf = 1, stack = 1 }

[placement]
n = ["MN1", "MN2", "|", "MN3", "MN4", "|", "MN5", "MN6", "|", "MN7", "MN8", "|", "MN9", "MN10", "|", "MN11", "MN12", "|", "MN13", "MN14", "|", "MN15", "MN16"]
p = ["MP1", "MP2", "|", "MP3", "MP4", "|", "MP5", "MP6", "|", "MP7", "MP8", "|", "MP9", "MP10", "|", "MP11", "MP12", "|", "MP13", "MP14", "|", "MP15", "MP16"]
