"""A wrapper cell that places a block and wires every pin of its bottom edge out to the wrapper's own edge."""

from dataclasses import dataclass

from .shapes import Shapes

MARGIN = 2000        # nm from the block's ring to the wrapper's bottom edge
LABEL_LENGTH = 500   # pin shape at the end of each wire
OVERLAP = 100        # wire into the block's pin


class WrapperError(ValueError):
    pass


@dataclass
class Wired:
    block: object        # tiler.Placement

    @property
    def cell(self):
        return f"{self.block.cell}_wired"

    @property
    def ports(self):
        return list(self.block.ports)

    @property
    def source(self):
        return self.block.source

    @property
    def children(self):
        return (self.block,)

    def devices(self):
        return []

    def bbox(self):
        x0, y0, x1, y1 = self.block.bbox()
        return x0, y0 - MARGIN, x1, y1

    def area_um2(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0) / 1e6

    def shapes(self):
        """A met3 wire straight down from each pin of the block to the bottom edge, labelled there."""
        missing = [port for port in self.block.ports if port not in self.block.pins]
        if missing:
            raise WrapperError(f"{self.block.cell} has no pin for {', '.join(missing)}")
        shapes = Shapes()
        bottom = self.bbox()[1]
        for port in self.block.ports:
            x0, y0, x1, _ = self.block.pins[port]
            shapes.box("met3", x0, bottom, x1, y0 + OVERLAP)
            shapes.box("met3.pin", x0, bottom, x1, bottom + LABEL_LENGTH)
            shapes.label(port, "met3.label", (x0 + x1) // 2, bottom + LABEL_LENGTH // 2)
        shapes.box("boundary", *self.bbox())
        return shapes
