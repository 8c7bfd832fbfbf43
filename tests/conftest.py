import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SOURCE = ROOT / "src"

if str(SOURCE) not in sys.path:
    sys.path.insert(0, str(SOURCE))

SPARAM_SWEEP = "lin 100 0.1g 10g"


def run_ngspice(deck, workdir, outputs, replacements=(), includes=(), raw=None):
    """Copy deck (and includes) into workdir, run ngspice -b there, and check that outputs were written."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text()
    for old, new in replacements:
        assert old in text, f"{deck} has no {old!r} to replace"
        text = text.replace(old, new)
    (workdir / deck).write_text(text)
    for source, target in includes:
        shutil.copyfile(CASES / source, workdir / target)

    command = ["ngspice", "-b"] + (["-r", raw] if raw else []) + [deck]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    (workdir / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, f"ngspice failed on {deck}:\n{log}"
    for name in outputs:
        assert (workdir / name).is_file(), f"ngspice wrote no {name} for {deck}:\n{log}"
    return workdir


@pytest.fixture(scope="session")
def ngspice():
    return run_ngspice


@pytest.fixture(scope="session")
def sparam_run(tmp_path_factory):
    """Run the sparam test bench on a DUT once per session; returns the run folder."""
    done = {}

    def run(dut, swapped=False, sweep=None, ascii=False):
        key = (dut, swapped, sweep, ascii)
        if key not in done:
            name = "_".join([Path(dut).stem, "swapped" if swapped else "direct",
                             (sweep or "lin").split()[0], "ascii" if ascii else "binary"])
            replacements = []
            if sweep:
                replacements.append((SPARAM_SWEEP, sweep))
            if ascii:
                replacements.append(("set num_threads=1", "set num_threads=1\nset filetype=ascii"))
            deck = "sparam_bench_swapped.sp" if swapped else "sparam_bench.sp"
            done[key] = run_ngspice(deck, tmp_path_factory.mktemp(name),
                                    ["sp_port1.raw", "sp_port2.raw", "sp_noise.raw"],
                                    replacements=replacements, includes=[(dut, "dut.cir")])
        return done[key]

    return run


@pytest.fixture(scope="session")
def loop_run(tmp_path_factory):
    done = {}

    def run(deck):
        if deck not in done:
            done[deck] = run_ngspice(deck, tmp_path_factory.mktemp(Path(deck).stem),
                                     ["tian_v.raw", "tian_i.raw"])
        return done[deck]

    return run


@pytest.fixture
def cli():
    """Run a post as signoff does, through python3 -m, from the project's root."""
    return run_module


def run_module(module, *arguments, cwd=None):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(SOURCE), environment.get("PYTHONPATH")]))
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=cwd or ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.fixture
def figures_of():
    return parse_figures


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures
