"""Rectangles and labels per layer, in integer nanometres."""

from dataclasses import dataclass, field


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclass
class Shapes:
    boxes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, x, y))

    def extend(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        self.labels.extend(other.labels)

    def bbox(self, layers=None):
        chosen = [box for layer, boxes in self.boxes.items() if layers is None or layer in layers for box in boxes]
        if not chosen:
            raise ValueError("no shapes to bound")
        return (min(b[0] for b in chosen), min(b[1] for b in chosen),
                max(b[2] for b in chosen), max(b[3] for b in chosen))
