#------------------------------------------------------------------------------
# test_linearity.py  Tests of the DNL and INL measurement
#------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import linearity  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def staircase(step=0.004, counts=256):
    return [3.3 - step * i for i in range(counts + 1)]


#--- known staircase -----------------------------------------------------------

def linear():
    return linearity.read_transfer(case("transfer_linear.txt"))


def test_ideal_staircase():
    out, col = linearity.read_samples(case("staircase.txt"))
    figures = linearity.measure(out, col, linear())
    assert figures["step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["col_step_mv"] == pytest.approx(3.2, abs=1e-6)
    assert figures["read_gain"] == pytest.approx(0.8, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_rising_staircase_gives_negative_step():
    levels = [2.3 + 0.004 * i for i in range(257)]
    figures = linearity.measure(levels, levels, linear())
    assert figures["step_mv"] == pytest.approx(-4.0, abs=1e-9)


def test_double_step_is_one_lsb_of_dnl():
    # Step 100 is twice the others; endpoint LSB is then 257/256 of a step.
    levels = staircase()
    levels[100:] = [value - 0.004 for value in levels[100:]]
    lsb, dnl, inl = linearity.nonlinearity(levels)
    assert lsb == pytest.approx(-0.004 * 257 / 256)
    assert dnl[99] == pytest.approx(2 * 256 / 257 - 1)
    assert linearity.worst(dnl) == pytest.approx(2 * 256 / 257 - 1)
    assert inl[99] == pytest.approx(99 * 256 / 257 - 99)
    assert inl[100] == pytest.approx(101 * 256 / 257 - 100)


def test_first_step_against_the_mean():
    # A first step 1.5 times the rest; the endpoint LSB is 256.5/256 of a step.
    levels = staircase()
    levels[1:] = [value - 0.002 for value in levels[1:]]
    figures = linearity.measure(levels, levels, linear())
    assert figures["first_step_pct"] == pytest.approx(100 * (1.5 * 256 / 256.5 - 1))
    small = staircase()
    small[1:] = [value + 0.002 for value in small[1:]]
    assert linearity.measure(small, small, linear())["first_step_pct"] == pytest.approx(100 * (0.5 * 256 / 255.5 - 1))


def test_bow_gives_known_inl():
    # Quadratic bow of 2 mV at mid-scale on a 4 mV step: INL 0.5 LSB.
    counts = 256
    levels = [3.3 - 0.004 * i - 0.002 * 4 * i * (counts - i) / counts**2
              for i in range(counts + 1)]
    _, _, inl = linearity.nonlinearity(levels)
    assert abs(linearity.worst(inl)) == pytest.approx(0.5, rel=1e-6)
    # OUT below the line reads as extra counts, so the sign is positive
    assert linearity.worst(inl) > 0


def test_bowed_follower_moves_inl_at_the_column():
    # COL = 0.8 (OUT - 0.8) + 0.05 (OUT - 2.3)^2 over OUT from 3.3 to 2.276:
    # the endpoint INL at the column is b s^2 N^2 / 4 over the column LSB.
    out, col = linearity.read_samples(case("staircase.txt"))
    figures = linearity.measure(out, col, linearity.read_transfer(case("transfer_bowed.txt")))
    span = 0.004 * 256
    gain = 0.8 + 0.05 * ((3.3 - 2.3) + (3.3 - span - 2.3))
    expected = 0.05 * span ** 2 / 4 / (gain * 0.004)
    assert figures["inl_lsb"] == pytest.approx(expected, rel=2e-3)
    assert figures["inl_out_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_track_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_interpolates_between_points():
    table = ([1.0, 2.0, 3.0], [0.0, 1.0, 4.0])
    assert linearity.through(table, [1.5, 2.5, 3.0]) == pytest.approx([0.5, 2.5, 4.0])
    with pytest.raises(linearity.SampleError):
        linearity.through(table, [3.1])


#--- reversed step in both orders ------------------------------------------------

@pytest.mark.parametrize("where", [1, 256])
def test_reversed_step_found_first_or_last(where):
    levels = staircase()
    levels[where] = levels[where - 1] + 0.004
    if where < 256:
        levels[where + 1:] = [value + 0.008 for value in levels[where + 1:]]
    lsb, dnl, _ = linearity.nonlinearity(levels)
    assert dnl[where - 1] == pytest.approx(0.004 / lsb - 1)
    assert linearity.worst(dnl) == dnl[where - 1]
    assert linearity.worst(dnl) < -1.5


@pytest.mark.parametrize("order", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_keeps_larger_magnitude_in_both_orders(order):
    assert linearity.worst(list(order)) == -0.7
    assert linearity.worst([value * -1 for value in order]) == 0.7


#--- bad input -------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "scrambled.txt"])
def test_bad_samples_fail(name):
    with pytest.raises(linearity.SampleError):
        linearity.read_samples(case(name))


@pytest.mark.parametrize("name", ["transfer_falling.txt", "transfer_short.txt",
                                  "garbled.txt", "staircase.txt"])
def test_bad_transfer_fails(name):
    with pytest.raises(linearity.SampleError):
        linearity.read_transfer(case(name))


def test_flat_staircase_fails():
    with pytest.raises(linearity.SampleError):
        linearity.nonlinearity([1.0] * 257)


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "missing.txt"])
def test_command_exits_nonzero_on_bad_input(name):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "linearity.py"),
                             case(name), case("transfer_linear.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_command_fails_without_transfer(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    (tmp_path / "samples.txt").write_text(open(case("staircase.txt")).read())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "linearity.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_command_prints_figures(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    (tmp_path / "samples.txt").write_text(open(case("staircase.txt")).read())
    (tmp_path / "transfer.txt").write_text(open(case("transfer_linear.txt")).read())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "linearity.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["step_mv"]) == pytest.approx(4.0, abs=1e-4)
    assert float(lines["read_gain"]) == pytest.approx(0.8, abs=1e-4)


def test_cases_match_generator(tmp_path):
    import shutil
    for name in os.listdir(CASES):
        shutil.copy(case(name), tmp_path / name)
    subprocess.run([sys.executable, str(tmp_path / "make_cases.py")], check=True)
    for name in ["staircase.txt", "truncated.txt", "garbled.txt", "scrambled.txt",
                 "transfer_linear.txt", "transfer_bowed.txt", "transfer_falling.txt",
                 "transfer_short.txt"]:
        assert (tmp_path / name).read_text() == open(case(name)).read()
