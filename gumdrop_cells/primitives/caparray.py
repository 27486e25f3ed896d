"""Capacitor unit array of the residue stage, and a row of single capacitors, from cap_cmim units."""


def build_cap_array(parameters):
    raise NotImplementedError("the cap_array generator is not written yet")


def build_cap_row(parameters):
    raise NotImplementedError("the cap_row generator is not written yet")
