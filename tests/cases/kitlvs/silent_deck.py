# Deliberate test bug: stand-in for the kit LVS deck that exits cleanly but writes no report.
print("stand-in deck: nothing written")
