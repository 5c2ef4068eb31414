# ----------------------------------------------------------------------------
# test_sequencer.py  event-order testbench of the sequencer
# ----------------------------------------------------------------------------

import functools
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KNOWN_MISSES = ROOT / "tests" / "cases" / "seq_known_misses.txt"


def known_misses(path=KNOWN_MISSES):
    if not path.exists():
        return {}
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            misses[name] = reason.strip()
    return misses


def run_make(target):
    for tool in ("make", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, and the sequencer testbenches need make and Icarus Verilog")
    result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"make {target} exited with {result.returncode}:\n{output}")
    return output


def bench_results(target, bench):
    """Output, failure count and case verdicts of one testbench run by make."""
    output = run_make(target)
    summary = re.search(r"^failures = (\d+)$", output, re.M)
    if summary is None:
        pytest.fail(f"the {bench} printed no summary line:\n{output}")
    cases = {name: verdict for verdict, name in re.findall(r"^(PASS|FAIL) (\S+)$", output, re.M)}
    return output, int(summary.group(1)), cases


@functools.cache
def run_bench():
    return bench_results("logic", "sequencer testbench")


def test_summary_agrees():
    output, failures, cases = run_bench()
    failed = [name for name, verdict in cases.items() if verdict == "FAIL"]
    assert cases, f"the testbench reported no case:\n{output}"
    assert (failures > 0) == bool(failed), output
    assert re.findall(r"^failed: (\S+)$", output, re.M) == failed, output


def test_known_misses_are_cases():
    _, _, cases = run_bench()
    stale = sorted(set(known_misses()) - set(cases))
    assert not stale, f"seq_known_misses.txt names cases the testbench no longer runs: {', '.join(stale)}"


def test_cases_pass(capsys):
    output, _, cases = run_bench()
    misses = known_misses()
    with capsys.disabled():
        for name, reason in misses.items():
            print(f"\nknown miss {name} ({cases.get(name, 'not run')}): {reason}")
    unexpected = [name for name, verdict in cases.items() if verdict == "FAIL" and name not in misses]
    assert not unexpected, f"sequencer cases failed: {', '.join(unexpected)}\n{output}"


# ----------------------------------------------------------------------------
# Reference-model testbench and reset test
# ----------------------------------------------------------------------------


@functools.cache
def run_check_bench():
    return bench_results("logic-bench", "reference-model testbench")


def test_check_bench_summary_agrees():
    output, failures, cases = run_check_bench()
    failed = [name for name, verdict in cases.items() if verdict == "FAIL"]
    assert cases, f"the reference-model testbench reported no case:\n{output}"
    assert (failures > 0) == bool(failed), output
    assert re.findall(r"^failed: (\S+)$", output, re.M) == failed, output


def test_check_bench_cases_pass():
    output, _, cases = run_check_bench()
    misses = known_misses()
    unexpected = [name for name, verdict in cases.items() if verdict == "FAIL" and name not in misses]
    assert not unexpected, f"sequencer cases failed against the reference model: {', '.join(unexpected)}\n{output}"


def test_reset_leaves_no_unknown_output():
    output = run_make("logic-reset")
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    assert found is not None, f"the reset test printed no figure:\n{output}"
    assert int(found.group(1)) == 0, output


# ----------------------------------------------------------------------------
# Idle balance against a behavioural flying capacitor
# ----------------------------------------------------------------------------
IDLE_KNOWN_MISSES = ROOT / "tests" / "cases" / "idle_known_misses.txt"


@functools.cache
def run_idle_bench():
    return bench_results("logic-idle", "idle balance testbench")


def idle_known_misses():
    if not IDLE_KNOWN_MISSES.exists():
        pytest.fail(f"{IDLE_KNOWN_MISSES} is missing")
    misses = known_misses(IDLE_KNOWN_MISSES)
    blank = [name for name, reason in misses.items() if not reason]
    if blank:
        pytest.fail(f"idle_known_misses.txt gives no reason for {', '.join(blank)}")
    return misses


def test_idle_bench_summary_agrees():
    output, failures, cases = run_idle_bench()
    failed = [name for name, verdict in cases.items() if verdict == "FAIL"]
    assert cases, f"the idle balance testbench reported no case:\n{output}"
    assert failures == len(failed), output


def test_idle_known_misses_are_cases():
    _, _, cases = run_idle_bench()
    stale = sorted(set(idle_known_misses()) - set(cases))
    assert not stale, f"idle_known_misses.txt names cases the testbench no longer runs: {', '.join(stale)}"


def test_idle_cases_hold_vfly(capsys):
    output, _, cases = run_idle_bench()
    misses = idle_known_misses()
    with capsys.disabled():
        for name, reason in misses.items():
            print(f"\nknown miss {name} ({cases.get(name, 'not run')}): {reason}")
    unexpected = [name for name, verdict in cases.items() if verdict == "FAIL" and name not in misses]
    assert not unexpected, f"idle balance cases left VBAT/2 +-5 %: {', '.join(unexpected)}\n{output}"
