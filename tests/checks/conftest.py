# ----------------------------------------------------------------------
# conftest.py  Case folders, known misses and counts of the check tests
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT  = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "build", "cases")


# ---- Known misses ------------------------------------------------------------

def listed_misses():
    path = os.path.join(ROOT, "tests", "misses")
    names = set()
    with open(path) as fh:
        for line in fh:
            text = line.strip()
            if text and not text.startswith("#"):
                names.add(text.split()[0])
    return names


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        if item.name in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason="listed in tests/misses"))


# ---- Counts for the summary of make test ---------------------------------------

def pytest_sessionfinish(session, exitstatus):
    path = os.environ.get("WLK_COUNT")
    if not path:
        return
    stats = session.config.pluginmanager.get_plugin("terminalreporter").stats
    passed = len(stats.get("passed", []))
    failed = len(stats.get("failed", [])) + len(stats.get("error", []))
    missed = len(stats.get("xfailed", []))
    if exitstatus not in (0, 1) and failed == 0:
        failed = 1
    with open(path, "w") as fh:
        fh.write(f"{passed} {failed} {missed}\n")


# ---- Simulation output ---------------------------------------------------------

def printed_values(text):
    """Every 'name = value' line that ngspice printed, by name."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def run_post_script(path, folder):
    """A bench's post script run in the project root on one run folder;
    its result and every 'name = value' that it printed."""
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    out = subprocess.run([sys.executable, path], cwd=ROOT, env=env, capture_output=True,
                         text=True, timeout=120)
    values = {}
    for line in out.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        if m:
            values[m.group(1)] = float(m.group(2))
    return out, values


def write_raw(path, times, vectors):
    """An ASCII raw file as ngspice writes it, the first vector time."""
    names = (["time"] if times else []) + list(vectors)
    points = len(times) if times else 1
    lines = ["Title: test", "Plotname: test", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if n == 'time' else 'current dims=0'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        row = ([times[p]] if times else []) + [v[p] for v in vectors.values()]
        lines.append(f" {p}\t{row[0]:.9e}")
        lines += [f"\t{v:.9e}" for v in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def edit(path, old, new):
    """Replaces the first old with new in a test's copy of a file; old
    must be there."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---- Fixtures ----------------------------------------------------------------

@pytest.fixture
def case():
    """Results of every check on one exported case, by check name."""
    from checks.run import run_cell

    def run(name):
        results = run_cell(name, os.path.join(CASES, "check"),
                           os.path.join(CASES, "params", name + ".dict"),
                           spice=os.path.join(CASES, "spice"))
        return {r.check: r for r in results}
    return run


@pytest.fixture
def copy_case(tmp_path):
    """A private copy of one case's GDS, extraction and parameters."""
    def copy(name):
        for ext in ("gds", "ext"):
            shutil.copy(os.path.join(CASES, "check", f"{name}.{ext}"), tmp_path)
        shutil.copy(os.path.join(CASES, "params", f"{name}.dict"), tmp_path)
        return tmp_path
    return copy
