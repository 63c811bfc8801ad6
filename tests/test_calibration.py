# ============================================================================
# test_calibration.py  Calibration logic benches and their runner
# ============================================================================
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RUNNER = os.path.join("scripts", "run_calibration.sh")
FAULT = os.path.join(ROOT, "tests", "faults", "calibration_wrong_sense.patch")


def run(*arguments, root=ROOT, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(["bash", RUNNER, *arguments], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert match, f"no '{name} = ' line in:\n{output}"
    return int(match.group(1))


def copy_tree(destination):
    for folder in ("rtl", "benches", "scripts"):
        shutil.copytree(os.path.join(ROOT, folder), destination / folder)
    return destination


def test_clean_bench_has_no_failures():
    result = run("bench")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0, result.stdout


def test_reset_leaves_no_unknown_output():
    result = run("reset")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0, result.stdout


@pytest.mark.parametrize("ratio, code", [("1.0", 7), ("0.75", 15), ("1.41", 0), ("1.196", 3)])
def test_pick_gives_the_nearest_code(ratio, code):
    result = run("pick", ratio)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "code") == code
    # four bits of 25 + 100 + 2 clocks, after the first edge out of reset
    assert figure(result.stdout, "search_clocks") == 4 * 127 + 1


def test_planted_fault_is_caught(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    with open(FAULT) as patch_file:
        patched = subprocess.run(["patch", "-p1"], cwd=tree, stdin=patch_file, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run("bench", root=tree)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0


def test_build_goes_to_signoff_dir(tmp_path):
    result = run("pick", "1.0", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "pick_code_tb.vvp").is_file()
    assert (tmp_path / "pick_code_tb.log").is_file()


def test_missing_bench_file_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    os.remove(tree / "benches" / "calibration" / "rc_calibration_tb.sv")
    result = run("bench", root=tree)
    assert result.returncode != 0
    assert "missing benches/calibration/rc_calibration_tb.sv" in result.stderr


def test_compile_error_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    with open(tree / "rtl" / "rc_calibration.sv", "a") as source:
        source.write("module broken (\n")
    result = run("reset", root=tree)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr


@pytest.mark.parametrize("arguments", [("pick",), ("pick", "fast"), ("pick", "0"), ("sweep",)])
def test_bad_arguments_fail(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert "code = " not in result.stdout
