# Deliberate test bug: stand-in for the kit LVS deck that fails at once.
import sys

print("stand-in deck: giving up")
sys.exit(3)
