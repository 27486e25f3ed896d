"""Operating-point windows of the OTA benches, as edits of a bench's text"""

# the bench amplifier puts the outputs at vcm, and the shifts keep the inputs at vcmi; each edit is
# (old, new, the reason a run must print, or None where it must print figures)
COMMON_MODE_EDGES = [
    (".param vcm = 0.6 ", ".param vcm = 0.395 ", "output common mode"),
    (".param vcm = 0.6 ", ".param vcm = 0.405 ", None),
    (".param vcm = 0.6 ", ".param vcm = 0.795 ", None),
    (".param vcm = 0.6 ", ".param vcm = 0.805 ", "output common mode"),
    # both inputs moved below vcmi, just past and just inside the 20 mV window
    ("{vcmi - vcm}", "{vcmi - vcm - 0.025}", "input common mode"),
    ("{vcmi - vcm}", "{vcmi - vcm - 0.015}", None),
]
