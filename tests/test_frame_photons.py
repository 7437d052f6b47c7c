#------------------------------------------------------------------------------
# test_frame_photons.py  Tests of the frame testbench timing
#------------------------------------------------------------------------------

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import frame_photons  # noqa: E402


def test_committed_timing_matches_generator(tmp_path):
    output = tmp_path / "frame_photons.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "frame_photons.py"),
                    "--output", str(output)], check=True)
    committed = open(os.path.join(ROOT, "benches", "frame_photons.inc")).read()
    assert output.read_text() == committed


def test_gaps_stay_between_20_and_200_ns():
    phases, photons = frame_photons.schedule()
    exposure = [time for time in photons if phases["t_exp2"] < time < phases["t_end2"]]
    assert len(exposure) == frame_photons.ARRIVALS
    gaps = [later - earlier for earlier, later in zip(exposure, exposure[1:])]
    assert min(gaps) >= 20e-9 and max(gaps) <= 200e-9


def test_photons_arrive_while_held():
    phases, photons = frame_photons.schedule()
    held = [time for time in photons if phases["t_end2"] < time < phases["t_read2"]]
    assert len(held) == frame_photons.HOLD_PHOTONS


def test_seed_changes_the_exposure():
    _, first = frame_photons.schedule(seed=1)
    _, second = frame_photons.schedule(seed=2)
    assert first != second
