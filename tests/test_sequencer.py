import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def copy_project(destination):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    (destination / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic.sh", destination / "benches" / "logic.sh")
    return destination


def apply(patch, project):
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True,
                   capture_output=True, text=True)


def run_logic(project):
    # A missing simulator fails the test, as it would fail the bench.
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", "benches/logic.sh"], cwd=project, env=environment,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    return {name: int(value) for name, value in figures.items()}


def test_sequencer_passes_both_benches(tmp_path):
    figures = run_logic(copy_project(tmp_path))
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_output_left_out_of_reset_is_unknown(tmp_path):
    project = copy_project(tmp_path)
    apply(CASES / "sequencer_unknown_output.patch", project)
    assert run_logic(project)["unknown_outputs"] > 0


def test_clear_outside_idle_fails_the_testbench(tmp_path):
    project = copy_project(tmp_path)
    apply(FAULTS / "sequencer_clr_outside_idle.patch", project)
    assert run_logic(project)["failures"] > 0


def test_anchor_step_fails_the_testbench(tmp_path):
    project = copy_project(tmp_path)
    apply(FAULTS / "adaptive_anchor_step.patch", project)
    assert run_logic(project)["failures"] > 0


@pytest.mark.parametrize("patch", [CASES / "sequencer_unknown_output.patch",
                                   FAULTS / "sequencer_clr_outside_idle.patch",
                                   FAULTS / "adaptive_anchor_step.patch"])
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
