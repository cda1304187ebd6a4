"""Offset attribution tests."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("offset_attribution", ROOT / "benches" / "offset_attribution.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


attribution = load()

GROUPS = [
    ("pair", "pair", [("amp", "XM1 XM2")]),
    ("switches", "switches", [("amp", "XS*")]),
    ("control", "control", [("ctl", "*")]),
]

CELLS = """* cells
.subckt amp A B VDD VSS
XM1 A B S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 $ first side
XM2 B A S VSS sky130_fd_pr__nfet_01v8
+ w=2 l=0.25 $ second side, continued
XSA A EN B VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.15
XSC A B sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.ends amp

.subckt inv A Y VDD VSS wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends inv

.subckt ctl EN VDD VSS
XI1 CK EN VDD VSS inv wn=0.84
XT EN CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5
.ends ctl
"""

DECK = """* test deck
.include cells.spice
XAMP a b vdd 0 amp
XCTL en vdd 0 ctl
XLD b en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
run
.endc
.end
"""

LOG = """Circuit: glasense offset
calibration: 0.82 volt of split per volt of step
out                 =  1.708e+00
offset_mv = -5.15625
out                 =  4.352125e-01
bypass_offset_mv = -0.8
Note: Simulation executed from .control section
"""


def silenced(texts, key):
    """{file: {instance: raised}} for every kit device line, after silencing all but the group key."""
    found = {}
    for file, text in attribution.silence_others(texts, key, GROUPS).items():
        for card in attribution.read_cards(file, text)[0]:
            if card.kit:
                lines = text.split("\n")[card.first:card.last + 1]
                found.setdefault(file, {})[card.name] = any("mult=1e6" in line for line in lines)
    return found


# grouping

def test_only_the_group_keeps_its_mismatch():
    found = silenced({"cells.spice": CELLS, "run.sp": DECK}, "pair")
    assert found["cells.spice"] == {"XM1": False, "XM2": False, "XSA": True, "XSC": True, "XP": True, "XN": True, "XT": True}
    assert found["run.sp"] == {"XLD": True}


def test_gate_cell_devices_follow_their_instance():
    found = silenced({"cells.spice": CELLS, "run.sp": DECK}, "control")
    assert found["cells.spice"] == {"XM1": True, "XM2": True, "XSA": True, "XSC": True, "XP": False, "XN": False, "XT": False}


def test_project_instances_are_never_raised():
    for key in ("pair", "switches", "control"):
        for file, text in attribution.silence_others({"cells.spice": CELLS, "run.sp": DECK}, key, GROUPS).items():
            lines = text.split("\n")
            for card in attribution.read_cards(file, text)[0]:
                if not card.kit:
                    assert not any("mult" in line or " m=" in line for line in lines[card.first:card.last + 1])


def test_continuation_and_comment_are_kept():
    lines = attribution.silence_others({"cells.spice": CELLS, "run.sp": DECK}, "control", GROUPS)["cells.spice"].split("\n")
    assert "XM1 A B S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 mult=1e6 $ first side" in lines
    assert "XM2 B A S VSS sky130_fd_pr__nfet_01v8" in lines
    assert "+ w=2 l=0.25 mult=1e6 $ second side, continued" in lines
    assert "XT EN CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5" in lines


def test_existing_mult_is_scaled():
    cells = CELLS.replace("XSA A EN B VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.15",
                          "XSA A EN B VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.15 mult=2")
    text = attribution.silence_others({"cells.spice": cells, "run.sp": DECK}, "pair", GROUPS)["cells.spice"]
    assert "XSA A EN B VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.15 mult={(2)*1e6}" in text.split("\n")


def test_device_in_no_group_fails():
    cells = CELLS.replace("XSC A B", "XCC A B")
    with pytest.raises(attribution.NetlistError, match="XCC in amp falls in no group"):
        attribution.attribute({"cells.spice": cells, "run.sp": DECK}, GROUPS)


def test_device_in_two_groups_fails():
    groups = GROUPS + [("tail", "tail", [("amp", "XM*")])]
    with pytest.raises(attribution.NetlistError, match="XM1 in amp falls in the groups pair, tail"):
        attribution.attribute({"cells.spice": CELLS, "run.sp": DECK}, groups)


def test_gate_cell_under_no_group_fails():
    cells = CELLS.replace(".ends amp", "XI2 B EN VDD VSS inv\n.ends amp")
    with pytest.raises(attribution.NetlistError, match="XP in inv, through XI2 in amp falls in no group"):
        attribution.attribute({"cells.spice": cells, "run.sp": DECK}, GROUPS)


def test_gate_cell_shared_by_two_groups_fails():
    groups = GROUPS[:2] + [("control", "control", [("ctl", "XT")]), ("clock", "clock", [("ctl", "XI*")]),
                           ("switches2", "more switches", [("amp", "XI*")])]
    cells = CELLS.replace(".ends amp", "XI2 B EN VDD VSS inv\n.ends amp")
    with pytest.raises(attribution.NetlistError, match="shared by the groups clock, switches2"):
        attribution.attribute({"cells.spice": cells, "run.sp": DECK}, groups)


def test_device_of_an_unused_subcircuit_is_left_alone():
    cells = CELLS + ".subckt spare A VSS\nXQ A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends spare\n"
    assigned = attribution.attribute({"cells.spice": cells, "run.sp": DECK}, GROUPS)
    assert len(assigned) == 8


# log reading

def test_log_gives_both_figures():
    assert attribution.read_log(LOG) == (-5.15625, -0.8)


def test_log_with_one_figure_fails():
    with pytest.raises(attribution.RunError, match="bypass_offset_mv printed 0 times"):
        attribution.read_log(LOG.replace("bypass_offset_mv = -0.8\n", ""))


def test_log_with_an_error_line_fails():
    text = LOG.replace("Note:", "error: the split ends at 7.6e-09 s, later than 7.5e-09 s\nNote:")
    with pytest.raises(attribution.RunError, match="error: the split ends"):
        attribution.read_log(text)


def test_log_with_ngspice_error_fails():
    with pytest.raises(attribution.RunError, match="Timestep too small"):
        attribution.read_log(LOG + "doAnalyses: TRAN:  Timestep too small; time = 7.5e-09\n")


@pytest.mark.parametrize("garbled", ["offset_mv = -5.1.5", "offset_mv = nan", "offset_mv = $&offset_mv"])
def test_garbled_log_fails(garbled):
    with pytest.raises(attribution.RunError, match="is not a number"):
        attribution.read_log(LOG.replace("offset_mv = -5.15625", garbled))


def test_figure_printed_twice_fails():
    with pytest.raises(attribution.RunError, match="offset_mv printed 2 times"):
        attribution.read_log(LOG + "offset_mv = 3.0\n")


# statistics

@pytest.mark.parametrize("values", [[1.0, 3.0, 8.0], [8.0, 3.0, 1.0]])
def test_sigma_is_the_sample_deviation(values):
    assert attribution.sigma(values) == pytest.approx(math.sqrt(13))


@pytest.mark.parametrize("values", [[3.0, 4.0, 12.0], [12.0, 4.0, 3.0]])
def test_root_sum_of_squares(values):
    assert attribution.root_sum_square(values) == pytest.approx(13.0)


def test_failed_run_marks_its_row():
    assert attribution.summary([1.0, 3.0, None], 3) == ("failed (1 of 3 runs)", "failed (1 of 3 runs)")
    assert attribution.summary([1.0, 3.0, 8.0], 3) == (f"{math.sqrt(13):.2f}", "4.00")
