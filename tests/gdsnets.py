# ---------------------------------------------------------------------------
# gdsnets.py: connectivity of drawn rectangles, for the array tests
# ---------------------------------------------------------------------------
import gdstk

from draftsizer.layout.layers import LAYERS

# via layer and the two metals that it joins
VIAS = {"via1": ("met1", "met2"), "via4": ("met4", "met5")}


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if len(polygon.points) != 4:
                continue
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


class Nets:
    """Union of touching rectangles on the given metals and the vias between them."""

    def __init__(self, path, metals):
        library = gdstk.read_gds(str(path))
        self.cell = library.top_level()[0].copy("flat").flatten()
        self.shapes = [(layer, box) for layer in metals for box in boxes(self.cell, layer)]
        self.parent = list(range(len(self.shapes)))
        by_layer = {}
        for index, (layer, box) in enumerate(self.shapes):
            by_layer.setdefault(layer, []).append(index)
        for indices in by_layer.values():
            for i in indices:
                for j in indices:
                    if i < j and overlap(self.shapes[i][1], self.shapes[j][1]):
                        self.join(i, j)
        for via, (lower, upper) in VIAS.items():
            if lower not in metals:
                continue
            for cut in boxes(self.cell, via):
                ends = [i for layer in (lower, upper) for i in by_layer.get(layer, [])
                        if overlap(self.shapes[i][1], cut)]
                for i in ends[1:]:
                    self.join(ends[0], i)
        self.names = {}
        for text in self.cell.labels:
            for index, (layer, box) in enumerate(self.shapes):
                if LAYERS[layer + ".label"] == (text.layer, text.texttype) and inside(text.origin, box):
                    self.names[self.find(index)] = text.text

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, i, j):
        self.parent[self.find(i)] = self.find(j)

    def net_at(self, layer, box):
        """Root of the net of the first shape on layer that overlaps box, or None."""
        for index, (shape_layer, shape) in enumerate(self.shapes):
            if shape_layer == layer and overlap(shape, box):
                return self.find(index)
        return None

    def name(self, root):
        return self.names.get(root)
