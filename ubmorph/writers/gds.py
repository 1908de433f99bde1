import gdstk

LABELS = {"li1": "li1_label", "met1": "met1_label", "pwell": "pwell_label", "nwell": "nwell_label"}
PINS = {"li1": "li1_pin", "met1": "met1_pin"}


def gds_cell(layout, rules):
    cell = gdstk.Cell(layout.name)

    def box(layer, x0, y0, x1, y1):
        number, datatype = rules.layer(layer)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    for shape in layout.shapes:
        if shape.layer in ("licon", "mcon") and shape.pieces:
            for y0, y1 in shape.pieces:
                box(shape.layer, shape.x0, y0, shape.x1, y1)
        elif shape.layer == "npc":
            continue
        else:
            box(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1)
    for layer, x0, y0, x1, y1 in layout.fixed:
        box(layer, x0, y0, x1, y1)
    for port, boxes in layout.pins.items():
        for layer, x0, y0, x1, y1 in boxes:
            box(PINS[layer], x0, y0, x1, y1)
    for layer, text, x, y in layout.labels:
        number, datatype = rules.layer(LABELS[layer])
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
    return cell


def write_gds(layout, rules, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(gds_cell(layout, rules))
    library.write_gds(str(path))
