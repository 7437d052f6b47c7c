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


def build(image, sources):
    """Compile the model and its bench into an Icarus image."""
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    return image


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model") / "model.vvp", SOURCES)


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


#--- dead time and quench rule -----------------------------------------------------
# model_flat.txt: dead 10 ns, restart 0.5 ns, count 0.3 ns; rearm 15 ns for
# x up to 4 ns, rising to 16 ns at 6 ns; chain 1 ns after a cycle that
# started at x_prev = 0, falling to 0 at 4 ns; hold 0.4 ns in a cycle that
# started at x_run = 0 and 0.2 ns in one after an idle quench. A photon A
# at 100 ns alone ends its cycle at F = 110 ns, so a second photon restarts
# the quench from 109.5 ns and counts from 110.3 ns. Each case: photons,
# samples, and the whole steps that OUT has taken from its release level at
# each sample.
RULE_CASES = {
    # B in the hold-off starts no cycle and moves F to 110.2 ns, so C counts
    "hold_off_photon_lost_without_restart": ([100, 105, 110.6], [99, 108, 120], [0, 1, 2]),
    # the same B moves the count point past C at 110.4 ns
    "hold_off_photon_moves_the_count_point": ([100, 105, 110.4], [99, 108, 120], [0, 1, 1]),
    # B before the count point is lost and starts a cycle of its own, which
    # ends at 125 ns and moves to 125.4 ns with C in its hold-off; D counts
    "photon_before_count_point_restarts": ([100, 109.7, 121, 126], [99, 115, 124, 130], [0, 1, 1, 2]),
    # B counts from count_ns past the 10% point, not before
    "count_point": ([100, 110.2, 200, 210.4], [99, 150, 250], [0, 1, 3]),
    # B counts at 110.5 ns and its cycle ends rearm(0.5) = 15 ns after A's,
    # so C at 121 ns is in its hold-off and D at 125.8 ns counts
    "rearm_after_counted_photon": ([100, 110.5, 121, 125.8], [99, 115, 124, 130], [0, 2, 2, 3]),
    # C follows B's close cycle, so its cycle ends chain(0.5, 1) = 0.875 ns
    # later than rearm alone gives, at 140.875 ns, and D at 141 ns is lost
    "chain_after_close_cycles": ([100, 110.5, 126, 141], [99, 120, 135, 150], [0, 2, 3, 3]),
    # B 4.5 ns after F ends its cycle at F + rearm(4.5) = 125.25 ns, later
    # than its own dead time, so C at 125 ns restarts without counting
    "rearm_past_the_dead_time": ([100, 114.5, 125], [99, 120, 130], [0, 2, 2]),
    # A photon before exposure starts no step but does start a quench cycle
    "photon_before_exposure_runs_the_quench": ([15, 22, 25.6], [14, 24, 30], [0, 0, 1]),
}


def rule_case(compiled, folder, name):
    """True when the model takes the case's whole steps (4 mV each)."""
    photons, samples, steps = RULE_CASES[name]
    out = run(compiled, folder, "model_flat.txt", photons, samples)
    return all(abs((3.2 - o) - 0.004 * k) < 1e-9 for o, k in zip(out, steps))


@pytest.mark.parametrize("name", sorted(RULE_CASES))
def test_loss_rule(compiled, tmp_path, name):
    assert rule_case(compiled, tmp_path, name)


# Each patch is a deliberate test bug: a wrong loss rule applied to a copy of
# the model, which must fail at least one of the rule cases.
WRONG_RULES = ["model_every_photon_restarts.patch", "model_lost_photon_no_restart.patch",
               "model_no_rearm.patch", "model_no_history.patch"]


@pytest.mark.parametrize("patch", WRONG_RULES)
def test_wrong_rule_fails_a_rule_case(tmp_path, patch):
    copy = tmp_path / "model"
    copy.mkdir()
    for source in SOURCES:
        shutil.copy(source, copy)
    with open(os.path.join(CASES, patch)) as handle:
        subprocess.run(["patch", "-s", "-p2"], stdin=handle, cwd=copy, check=True)
    image = build(tmp_path / "wrong.vvp", [copy / os.path.basename(source) for source in SOURCES])
    failed = []
    for name in sorted(RULE_CASES):
        folder = tmp_path / name
        folder.mkdir()
        if not rule_case(image, folder, name):
            failed.append(name)
    assert failed, f"{patch} passes every rule case"


#--- bad tables ------------------------------------------------------------------

@pytest.mark.parametrize("table", ["model_garbled.txt", "model_no_dead.txt", "model_no_rule.txt",
                                   "model_broken_grid.txt"])
def test_bad_table_fails(compiled, tmp_path, table):
    with pytest.raises(RuntimeError):
        run(compiled, tmp_path, table, [100], [120])
