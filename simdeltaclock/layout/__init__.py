"""Layouts: Magic Tcl scripts, GDS and EXTBlock"""


def build(root):
    raise NotImplementedError("layout generator not written yet")
