import pytest

from gumdrop_cells.sizing.runner import (Corner, RunError, bench_post, corners, deck, figures, header, run, spice_cells,
                                         with_probes)

TT = Corner("tt", "tt", "typ", 1.2)


def test_corners_come_from_the_specification():
    table = corners()
    assert set(table) == {"tt", "ss", "ff"}
    assert table["ss"] == Corner("ss", "ss", "wcs", 1.2)
    assert table["tt"].cap == "typ"


def test_a_seed_selects_the_mismatch_models():
    nominal, sampled = header(TT, 85), header(TT, 85, seed=7)
    assert "mos_tt\n" in nominal and "option seed" not in nominal
    assert "mos_tt_mismatch" in sampled and ".option seed=7" in sampled
    assert ".temp 85" in nominal and ".param vdd=1.2" in nominal


def test_kit_devices_and_taps_become_subcircuit_calls():
    cdl = "\n".join([".SUBCKT a x y vss", "M1 x y vss vss sg13_lv_nmos m=1 w=1u l=1u ng=1",
                     "C1 x y cap_cmim w=4u l=4u m=1", "R1 vss sub ptap1 A=1p P=4u", ".ENDS"])
    lines = spice_cells(cdl).splitlines()
    assert lines[1].startswith("XM1 ") and lines[2].startswith("XC1 ") and lines[3].startswith("XR1 ")
    assert lines[0] == ".SUBCKT a x y vss" and lines[4] == ".ENDS"


def test_the_title_line_gives_way_to_the_models():
    text = deck("title of the bench\nVdd vdd 0 {vdd}\n.end\n", TT, 0, ".SUBCKT a b\n.ENDS\n")
    assert "title of the bench" not in text
    assert text.index("cornerMOSlv") < text.index(".SUBCKT a b") < text.index("Vdd vdd 0")


def test_figures_are_name_equals_number_lines():
    output = "Note: gmin stepping\ndc_gain_db          =  5.52e+01\noutput_cm_v = 0.6004\nwhat = ever\n"
    assert figures(output) == {"dc_gain_db": 55.2, "output_cm_v": 0.6004}


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_figure_that_is_no_number_stops_the_run(value):
    with pytest.raises(RunError, match="not a number"):
        figures(f"offset_mv = {value}\n")


# runs of ngspice

DIVIDER = """divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
{extra}
.endc
.end
"""


def divider(extra=""):
    return deck(DIVIDER.replace("{extra}", extra), TT, 27, "")


@pytest.mark.slow
def test_a_run_returns_its_figures(tmp_path):
    assert run(divider(), tmp_path, want=("half_v",))["half_v"] == pytest.approx(0.6)
    assert (tmp_path / "run.log").is_file() and (tmp_path / ".spiceinit").is_file()


@pytest.mark.slow
def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(RunError, match="no figure dc_gain_db"):
        run(divider(), tmp_path, want=("dc_gain_db",))


@pytest.mark.slow
def test_a_wrong_operating_point_fails_and_is_named(tmp_path):
    with pytest.raises(RunError, match="wrong operating point: half"):
        run(divider('echo "wrong operating point: half of the supply"'), tmp_path)


@pytest.mark.slow
def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(RunError, match="ngspice failed"):
        run(divider().replace("R2 b 0 1k", "R2 b 0 sg13_nothing"), tmp_path)


@pytest.mark.slow
def test_a_run_past_its_time_fails(tmp_path):
    slow = divider().replace("op\n", "tran 1p 1m\nop\n")
    with pytest.raises(RunError, match="did not finish"):
        run(slow, tmp_path, timeout=1)


# post commands, run after the deck as signoff runs a bench's post

@pytest.mark.slow
def test_a_post_command_reads_the_run_folder_and_adds_its_figures(tmp_path):
    post = "python3 -c \"import os; print('folder_named =', int(os.path.isfile(os.environ['SIGNOFF_DIR'] + '/run.sp')))\""
    values = run(divider(), tmp_path, want=("half_v", "folder_named"), post=post)
    assert values["folder_named"] == 1 and values["half_v"] == pytest.approx(0.6)


@pytest.mark.slow
def test_a_failing_post_command_fails_the_run_with_its_last_line(tmp_path):
    post = "python3 -c \"import sys; print('half_v = 0.6'); sys.exit('error: no clocks.txt')\""
    with pytest.raises(RunError, match="failed: error: no clocks.txt"):
        run(divider(), tmp_path, post=post)
    assert "no clocks.txt" in (tmp_path / "run.log").read_text()


def test_the_post_command_of_a_bench_comes_from_the_configuration():
    assert bench_post("clocks").startswith("python3 -m gumdrop_cells.stage.clocks")
    assert bench_post("ota_ac") is None
    with pytest.raises(RunError, match="no \\[\\[bench\\]\\] named nobench"):
        bench_post("nobench")


def test_probes_go_after_the_operating_point_and_a_bench_without_one_is_refused():
    text = with_probes(DIVIDER, {"gm_in": "@n.x1[gm]"})
    assert text.index('echo "gm_in = $&gm_in"') > text.index("op\n") > text.index(".control")
    with pytest.raises(RunError, match="no operating point"):
        with_probes(DIVIDER.replace("op\n", "tran 1n 1u\n"), {"gm_in": "@n.x1[gm]"})
