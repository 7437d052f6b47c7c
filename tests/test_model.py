#------------------------------------------------------------------------------
# test_model.py  Tests of the real-number counter model in Icarus
#------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("counter.sv", "bench.sv")]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    image = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], check=True)
    return image


def run(compiled, folder, table, photons, samples, out_release=3.2):
    """Model OUT at the sample times (ns) for photons at the given times (ns)."""
    shutil.copy(os.path.join(CASES, table), folder / "table.txt")
    (folder / "photons.txt").write_text("".join(f"{t}\n" for t in photons))
    (folder / "samples.txt").write_text("".join(f"{t}\n" for t in samples))
    done = subprocess.run(["vvp", "-n", str(compiled), "+photons=photons.txt", "+samples=samples.txt",
                           "+result=result.txt", f"+out_release={out_release}",
                           "+release_ns=10", "+exposure_ns=20"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "counter:" in done.stdout:
        raise RuntimeError(done.stdout + done.stderr)
    lines = (folder / "result.txt").read_text().split("\n")
    return [float(line.split()[1]) for line in lines if line.strip()]


#--- counting -------------------------------------------------------------------

def test_flat_table_steps_exactly(compiled, tmp_path):
    photons = [100 + 20 * n for n in range(10)]
    samples = [99 + 20 * n for n in range(11)]
    out = run(compiled, tmp_path, "model_flat.txt", photons, samples)
    assert out[0] == pytest.approx(3.2, abs=1e-12)
    steps = [a - b for a, b in zip(out, out[1:])]
    assert steps == pytest.approx([0.004] * 10, abs=1e-12)


def test_step_follows_out(compiled, tmp_path):
    # step 3 mV at 2.0 V, 5 mV at 3.0 V; droop 1 mV/us
    out = run(compiled, tmp_path, "model_sloped.txt", [100], [99, 101], out_release=2.5)
    assert out[0] == pytest.approx(2.5 - 1e-3 * 0.089, abs=1e-9)
    assert out[0] - out[1] == pytest.approx(0.004 + 1e-3 * 0.002, rel=1e-3)


def test_droop_between_photons(compiled, tmp_path):
    out = run(compiled, tmp_path, "model_sloped.txt", [], [10.5, 1010.5], out_release=2.5)
    assert out[0] - out[1] == pytest.approx(1e-3, rel=1e-6)


def test_no_counts_before_exposure(compiled, tmp_path):
    out = run(compiled, tmp_path, "model_flat.txt", [5, 15], [30])
    assert out == pytest.approx([3.2], abs=1e-12)


#--- dead time and loss rule -------------------------------------------------------

def test_photon_in_dead_time_is_lost_and_restarts_hold_off(compiled, tmp_path):
    # 105 is lost, 112 is lost because 105 restarted the hold-off, 130 counts
    out = run(compiled, tmp_path, "model_flat.txt", [100, 105, 112, 130], [99, 125, 140])
    assert out[0] - out[1] == pytest.approx(0.004, abs=1e-12)
    assert out[1] - out[2] == pytest.approx(0.004, abs=1e-12)


def test_photon_at_dead_time_counts(compiled, tmp_path):
    out = run(compiled, tmp_path, "model_flat.txt", [100, 110], [120])
    assert 3.2 - out[0] == pytest.approx(0.008, abs=1e-12)


#--- bad tables ------------------------------------------------------------------

@pytest.mark.parametrize("table", ["model_garbled.txt", "model_no_dead.txt"])
def test_bad_table_fails(compiled, tmp_path, table):
    with pytest.raises(RuntimeError):
        run(compiled, tmp_path, table, [100], [120])
