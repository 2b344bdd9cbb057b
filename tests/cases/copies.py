# ----------------------------------------------------------------------
# copies.py: flat copies of a drawn GDS, edited by layer
# ----------------------------------------------------------------------
import klayout.db as db

from hoytrim.kit import LAYERS

HEAD = 2160    # dbu of poly past each body end, as res.py draws it


class Copy:
    """A flat copy of one cell of a GDS file, edited layer by layer in dbu."""

    def __init__(self, gds, cell="rarray"):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(cell)
        self.top.flatten(True)

    def index(self, layer):
        """Layer index of a kit name or of a (layer, datatype) pair."""
        return self.layout.layer(*(LAYERS[layer] if isinstance(layer, str) else layer))

    def region(self, layer):
        return db.Region(self.top.shapes(self.index(layer)))

    def put(self, layer, region):
        """Replace every shape of the layer by the region."""
        shapes = self.top.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region.merged())

    def cut(self, layer, box):
        self.put(layer, self.region(layer) - db.Region(box))

    def add(self, layer, box):
        self.top.shapes(self.index(layer)).insert(box)

    def rows(self):
        """Body boxes of the resistors, one list a row from the bottom, each left to right."""
        bodies = (self.region("poly") & self.region("polyres")).merged()
        out = {}
        for p in bodies.each():
            b = p.bbox()
            out.setdefault(b.bottom, []).append(b)
        return [sorted(out[y], key=lambda b: b.left) for y in sorted(out)]

    def label(self, metal, text):
        """Point of the first label `text` on the metal's label layer."""
        for shape in self.top.shapes(self.index(f"{metal}_label")).each():
            if shape.is_text() and shape.text.string == text:
                return db.Point(shape.text.x, shape.text.y)
        raise KeyError(f"no label {text} on {metal}")

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip_area(body, margin=200):
    """Box of a strip's poly, heads included, grown by `margin` dbu."""
    return db.Box(body.left - margin, body.bottom - HEAD - margin, body.right + margin, body.top + HEAD + margin)
