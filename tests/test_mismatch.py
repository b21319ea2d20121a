import pytest

from allpin import mismatch, tlp
from measure import ROOT, run_measure

CASES = ROOT / "tests" / "cases" / "mismatch"
NOMINAL = ROOT / "tests" / "cases" / "tlp" / "nominal.csv"     # 20 uA per A, 0.5 A to 5 A
READOUT = 1130.2e-9


def write_sense(folder, readout_ua, column=mismatch.COLUMN):
    lines = [f"time {column}"] + [f"{moment:.9e} {readout_ua * 1e-6:.9e}" for moment in (0.0, 1e-6, 1.14e-6)]
    (folder / mismatch.SENSE_FILE).write_text("\n".join(lines) + "\n")


def post(folder, *arguments):
    return run_measure("allpin.mismatch", folder, "--readout", str(READOUT), *arguments)


# READINGS AT AND PAST N'S ENDS
@pytest.mark.parametrize("readout, reading, clamped", [
    (10.002, 0.5001, False),    # just inside N's low end, 10 uA at 0.5 A
    (9.998, 0.5, True),         # just outside, clamped as the tlp bench clamps
    (99.998, 4.9999, False),    # just inside N's top, 100 uA at 5 A
    (100.002, 5.0, True),
    (20.0, 1.0, False),
])
def test_reading_at_the_ends_of_the_curve(tmp_path, readout, reading, clamped):
    write_sense(tmp_path, readout)
    result, figures = post(tmp_path, "--curve", str(NOMINAL))
    assert result.returncode == 0, result.stderr
    assert figures["readout_1a_ua"] == pytest.approx(readout)
    assert figures["reading_1a_a"] == pytest.approx(reading, abs=1e-6)
    assert figures["estimate_1a_a"] == pytest.approx(reading - 1.0, abs=1e-6)
    assert ("clamped" in result.stdout) is clamped


def test_reading_equals_the_raw_mapping_of_the_tlp_bench():
    curve = tlp.read_curve(NOMINAL)
    for readout in (5.0, 30.0, 47.3, 120.0):
        reading, _ = mismatch.reading_a(curve, readout)
        assert abs(reading - 1.0) == pytest.approx(tlp.error_a({1.0: readout}, curve, 1.0, 0.0), abs=1e-12)


# BAD INPUT
def test_missing_curve_fails(tmp_path):
    write_sense(tmp_path, 20.0)
    result, figures = post(tmp_path, "--curve", str(tmp_path / "none.csv"))
    assert result.returncode == 1 and "cannot read" in result.stderr and not figures


def test_garbled_curve_fails(tmp_path):
    write_sense(tmp_path, 20.0)
    curve = tmp_path / "curve.csv"
    curve.write_text("current_a,readout_ua\n0.5,10\n1,twenty\n")
    result, figures = post(tmp_path, "--curve", str(curve))
    assert result.returncode == 1 and "garbled" in result.stderr and not figures


def test_missing_readout_fails(tmp_path):
    result, figures = post(tmp_path, "--curve", str(NOMINAL))
    assert result.returncode == 1 and "cannot read" in result.stderr and not figures


def test_readout_without_its_column_fails(tmp_path):
    write_sense(tmp_path, 20.0, column="sense_5a")
    result, figures = post(tmp_path, "--curve", str(NOMINAL))
    assert result.returncode == 1 and "no column sense_1a" in result.stderr and not figures


def test_garbled_readout_fails(tmp_path):
    (tmp_path / mismatch.SENSE_FILE).write_text("time sense_1a\n0 1e-5\n1e-6 x\n2e-6 1e-5\n")
    result, figures = post(tmp_path, "--curve", str(NOMINAL))
    assert result.returncode == 1 and "not a number" in result.stderr and not figures


def test_readout_after_the_waveform_fails(tmp_path):
    write_sense(tmp_path, 20.0)
    result, figures = run_measure("allpin.mismatch", tmp_path, "--readout", "1.2e-6", "--curve", str(NOMINAL))
    assert result.returncode == 1 and "ends before" in result.stderr and not figures


def test_no_run_folder_fails():
    result = run_measure("allpin.mismatch", "", "--readout", str(READOUT))[0]
    assert result.returncode == 1 and "no run folder" in result.stderr


# A SAMPLE OF SIGNOFF'S RUN BY A SECOND ROUTE
def test_printed_sample_against_a_separate_calculation(tmp_path):
    # tests/cases/mismatch holds sample 1 of signoff's mismatch run of the built cell (make_case.py).
    rows = [line.split() for line in (CASES / "sample_sense.txt").read_text().splitlines()[1:]]
    times, values = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    after = next(index for index, moment in enumerate(times) if moment >= READOUT)
    share = (READOUT - times[after - 1]) / (times[after] - times[after - 1])
    readout = 1e6 * (values[after - 1] + share * (values[after] - values[after - 1]))

    curve = [tuple(float(field) for field in line.split(","))
             for line in (CASES / "nominal.csv").read_text().splitlines()[2:]]
    (low_i, low_r), (high_i, high_r) = next((one, two) for one, two in zip(curve, curve[1:])
                                            if one[1] <= readout <= two[1])
    reading = low_i + (readout - low_r) / (high_r - low_r) * (high_i - low_i)

    # the figures of signoff's run, and of the post step run again on the same rows
    (tmp_path / mismatch.SENSE_FILE).write_text((CASES / "sample_sense.txt").read_text())
    result, again = post(tmp_path, "--curve", str(CASES / "nominal.csv"))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in (CASES / "sample_post.txt").read_text().splitlines() if " = " in line)
    for figures in ({name: float(value) for name, value in printed.items()}, again):
        assert readout == pytest.approx(figures["readout_1a_ua"], abs=1e-4)
        assert reading == pytest.approx(figures["reading_1a_a"], abs=1e-5)
        assert reading - 1.0 == pytest.approx(figures["estimate_1a_a"], abs=1e-5)
