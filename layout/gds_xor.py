# klayout -b -r layout/gds_xor.py -rd first=A.gds -rd second=B.gds -rd cell=CELL
from collections import Counter

import pya


def flat(path):
    layout = pya.Layout()
    layout.read(path)
    if not layout.has_cell(cell):
        raise RuntimeError(f"{path} holds no cell {cell}")
    return layout, layout.cell(cell)


def labels(layout, top, index):
    found = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.x, text.y))
        iterator.next()
    return sorted(found)


first_layout, first_top = flat(first)
second_layout, second_top = flat(second)
if first_layout.dbu != second_layout.dbu:
    raise RuntimeError(f"database units differ: {first_layout.dbu} and {second_layout.dbu}")

layers = {}
for layout in (first_layout, second_layout):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layers[(info.layer, info.datatype)] = pya.LayerInfo(info.layer, info.datatype)

differing = 0
for (layer, datatype), info in sorted(layers.items()):
    first_index = first_layout.layer(info)
    second_index = second_layout.layer(info)
    shapes = (pya.Region(first_top.begin_shapes_rec(first_index))
              ^ pya.Region(second_top.begin_shapes_rec(second_index))).count()
    first_labels = labels(first_layout, first_top, first_index)
    second_labels = labels(second_layout, second_top, second_index)
    counted = Counter(first_labels), Counter(second_labels)
    moved = sum(((counted[0] - counted[1]) + (counted[1] - counted[0])).values())
    if shapes:
        print(f"{layer}/{datatype} shapes {shapes}")
    if moved:
        print(f"{layer}/{datatype} labels {moved}")
    if shapes or moved:
        differing += 1
print(f"layers differing {differing} of {len(layers)}")
