"""simdeltaclock: sizing and build of a clocked CT delta-sigma front end on IHP SG13G2."""

__version__ = "0.1.0"
