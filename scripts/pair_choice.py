"""Compare an NMOS and a PMOS input pair of ota_fc at ss and 0 C; writes runs/pair_choice_figures.md.

python3 scripts/pair_choice.py [--out build/pair_choice] [--samples 40]
"""

import argparse
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sizing_steps
from gumdrop_cells.sizing.runner import ROOT, RunError, corners, deck, run
from gumdrop_cells.stage.design import read_design, surrounding_tables
from gumdrop_cells.stage.schematic import ota_fc

CORNER, TEMP = "ss", 0
# the array's extracted Cs and Ca at cap_typ, and the summing-node wiring budget
CS_F, CA_F, CP_F = 408.7e-15, 102.3e-15, 30e-15
# frequency at which the closed loop's input capacitance is read, well below the OTA's own pole
INPUT_CAP_HZ = 100e3


def plain(text):
    """A design table's text as the plain folded cascode, with cmfb on every sink unit, as the study ran it"""
    ota = tomllib.loads(text)["ota"]
    if ota.get("boosted", False):
        raise ValueError("the pair choice compares plain folded cascodes; ota.boosted is true")
    added = [line for key, line in (("boosted", "boosted = false"), ("cmfb_units", f"cmfb_units = {ota['sink_units']}"))
             if key not in ota]
    return text.replace("[ota]\n", "[ota]\n" + "".join(line + "\n" for line in added), 1)


# the NMOS pair in the plain OTA that the sizing steps landed on
CASES = {
    "nmos": {"design": lambda: sizing_steps.design_text(sizing_steps.landed()), "vcmi": 0.75},
    "pmos": {"design": lambda: (ROOT / "runs" / "pair_choice_pmos.toml").read_text(), "vcmi": 0.4},
}


def stand_in_bias(design):
    """Ideal 20 uA into one-unit copies of each biased device, so both pairs are biased alike"""
    own, fold = design.pair, design.fold_type
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

    def device(name, kind, drain, gate, source, size, fingers):
        bulk = "vss" if kind == "nmos" else "vdd"
        return (f"X{name} {drain} {gate} {source} {bulk} {model[kind]} w={size.w * fingers:.4g}u "
                f"l={size.l}u ng={fingers}")

    def feed(node, kind):
        # a diode of NMOS takes its current from vdd, one of PMOS gives it to vss
        return f"I{node} vdd {node} 20u" if kind == "nmos" else f"I{node} {node} vss 20u"

    d, b = design.ota, design.bias
    own_rail, fold_rail = ("vss", "vdd") if own == "nmos" else ("vdd", "vss")
    lines = [
        feed("vbtail", own),
        device("bt1", own, "xt", "vbtail", own_rail, d["tail"], design.unit_fingers("tail")),
        device("bt2", own, "vbtail", "vbtail", "xt", d["tail_cascode"], design.unit_fingers("tail_cascode")),
        feed("vbfold", fold),
        device("bf1", fold, "xf", "vbfold", fold_rail, d["fold"], design.unit_fingers("fold")),
        device("bf2", fold, "vbfold", "vbfoldc", "xf", d["fold_cascode"], design.unit_fingers("fold_cascode")),
        feed("vbfoldc", fold),
        device("bfc", fold, "vbfoldc", "vbfoldc", fold_rail, b["fold_cascode_diode"], b["fold_cascode_diode"].fingers),
        feed("vbcasc", own),
        device("bc", own, "vbcasc", "vbcasc", own_rail, b["cascode_diode"], b["cascode_diode"].fingers),
    ]
    return "\n".join(lines) + "\n"


def bench(design, vcmi, kind):
    """The OTA with stand-in bias, its inputs fed back around vcmi as in the project's benches"""
    common = f"""* pair choice: {kind}
.param vcm = 0.6 vcmi = {vcmi}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {{vcm}}
Vcmi vcmi 0 {{vcmi}}
{stand_in_bias(design)}Xota gatep gaten voutp voutn cmfb vbtail vbfold vbfoldc vbcasc vbsink vrefn vrefp vdd vss ota_fc
Vgatep vinp gatep 0
Vgaten vinn gaten 0
Ecm cmerr 0 value = {{1000 * ((v(voutp) + v(voutn)) / 2 - v(vcm))}}
Rcm cmerr cmfb 1g
"""
    if kind == "offset":
        return common + """Bfeedp vinp 0 v = v(vcmi) - (v(voutp) - v(voutn)) / 2
Bfeedn vinn 0 v = v(vcmi) + (v(voutp) - v(voutn)) / 2
.control
op
let offset_mv = 1000 * (v(vinp) - v(vinn))
echo "offset_mv = $&offset_mv"
.endc
.end
"""
    if kind == "closed":
        # the amplify phase without its switches: Cs from the DAC level, Ca from the other side's output.
        # The gate current over the summing node's voltage includes the Miller part that cgg leaves out.
        return common + f"""Xcaps vinp vinn dacp voutn dacn voutp vss cap_array
Vdacp dacp vcm dc 0 ac 0.5
Vdacn dacn vcm dc 0 ac -0.5
Vshiftp dcp voutn {{vcmi - vcm}}
Rdcp dcp vinp 100meg
Vshiftn dcn voutp {{vcmi - vcm}}
Rdcn dcn vinn 100meg
XCLp voutp vss cap_cmim w=17.3u l=17.3u
XCLn voutn vss cap_cmim w=17.3u l=17.3u
.control
op
ac dec 20 10k 1g
let input_cap = imag((i(vgatep) - i(vgaten)) / (v(vinp) - v(vinn))) / (2 * pi * frequency)
meas ac input_cap find input_cap at = {INPUT_CAP_HZ:g}
.endc
.end
"""
    pair = "nsg13_lv_nmos" if design.pair == "nmos" else "nsg13_lv_pmos"
    fold = "nsg13_lv_pmos" if design.pair == "nmos" else "nsg13_lv_nmos"
    probes = {"cgg_input": f"@n.xota.xm3.{pair}[cgg]", "cgsol_input": f"@n.xota.xm3.{pair}[cgsol]",
              "cgdol_input": f"@n.xota.xm3.{pair}[cgdol]", "gm_input": f"@n.xota.xm3.{pair}[gm]",
              "vds_tail": f"@n.xota.xm1.{pair}[vds]", "vds_tail_cascode": f"@n.xota.xm2.{pair}[vds]",
              "vdss_tail_cascode": f"@n.xota.xm2.{pair}[vdss]", "vdss_fold": f"@n.xota.xm5.{fold}[vdss]",
              "vds_fold": f"@n.xota.xm5.{fold}[vds]", "vdss_fold_cascode": f"@n.xota.xm7.{fold}[vdss]",
              "vdss_cascode": f"@n.xota.xm9.{pair}[vdss]", "vdss_sink": f"@n.xota.xm11.{pair}[vdss]",
              "vds_sink": f"@n.xota.xm11.{pair}[vds]"}
    prints = "\n".join(f'let {name} = {vector}\necho "{name} = $&{name}"' for name, vector in probes.items())
    return common + f"""Vshiftp dcp voutn {{vcmi - vcm}}
Rdcp dcp vinp 100meg
Vshiftn dcn voutp {{vcmi - vcm}}
Rdcn dcn vinn 100meg
Cacp vinp acp 1
Cacn vinn acn 1
Vacp acp vcmi dc 0 ac 0.5
Vacn acn vcmi dc 0 ac -0.5
XCLp voutp vss cap_cmim w=17.3u l=17.3u
XCLn voutn vss cap_cmim w=17.3u l=17.3u
.control
op
let output_cm_v = (v(voutp) + v(voutn)) / 2
echo "output_cm_v = $&output_cm_v"
{prints}
ac dec 10 1 10g
let gain = vdb(voutp, voutn)
meas ac dc_gain_db find gain at=10
.endc
.end
"""


def headroom(values, pair):
    """Volts above saturation at the output swing's ends (0.4 and 0.8 V), and in the tail"""
    vout_low, vout_high = 0.4, 0.8
    v = {name: abs(value) for name, value in values.items()}
    # the fold devices sit on one rail and the sinks on the other
    if pair == "nmos":
        fold_node = 1.2 - v["vds_fold"]
        sink_node = v["vds_sink"]
        return {"output cascode at 0.4 V": vout_low - sink_node - v["vdss_cascode"],
                "fold cascode at 0.8 V": fold_node - vout_high - v["vdss_fold_cascode"],
                "tail cascode": v["vds_tail_cascode"] - v["vdss_tail_cascode"]}
    fold_node = v["vds_fold"]
    sink_node = 1.2 - v["vds_sink"]
    return {"fold cascode at 0.4 V": vout_low - fold_node - v["vdss_fold_cascode"],
            "output cascode at 0.8 V": sink_node - vout_high - v["vdss_cascode"],
            "tail cascode": v["vds_tail_cascode"] - v["vdss_tail_cascode"]}


def study(pair, case, out, samples):
    # the PMOS alternative sizes the OTA only; the rest of the stage is the committed one
    path = out / f"{pair}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = plain(case["design"]())
    if "[clocks]" not in text:
        text += surrounding_tables(ROOT / "design" / "residue_stage.toml")
    path.write_text(text)
    design = read_design(path)
    corner = corners()[CORNER]
    cells = ota_fc(design)
    array = (ROOT / "cells" / "cap_array.cdl").read_text()
    folder = out / pair
    nominal = run(deck(bench(design, case["vcmi"], "ac"), corner, TEMP, cells), folder / "ac",
                  want=("dc_gain_db", "cgg_input", "output_cm_v"))
    if not 0.4 <= nominal["output_cm_v"] <= 0.8:
        raise RunError(f"{pair}: wrong operating point, output common mode {nominal['output_cm_v']} V")
    closed = run(deck(bench(design, case["vcmi"], "closed"), corner, TEMP, cells + array), folder / "closed",
                 want=("input_cap",))

    def sample(seed):
        text = deck(bench(design, case["vcmi"], "offset"), corner, TEMP, cells, seed)
        return run(text, folder / f"offset_{seed}", want=("offset_mv",))["offset_mv"]

    with ThreadPoolExecutor() as pool:
        offsets = list(pool.map(sample, range(1, samples + 1)))
    # the gate's own capacitance and both overlaps at the operating point, and what the closed loop sees
    device_cin = sum(abs(nominal[name]) for name in ("cgg_input", "cgsol_input", "cgdol_input"))
    cin = closed["input_cap"]
    size = design.ota["input"]
    return {"pair": pair, "vcmi": case["vcmi"], "w": size.width, "l": size.l, "area": size.width * size.l,
            "dc_gain_db": nominal["dc_gain_db"], "output_cm_v": nominal["output_cm_v"],
            "gm_ms": nominal["gm_input"] * 1e3, "cin_ff": cin * 1e15, "device_cin_ff": device_cin * 1e15,
            "beta": CA_F / (CA_F + CS_F + cin + CP_F), "offset_sigma_mv": statistics.stdev(offsets),
            "headroom": headroom(nominal, pair)}


def report(results, samples):
    lines = ["<!-- Generated by scripts/pair_choice.py; do not edit. -->",
             "",
             f"Written by scripts/pair_choice.py ({samples} mismatch samples, {CORNER} and {TEMP} C, schematic of "
             "ota_fc with an ideal 20 uA stand-in bias, so both pairs are biased alike).",
             "",
             f"Cin is the input capacitance in the amplify-phase loop (cap_array around the OTA, no switches, "
             f"450 fF load), the gate current over the summing node's voltage at {INPUT_CAP_HZ / 1e3:g} kHz, a side. "
             "The device's own cgg with both overlaps is given beside it; it leaves out the pair's gate-drain "
             "capacitance multiplied by the fold node's gain. beta is Ca / (Cs + Ca + Cin + 30 fF of wiring), with "
             "the array's extracted Cs and Ca.",
             "",
             "| Pair | vcmi (V) | W x L (um) | W L (um2) | DC gain (dB) | gm (mS) | Cin (fF) | cgg and overlaps (fF) "
             "| beta | offset sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['pair']} | {r['vcmi']} | {r['w']:.1f} x {r['l']} | {r['area']:.1f} | "
                     f"{r['dc_gain_db']:.1f} | {r['gm_ms']:.2f} | {r['cin_ff']:.0f} | {r['device_cin_ff']:.0f} | "
                     f"{r['beta']:.3f} | {r['offset_sigma_mv']:.2f} |")
    lines += ["", "Headroom: volts above the saturation voltage (PSP vdss) at the ends of the output swing and in the "
              "tail; a negative figure is a device pushed into its linear region there.", "",
              "| Pair | " + " | ".join(results[0]["headroom"]) + " |", "|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['pair']} | " + " | ".join(f"{value * 1e3:.0f} mV" for value in r["headroom"].values())
                     + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/pair_choice.py")
    parser.add_argument("--out", default="build/pair_choice")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--record", default="runs/pair_choice_figures.md")
    args = parser.parse_args(argv)
    try:
        results = [study(pair, case, Path(args.out), args.samples) for pair, case in CASES.items()]
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.record).write_text(report(results, args.samples))
    print(Path(args.record).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
