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

## Kit rules we check ourselves

Signoff runs the KLayout and Magic decks on every built cell, but two kit rules are not coded by those decks as the kit writes them. We check both on the built GDS with `ubmorph kitrules`, which `make check` runs before signoff.

| rule | value | what is checked | why the decks miss it |
|---|---|---|---|
| licon.9 | 0.110 um | every poly contact keeps this distance from psdm, measured to the nearest psdm edge or corner | the KLayout deck does not code it, and Magic checks poly contact to p diffusion instead of psdm |
| licon.15 | 0.100 um | the union of npc (95/20) contains every poly contact grown by this value on each side | the KLayout deck does not code it, and Magic did not flag a cell whose npc enclosure was lowered to 0.095 um |

A poly contact is a licon over poly that is over neither diffusion nor tap. The values are read from rules/sky130.toml. Our GDS writer draws one npc box over a run of neighbouring contacts, so the enclosure is measured against the merged npc and not against any single box.

To run it on a build:

```sh
make kitrules
.venv/bin/python -m ubmorph kitrules build/gds/*.gds
```

The command prints one line for each finding, with the cell, the contact centre and the distance or least enclosure (rounded down to the nm). A contact with no npc over it, or one that reaches outside npc, is reported as such. A verdict line for each rule then gives the counts of GDS files, poly contacts, findings and errors, and the exit status is 1 on any finding or error.

The check fails rather than passes when it cannot measure:

- a GDS file is missing, unreadable or holds no cell;
- a cell has no psdm, for licon.9;
- a cell has poly contacts and no npc, for licon.15;
- a licon is not a rectangle, or psdm or npc is off the grid or not Manhattan.

A cell with no poly contact needs no npc, so the fill and tap cells pass licon.15 with nothing to check. When no file in a run has a poly contact, the verdict lines say there was nothing to check.
