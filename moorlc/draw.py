"""Shapes in database units, kept with their nets until they are written to a cell."""

import dataclasses

import klayout.db as db


@dataclasses.dataclass
class Shape:
    layer: tuple  # (name, purpose)
    region: db.Region
    net: str | None = None


@dataclasses.dataclass
class Label:
    layer: tuple
    text: str
    x: int
    y: int


class Sketch:
    """A cell under construction. Coordinates are integers in nm."""

    def __init__(self, tech):
        self.tech = tech
        self.shapes = []
        self.labels = []

    def half(self, value):
        """Half of a length, rounded down to the grid."""
        step = self.tech.nm(self.tech.grid)
        return value // (2 * step) * step

    def box(self, layer, left, bottom, right, top, net=None, purpose="drawing"):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.shapes.append(Shape((layer, purpose), db.Region(db.Box(left, bottom, right, top)), net))

    def region(self, layer, region, net=None, purpose="drawing"):
        self.shapes.append(Shape((layer, purpose), region.dup() if isinstance(region, db.Region) else db.Region(region), net))

    def label(self, layer, text, x, y):
        self.labels.append(Label((layer, "text"), text, x, y))

    def cuts(self, layer, size, space, left, bottom, right, top):
        """A centred array of square cuts inside a box: as many as fit."""
        pitch = size + space
        columns = (right - left + space) // pitch
        rows = (top - bottom + space) // pitch
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in ({left}, {bottom}, {right}, {top})")
        x0 = left + self.half(right - left - (columns * pitch - space))
        y0 = bottom + self.half(top - bottom - (rows * pitch - space))
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return [(x0 + column * pitch, y0 + row * pitch) for column in range(columns) for row in range(rows)]

    def merged(self, layer, purpose="drawing"):
        region = db.Region()
        for shape in self.shapes:
            if shape.layer == (layer, purpose):
                region += shape.region
        return region.merged()

    def bbox(self, layers=None):
        box = db.Box()
        for shape in self.shapes:
            if layers is None or shape.layer[0] in layers:
                box += shape.region.bbox()
        return box

    def extend(self, other):
        self.shapes += other.shapes
        self.labels += other.labels

    def transformed(self, trans, rename=None):
        """A copy moved by trans, with nets renamed."""
        rename = rename or {}
        copy = Sketch(self.tech)
        for shape in self.shapes:
            copy.shapes.append(Shape(shape.layer, shape.region.transformed(trans), rename.get(shape.net, shape.net)))
        for label in self.labels:
            point = trans * db.Point(label.x, label.y)
            copy.labels.append(Label(label.layer, rename.get(label.text, label.text), point.x, point.y))
        return copy

    def turned(self, twice_x, twice_y, rename=None):
        """A copy turned by 180 degrees about (twice_x / 2, twice_y / 2), with nets renamed."""
        return self.transformed(db.Trans(db.Trans.R180, db.Vector(twice_x, twice_y)), rename)

    def mirrored(self, twice_x, rename=None):
        """A copy mirrored about the vertical line x = twice_x / 2, with nets renamed."""
        return self.transformed(db.Trans(db.Trans.M90, db.Vector(twice_x, 0)), rename)

    def write(self, layout, name):
        """Write the shapes into a new cell of layout, merged per layer."""
        cell = layout.create_cell(name)
        layers = {}
        for shape in self.shapes:
            layers.setdefault(shape.layer, db.Region())
            layers[shape.layer] += shape.region
        for (layer, purpose), region in layers.items():
            index = layout.layer(*self.tech.layer(layer, purpose))
            cell.shapes(index).insert(region.merged())
        for label in self.labels:
            index = layout.layer(*self.tech.layer(*label.layer))
            cell.shapes(index).insert(db.Text(label.text, label.x, label.y))
        return cell
