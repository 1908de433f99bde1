# Cell sources

Each cell is written once, for the single-height template, in cells/BASE.toml. The file name is the base name (fa_cx_1.toml), and the generator prefixes the library name (ubm_sh__fa_cx_1).

## Logic cells

```toml
kind = "logic"
about = "centralized XOR-XNOR full adder"

[ports]
inputs = ["A", "B", "CIN"]
outputs = ["SUM", "COUT"]

[function]                      # Verilog expressions of the inputs
SUM = "A ^ B ^ CIN"
COUT = "(A & B) | (CIN & (A ^ B))"

[[device]]
name = "MN1"
type = "nfet_01v8"              # or pfet_01v8_hvt
d = "AN"
g = "A"
s = "VGND"
b = "VNB"
sh = { w = 0.65, l = 0.15, nf = 1, stack = 1 }
dh = { w = 0.65, l = 0.25, nf = 1, stack = 2 }   # optional until the double-height step

[placement]
n = ["MN1", "MN2", "|", "MN3"]  # nfets from left to right, "|" is a diffusion break
p = ["MP1", "MP2", "|", "MP3"]
```

The supplies VGND, VPWR, VNB and VPB are ports of every logic cell and are not listed. Body nets are VNB for nfets and VPB for pfets. Sizes are in um on the 0.005 um grid. A stacked device (stack = 2) is two series devices joined by the net NAME_s, in both the layout and the CDL, and is listed once in the placement.

The reader refuses a file, names the file and the key or line, and writes nothing, when:

- the TOML does not parse, or a required key is missing;
- a device type is other than nfet_01v8 or pfet_01v8_hvt;
- a size is off the 0.005 um grid, or below the rule table's minimum width or length;
- a net is undriven: it reaches gates only and is neither an input nor a supply;
- a net is dangling: it is not a port and reaches a single device terminal;
- a signal port reaches no device;
- a placed device is not in the device list, or a listed device is not placed, or is placed twice.

## Tap and fill cells

```toml
kind = "tap"                    # or "fill"
about = "well and substrate tap"
sites = 1
ports = ["VGND", "VPWR"]        # fill: VGND VPWR VNB VPB

[[tap]]                         # tap cells only
type = "ptap"                   # on the VGND rail
net = "VGND"
[[tap]]
type = "ntap"                   # in the n-well, on the VPWR rail
net = "VPWR"
```
