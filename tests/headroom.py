"""A device's headroom read by hand from the operating point that printed it."""

from approx import near

# PSP's vdss comes from its surface-potential model, with the body factor, velocity saturation and
# mobility reduction, while 2 id / gm is the square-law overdrive, which reads high in moderate
# inversion and, below saturation, by the overdrive less vds. On the booster tails and the main
# cascodes and sinks at tt and 27 C the two agree within a fifth, so 35 % holds them and still refuses
# a ratio off by a factor of 2.
HEADROOM_TOLERANCE = 0.35
QUANTITIES = ("ids", "gm", "vds")


def device_probes(prefix, drain, source, device_path, model):
    """Print lines for a hand read: the drain and source node voltages, and the device's id, gm and vds"""
    probes = {f"{prefix}_drain": f"v({drain})", f"{prefix}_source": f"v({source})"}
    probes.update({f"{prefix}_{quantity}": f"@n.{device_path}.n{model}[{quantity}]" for quantity in QUANTITIES})
    return probes


def check_hand_read(values, prefix, printed, suffix=""):
    """vds from the nodes equals the device's own within 1 mV, and printed (vds over vdsat) equals vds over
    2 id / gm within HEADROOM_TOLERANCE, which refuses it halved or doubled"""
    def read(quantity):
        return values[f"{prefix}_{quantity}{suffix}"]

    vds = abs(read("drain") - read("source"))
    assert abs(vds - abs(read("vds"))) <= 1e-3, (vds, read("vds"))
    vdsat = 2 * abs(read("ids")) / abs(read("gm"))
    assert printed == near(vds / vdsat, HEADROOM_TOLERANCE)
    for wrong in (printed / 2, printed * 2):
        assert wrong != near(vds / vdsat, HEADROOM_TOLERANCE)
