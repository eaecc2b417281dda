# Grid-snapped drawing helpers

import math

import gdstk

from . import layers


def snap(value):
    return round(round(value / layers.GRID) * layers.GRID, 6)


def snap_down(value):
    return round(math.floor(value / layers.GRID + 1e-9) * layers.GRID, 6)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on layer {layer}: ({x0}, {y0}) to ({x1}, {y1})")
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        self.cell.add(shape)
        return (x0, y0, x1, y1)

    def cut_array(self, layer, size, space, x0, y0, x1, y1):
        # Fill the box with as many cuts as fit, centred on the grid
        columns = int(math.floor((x1 - x0 + space) / (size + space) + 1e-9))
        rows = int(math.floor((y1 - y0 + space) / (size + space) + 1e-9))
        if columns < 1 or rows < 1:
            raise ValueError(f"no cut of layer {layer} fits in ({x0}, {y0}) to ({x1}, {y1})")
        pitch = size + space
        start_x = snap_down(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
        start_y = snap_down(y0 + (y1 - y0 - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                left = start_x + column * pitch
                bottom = start_y + row * pitch
                self.rect(layer, left, bottom, left + size, bottom + size)
        return columns * rows

    def contacts(self, x0, y0, x1, y1):
        return self.cut_array(layers.CONT, layers.CONT_SIZE, layers.CONT_SPACE, x0, y0, x1, y1)

    def via1(self, x0, y0, x1, y1):
        return self.via(layers.METAL1, layers.VIA1, layers.METAL2, x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):
        return self.via(layers.METAL2, layers.VIA2, layers.METAL3, x0, y0, x1, y1)

    def via(self, below, cut, above, x0, y0, x1, y1):
        # Draw the cuts with their landing on both metals, the box being the landing
        self.rect(below, x0, y0, x1, y1)
        self.rect(above, x0, y0, x1, y1)
        margin = layers.VIA_METAL_END
        return self.cut_array(cut, layers.VIA_SIZE, layers.VIA_SPACE,
                              x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def pin(self, name, metal, x0, y0, x1, y1):
        drawing, pin, text = layers.PIN_LAYERS[metal]
        self.rect(drawing, x0, y0, x1, y1)
        box = self.rect(pin, x0, y0, x1, y1)
        centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))
        self.cell.add(gdstk.Label(name, centre, layer=text[0], texttype=text[1]))
        return box

    def label(self, name, metal, x, y):
        text = layers.PIN_LAYERS[metal][2]
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=text[0], texttype=text[1]))


def shapes_on(cell, layer):
    # Bounding boxes of a device cell's shapes on one layer, left to right
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6)))
    return sorted(boxes)


def move_to_origin(cell):
    # Shift a cell so that its lower-left corner sits at (0, 0), as its LEF assumes
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -snap(x0), -snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (snap(reference.origin[0] + dx), snap(reference.origin[1] + dy))
    for label in cell.labels:
        label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))


def frame(cell):
    # Draw the boundary round everything and move the cell's lower-left corner to the origin
    (x0, y0), (x1, y1) = cell.bounding_box()
    Drawing(cell).rect(layers.BOUNDARY, x0, y0, x1, y1)
    move_to_origin(cell)


def library_of(cell):
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    return library


def labels_on(cell, text_layer, shape_layer):
    # Each label of a cell on a text layer, with the shapes of another layer under the label's origin
    shapes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == shape_layer]
    found = []
    for label in cell.labels:
        if (label.layer, label.texttype) != text_layer:
            continue
        x, y = label.origin
        found.append((label.text, [box for box in shapes
                                   if box[0][0] <= x <= box[1][0] and box[0][1] <= y <= box[1][1]]))
    return found


def labelled_pins(cell):
    # Each pin label of a cell, with its metal and the pin shapes under the label's origin
    found = []
    for metal, (_, pin_layer, text_layer) in layers.PIN_LAYERS.items():
        found += [(text, metal, under) for text, under in labels_on(cell, text_layer, pin_layer)]
    return found
