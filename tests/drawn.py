"""Drawn waveforms for the tests of the clock and residue measurements."""


def level(time, edges, start_high, ramp, high_v=1.2):
    """A trapezoid wave of 0 and high_v that changes at each edge time, each change a linear ramp"""
    high = start_high
    for edge in edges:
        if time < edge - ramp / 2:
            break
        if time < edge + ramp / 2:
            fraction = (time - edge + ramp / 2) / ramp
            return high_v * (1 - fraction if high else fraction)
        high = not high
    return high_v if high else 0.0


def wrdata(path, names, rows):
    """ngspice wrdata text with wr_singlescale and wr_vecnames: time, then one column a name"""
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
