"""GDS records of one structure, read without the klayout module"""

import struct

END_LIBRARY = 0x04
STRUCTURE_NAME = 0x06
END_STRUCTURE = 0x07
BOUNDARY = 0x08
REFERENCE = 0x0A
TEXT = 0x0C
LAYER = 0x0D
XY = 0x10
END_ELEMENT = 0x11
REFERENCE_NAME = 0x12
STRING = 0x19


def read_structure(path, top):
    """Texts (name, layer, x, y), boxes (layer, x1, y1, x2, y2) and the names of the cells it
    references, of one structure, in um."""
    with open(path, "rb") as handle:
        data = handle.read()
    texts, boxes, references = [], [], []
    structure = element = None
    found = False
    fields = {}
    position = 0
    while True:
        if position + 4 > len(data):
            raise ValueError(f"GDS ends without its library end record: {path}")
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if length < 4 or position + length > len(data):
            raise ValueError(f"broken GDS record at byte {position}: {path}")
        body = data[position + 4:position + length]
        position += length

        # follow structures and elements
        if kind == END_LIBRARY:
            break
        if kind == STRUCTURE_NAME:
            structure = body.rstrip(b"\0").decode()
            found = found or structure == top
        elif kind == END_STRUCTURE:
            structure = None
        elif structure != top:
            continue
        elif kind in (TEXT, BOUNDARY, REFERENCE):
            element, fields = kind, {}
        elif kind == LAYER:
            fields["layer"] = struct.unpack(">h", body)[0]
        elif kind == XY:
            values = struct.unpack(f">{len(body) // 4}i", body)
            fields["xy"] = [(values[k] / 1000, values[k + 1] / 1000) for k in range(0, len(values), 2)]
        elif kind in (STRING, REFERENCE_NAME):
            fields["name"] = body.rstrip(b"\0").decode()
        elif kind == END_ELEMENT:
            if element == TEXT:
                x, y = fields["xy"][0]
                texts.append((fields["name"], fields["layer"], x, y))
            elif element == BOUNDARY:
                xs = [x for x, _ in fields["xy"]]
                ys = [y for _, y in fields["xy"]]
                boxes.append((fields["layer"], min(xs), min(ys), max(xs), max(ys)))
            elif element == REFERENCE:
                references.append(fields["name"])
            element = None
    if not found:
        raise ValueError(f"no structure {top} in {path}")
    return texts, boxes, references
