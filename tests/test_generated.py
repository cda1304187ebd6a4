"""Generated netlists and testbenches match their writers."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_column_netlist_is_current():
    writer = load(ROOT / "cells" / "make_column.py")
    assert (ROOT / "cells" / "glasense_column.spice").read_text() == writer.column_netlist()


def test_benches_are_current():
    writer = load(ROOT / "benches" / "make_benches.py")
    for name, build in writer.BENCHES.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == build(), name


def test_column_bench_checks_every_read():
    text = (ROOT / "benches" / "column.sp").read_text()
    assert text.count("meas tran dv find v(dout)") == 112
