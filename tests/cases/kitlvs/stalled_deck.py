# Deliberate test bug: stand-in for the kit LVS deck that never finishes.
import time

while True:
    time.sleep(1)
