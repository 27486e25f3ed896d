"""Interdigitated cascode current mirror: a reference and outputs with whole-number ratios."""


def build_mirror(parameters):
    raise NotImplementedError("the mirror_cascode generator is not written yet")
