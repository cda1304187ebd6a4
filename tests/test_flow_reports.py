"""Flow report reading tests."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load()

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 116.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 34.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""


# known answer: the last count of each kind

def test_last_counts_after_routing():
    assert flow.route_violations(ROUTE_LOG) == (3, 2)


def test_slack_is_the_worse_of_setup_and_hold():
    log = "corner slow setup 0.108 hold 0.915\ncorner fast setup 1.008 hold 0.296\n"
    assert flow.corner_slacks(log) == {"slow": 0.108, "fast": 0.296}


# unequal setup and hold in both orders

@pytest.mark.parametrize("setup, hold, worst", [(-0.25, 0.5, -0.25), (0.5, -0.25, -0.25)])
def test_worst_in_either_order(setup, hold, worst):
    log = f"corner slow setup {setup:.3f} hold {hold:.3f}\ncorner fast setup 1.000 hold 1.000\n"
    assert flow.corner_slacks(log)["slow"] == worst


# missing or garbled reports fail

@pytest.mark.parametrize("log", [
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line) + "\n",
    "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line) + "\n",
    "",
])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(SystemExit):
        flow.route_violations(log)


@pytest.mark.parametrize("log", [
    "corner slow setup 0.108 hold 0.915\n",
    "corner slow setup 0.108 hold nan\ncorner fast setup 1.008 hold 0.296\n",
    "corner slow setup 0.108 hold 0.915\ncorner slow setup 0.1 hold 0.9\ncorner fast setup 1.008 hold 0.296\n",
    "",
])
def test_slack_log_missing_or_garbled_fails(log):
    with pytest.raises(SystemExit):
        flow.corner_slacks(log)
