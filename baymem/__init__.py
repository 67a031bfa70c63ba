"""Baymem layout primitives and pixel current memory on IHP SG13G2."""
