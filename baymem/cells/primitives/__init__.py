"""Signed-off cells of the primitive library"""

from importlib import import_module

# One cell a primitive, each named after the primitive it shows
NAMES = ("pair_interdigitated", "pair_centroid", "mirror_cascode", "mim_pair", "switch_dummy", "ring_ptap", "ring_nwell",
         "npn_centroid")


def modules():
    """The cell modules in build order, each with NAME, circuit() and build()."""
    return tuple(import_module(f"{__name__}.{name}") for name in NAMES)


def variant_cells():
    """The size variants of the cells, each with NAME, circuit() and build(), outside NAMES."""
    return import_module(f"{__name__}.variants").VARIANTS
