"""Rectangles in integer nanometres, on Magic's 5 nm grid"""

from typing import NamedTuple

GRID = 5  # nm, Magic's internal grid with the kit's magicrc


def snap(value, up=True):
    """nm rounded to the grid, up or down."""
    return -(-value // GRID) * GRID if up else value // GRID * GRID


class Rect(NamedTuple):
    x1: int
    y1: int
    x2: int
    y2: int

    @classmethod
    def around(cls, x, y, w, h=None):
        """The rectangle w by h centred on x, y."""
        h = w if h is None else h
        return cls(x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    @property
    def w(self):
        return self.x2 - self.x1

    @property
    def h(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    @property
    def area(self):
        return self.w * self.h

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d, dy=None):
        dy = d if dy is None else dy
        return Rect(self.x1 - d, self.y1 - dy, self.x2 + d, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def gap(self, other):
        """The larger of the x and y distances between two rectangles; negative where they overlap."""
        return max(other.x1 - self.x2, self.x1 - other.x2, other.y1 - self.y2, self.y1 - other.y2)

    def rotated(self, orient):
        """Turned as Magic's getcell turns a cell: 0, 90, 180 or 270 degrees clockwise, or "h", flipped in x."""
        if orient == 0:
            return self
        if orient == "h":
            return Rect(-self.x2, self.y1, -self.x1, self.y2)
        if orient == 90:
            return Rect(self.y1, -self.x2, self.y2, -self.x1)
        if orient == 180:
            return Rect(-self.x2, -self.y2, -self.x1, -self.y1)
        if orient == 270:
            return Rect(-self.y2, self.x1, -self.y1, self.x2)
        raise ValueError(f"orientation {orient} is not one of 0, 90, 180, 270, h")


def bound(rects):
    """The bounding box of some rectangles."""
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box
