"""Sense delay measurement tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# import the package and the generator from the source tree
ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_raw  # noqa: E402
from glasense import measure  # noqa: E402
from make_raw import Read  # noqa: E402

DELAY_TOLERANCE_NS = 1e-3
SPLIT_TOLERANCE_MV = 0.1
GAIN_TOLERANCE = 1e-3
RESIDUAL_TOLERANCE_MV = 1e-3
APPLIED_MV = 30.0


def expect_text(reads):
    return ",".join(str(read.expect) for read in reads)


def write(tmp_path, reads, binary=True, name="bench.raw", **options):
    time, vectors = make_raw.delay_waveforms(reads, **options)
    return make_raw.write_raw(tmp_path / name, time, vectors, binary=binary)


def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def assert_error(capsys, *argv, match):
    code, out, err = run(capsys, *argv)
    assert code == 2
    assert err.startswith("measure: error:") and err.count("\n") == 1
    assert match in err
    assert " = " not in out


def measure_arrays(time, vectors, expect, vdd=make_raw.VDD, applied_mv=APPLIED_MV):
    names = make_raw.NAMES
    return measure.measure_reads(time, vectors[names["release"]], vectors[names["output"]],
                                 vectors[names["latch"]], vectors[names["bl"]], vectors[names["blb"]],
                                 vdd, expect, applied_mv)


def check_known(results, reads):
    assert len(results) == len(reads)
    for result, read in zip(results, reads):
        assert result.expect == read.expect
        assert result.delay_ns == pytest.approx(read.delay * 1e9, abs=DELAY_TOLERANCE_NS)
        assert result.split_mv == pytest.approx(read.split_volts * 1e3, abs=SPLIT_TOLERANCE_MV)
        assert result.gain == pytest.approx(abs(read.split_volts) * 1e3 / APPLIED_MV, abs=GAIN_TOLERANCE)
        assert result.residual_mv == pytest.approx(abs(read.residual) * 1e3, abs=RESIDUAL_TOLERANCE_MV)


# known answer

def test_known_waveform_from_arrays():
    reads = make_raw.CASES["known"]["reads"]
    time, vectors = make_raw.delay_waveforms(reads)
    check_known(measure_arrays(time, vectors, [1, 0]), reads)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_known_waveform_from_raw_file(tmp_path, binary):
    reads = make_raw.CASES["known"]["reads"]
    path = write(tmp_path, reads, binary=binary)
    time, waves = measure.load_waveforms(path)
    results = measure.measure_reads(time, waves["release"], waves["output"], waves["latch"],
                                    waves["bl"], waves["blb"], 1.8, [1, 0], APPLIED_MV)
    check_known(results, reads)


def test_tolerance_separates_a_wrong_threshold_or_scale():
    reads = make_raw.CASES["known"]["reads"]
    time, vectors = make_raw.delay_waveforms(reads)
    release = 1e9 * make_raw.FIRST_RELEASE
    half_swing = measure.crossings(time, vectors["v(dout)"], 0.9, rising=True)[0] * 1e9 - release
    assert abs(half_swing - reads[0].delay * 1e9) > 10 * DELAY_TOLERANCE_NS
    assert reads[0].delay * 1e9 > 10 * DELAY_TOLERANCE_NS


def test_other_supply(tmp_path, capsys):
    reads = [Read(1, delay=0.83e-9, split=22e-3), Read(0, delay=0.91e-9, split=-35e-3)]
    path = write(tmp_path, reads, vdd=1.62)
    code, out, _ = run(capsys, path, "--vdd", 1.62, "--expect", "1,0", "--applied-mv", 30)
    assert code == 0
    assert figures(out)["sense_delay_ns"] == pytest.approx(0.91, abs=DELAY_TOLERANCE_NS)
    assert figures(out)["split_at_lat_mv"] == pytest.approx(22.0, abs=SPLIT_TOLERANCE_MV)


def test_names_match_without_case_or_wrapper(tmp_path, capsys):
    reads = make_raw.CASES["known"]["reads"]
    names = {"release": "OC", "output": "V(DOUT)", "latch": "lat_a", "bl": "v(BL)", "blb": "blb"}
    path = write(tmp_path, reads, names=names)
    code, out, _ = run(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30,
                       "--release", "v(oc)", "--latch", "LAT_A", "--bl", "bl", "--blb", "V(blb)")
    assert code == 0
    assert figures(out)["sense_delay_ns"] == pytest.approx(0.412, abs=DELAY_TOLERANCE_NS)


# worst over reads

@pytest.mark.parametrize("case", ["slow_fast", "fast_slow"])
def test_worst_figures_in_either_order(tmp_path, capsys, case):
    path = make_raw.write_case(tmp_path, case)
    code, out, _ = run(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30)
    assert code == 0
    assert figures(out) == pytest.approx({"sense_delay_ns": 0.61, "split_at_lat_mv": 25.0,
                                          "gain_at_lat": 25.0 / 30, "residual_mv": 0.0}, abs=1e-3)


GAIN_WORST = {"gain_at_lat": (15.0, GAIN_TOLERANCE), "split_at_lat_mv": (450.0, SPLIT_TOLERANCE_MV)}
RESIDUAL_WORST = {"residual_mv": (0.45, RESIDUAL_TOLERANCE_MV)}


@pytest.mark.parametrize("case, expected", [("gain_low_first", GAIN_WORST), ("gain_low_last", GAIN_WORST),
                                            ("residual_high_first", RESIDUAL_WORST),
                                            ("residual_high_last", RESIDUAL_WORST)])
def test_worst_of_one_figure_in_either_order(tmp_path, capsys, case, expected):
    path = make_raw.write_case(tmp_path, case)
    code, out, _ = run(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30)
    assert code == 0
    for name, (value, tolerance) in expected.items():
        assert figures(out)[name] == pytest.approx(value, abs=tolerance)


def test_worst_figures_function():
    results = [measure.ReadResult(1, 1, 0.0, 0.43, 40.0, 16.0, 0.2),
               measure.ReadResult(2, 0, 5e-9, 0.61, -25.0, 15.5, 0.35)]
    assert measure.worst_figures(results) == (0.61, 25.0, 15.5, 0.35)
    assert measure.worst_figures(results[::-1]) == (0.61, 25.0, 15.5, 0.35)


# gain at LAT and split left at release

def test_gain_and_residual_known_answer(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "settled")
    code, out, _ = run(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30)
    assert code == 0
    assert figures(out) == pytest.approx({"sense_delay_ns": 0.52, "split_at_lat_mv": 450.0,
                                          "gain_at_lat": 15.0, "residual_mv": 0.45}, abs=1e-3)


def test_gain_follows_the_applied_split(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "settled")
    code, out, _ = run(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 15)
    assert code == 0
    assert figures(out)["gain_at_lat"] == pytest.approx(30.0, abs=GAIN_TOLERANCE)


def test_residual_is_taken_at_the_falling_release():
    case = make_raw.CASES["settled"]
    time, vectors = make_raw.delay_waveforms(**case)
    split = (vectors["v(bl)"] - vectors["v(blb)"]) * 1e3
    results = measure_arrays(time, vectors, [1, 0])
    for result, read in zip(results, case["reads"]):
        assert result.residual_mv == pytest.approx(abs(read.residual) * 1e3, abs=RESIDUAL_TOLERANCE_MV)

    # the other edges of the release and latch vectors see another split
    for vector, rising in (("v(oc)", True), ("v(lat)", True), ("v(lat)", False)):
        edges = measure.crossings(time, vectors[vector], make_raw.VDD / 2, rising=rising)
        for edge in edges[:2]:
            assert abs(abs(np.interp(edge, time, split)) - 0.45) > 10 * RESIDUAL_TOLERANCE_MV


# swapped edge and sign

def test_wrong_way_first_is_a_swapped_edge(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "wrong_first")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="read 1: swapped edge")


def test_reversed_expectation_is_a_swapped_edge(tmp_path, capsys):
    reads = [Read(0), Read(1)]
    time, vectors = make_raw.delay_waveforms(reads)
    with pytest.raises(measure.MeasureError, match="read 1: swapped edge"):
        measure_arrays(time, vectors, [1, 0])
    path = write(tmp_path, reads)
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="swapped edge")


def test_output_already_at_level_fails(tmp_path, capsys):
    path = write(tmp_path, [Read(1), Read(0)], start_level=1)
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="read 1: output never made")


@pytest.mark.parametrize("reads, where", [
    ([Read(1, split=-30e-3), Read(0)], "read 1"),
    ([Read(1), Read(0, split=30e-3)], "read 2"),
    ([Read(1, split=0.0), Read(0)], "read 1"),
], ids=["first", "second", "zero"])
def test_swapped_sign(tmp_path, capsys, reads, where):
    time, vectors = make_raw.delay_waveforms(reads)
    with pytest.raises(measure.MeasureError, match=f"{where}: swapped sign"):
        measure_arrays(time, vectors, [1, 0])
    path = write(tmp_path, reads)
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match=f"{where}: swapped sign")


def test_latch_that_never_rises_fails():
    time, vectors = make_raw.delay_waveforms([Read(1), Read(0)])
    vectors["v(lat)"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="latch never rises"):
        measure_arrays(time, vectors, [1, 0])


# release edges

def test_no_release_edge(tmp_path, capsys):
    time, vectors = make_raw.delay_waveforms([Read(1), Read(0)])
    vectors["v(oc)"] = np.full_like(time, make_raw.VDD)
    path = make_raw.write_raw(tmp_path / "bench.raw", time, vectors)
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="never falls")


def test_fewer_releases_than_reads(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "known")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0,1", "--applied-mv", 30, match="2 release edges for 3")


def test_extra_releases_are_ignored(tmp_path, capsys):
    path = write(tmp_path, [Read(1, delay=0.5e-9), Read(0, delay=0.4e-9), Read(1, delay=1.2e-9)])
    code, out, _ = run(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30)
    assert code == 0
    assert figures(out)["sense_delay_ns"] == pytest.approx(0.5, abs=DELAY_TOLERANCE_NS)


# bad input

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("cut", ["whole_points", "inside_a_point"])
def test_truncated_file(tmp_path, capsys, binary, cut):
    path = make_raw.write_case(tmp_path, "known", binary=binary)
    data = path.read_bytes()
    if binary:
        record = 6 * 8
        data = data[:-3 * record] if cut == "whole_points" else data[:-5]
    else:
        lines = data.splitlines(keepends=True)
        data = b"".join(lines[:-2 * 7]) if cut == "whole_points" else data[:-8]
    path.write_bytes(data)
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="truncated")


def test_header_declaring_more_points(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "known")
    data = path.read_bytes()
    points = int(data.split(b"No. Points:")[1].split(b"\n")[0])
    path.write_bytes(data.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points + 1), 1))
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="truncated")


def test_missing_file(tmp_path, capsys):
    assert_error(capsys, tmp_path / "absent.raw", "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30,
                 match="no such file")


def test_random_bytes(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="not an ngspice raw file")


def test_text_that_is_not_a_raw_file(tmp_path, capsys):
    path = tmp_path / "notes.raw"
    path.write_text("* delay testbench\nVDD vdd 0 1.8\n.tran 1p 10n\n.end\n")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="not an ngspice raw file")


def test_garbled_header(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "known")
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 6", b"No. Variables: six", 1))
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="header is garbled")


def test_missing_vector(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "known")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, "--latch", "lat_b",
                 match="no vector named lat_b")


def test_bad_arguments(tmp_path, capsys):
    path = make_raw.write_case(tmp_path, "known")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,2", "--applied-mv", 30, match="--expect")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "x,x", "--applied-mv", 30, match="--expect")
    assert_error(capsys, path, "--vdd", -1, "--expect", "1,0", "--applied-mv", 30, match="vdd")
    assert_error(capsys, path, "--expect", "1,0", "--applied-mv", 30, match="--vdd")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", match="--applied-mv")


@pytest.mark.parametrize("value", ["0", "-30", "nan", "inf", "thirty"])
def test_bad_applied_split(tmp_path, capsys, value):
    path = make_raw.write_case(tmp_path, "settled")
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", value, match="applied")


def test_non_finite_bitline_fails(tmp_path, capsys):
    time, vectors = make_raw.delay_waveforms(**make_raw.CASES["settled"])
    vectors["v(blb)"][len(time) // 3] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure_arrays(time, vectors, [1, 0])
    path = make_raw.write_raw(tmp_path / "bench.raw", time, vectors)
    assert_error(capsys, path, "--vdd", 1.8, "--expect", "1,0", "--applied-mv", 30, match="non-finite")


# end to end

def test_command_line(tmp_path):
    path = make_raw.write_case(tmp_path, "known")
    command = [sys.executable, "-m", "glasense.measure", str(path), "--vdd", "1.8", "--expect", "1,0",
               "--applied-mv", "30"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(":")[0] for line in lines[:2]] == ["read 1", "read 2"]
    assert all(" = " not in line for line in lines[:-4])
    assert [line.split(" = ")[0] for line in lines[-4:]] == ["sense_delay_ns", "split_at_lat_mv",
                                                              "gain_at_lat", "residual_mv"]
    assert figures(done.stdout) == pytest.approx({"sense_delay_ns": 0.412, "split_at_lat_mv": 27.5,
                                                  "gain_at_lat": 27.5 / 30, "residual_mv": 0.0}, abs=1e-3)


def test_generator_command_line(tmp_path):
    command = [sys.executable, str(ROOT / "tests" / "cases" / "make_raw.py"), str(tmp_path), "--ascii"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert sorted(path.stem for path in tmp_path.glob("*.raw")) == sorted(make_raw.CASES)


# accesses with no read

def test_skipped_access_is_not_measured():
    reads = [make_raw.Read(1), make_raw.Read(0, delay=0.9e-9), make_raw.Read(1, delay=0.6e-9)]
    time, vectors = make_raw.delay_waveforms(reads)
    results = measure_arrays(time, vectors, [1, None, 1])
    assert [result.index for result in results] == [1, 3]
    assert results[1].delay_ns == pytest.approx(0.6, abs=1e-3)
    assert measure.parse_expect("1,x,1") == [1, None, 1]


# order of the access

def order_waves(first_falls, second_rises, vdd=1.8):
    time = np.arange(0.0, 10e-9, 5e-12)
    release = np.where((time % 5e-9) < 1e-9, vdd, 0.0)
    first = np.full_like(time, vdd)
    second = np.zeros_like(time)
    for period, (fall, rise) in enumerate(zip(first_falls, second_rises)):
        base = period * 5e-9
        first = np.where((time >= base + fall) & (time < base + 4e-9), 0.0, first)
        second = np.where((time >= base + rise) & (time < base + 4e-9), vdd, second)
    return time, release, first, second


@pytest.mark.parametrize("falls, rises, least", [
    ((1.20e-9, 1.20e-9), (1.35e-9, 1.25e-9), 0.05),
    ((1.20e-9, 1.20e-9), (1.25e-9, 1.35e-9), 0.05),
    ((1.20e-9, 1.30e-9), (1.10e-9, 1.40e-9), -0.10),
])
def test_access_order_takes_the_least(falls, rises, least):
    time, release, first, second = order_waves(falls, rises)
    orders = measure.access_order(time, release, first, second, 1.8, [1, 0])
    assert min(orders) == pytest.approx(least, abs=0.01)


def test_access_order_skips_accesses_with_no_read():
    time, release, first, second = order_waves((1.2e-9, 1.2e-9), (1.1e-9, 1.4e-9))
    assert measure.access_order(time, release, first, second, 1.8, [None, 0]) == [pytest.approx(0.2, abs=0.01)]


def test_access_order_needs_both_edges():
    time, release, first, second = order_waves((1.2e-9, 1.2e-9), (1.3e-9, 1.3e-9))
    second[time > 5e-9] = 0.0
    with pytest.raises(measure.MeasureError, match="read 2: no rising edge"):
        measure.access_order(time, release, first, second, 1.8, [1, 0])
