"""The loop benches write out lna_top and lna_core with Tian's probe: they must stay copies of them."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# lna_top as the benches instantiate it, TRIM at code 4, the buffer's rails on the core's and the
# high gain setting
TOP_PORTS = {"VSS": "0", "TRIM2": "VDD", "TRIM1": "0", "TRIM0": "0", "VDDB": "VDD", "VSSB": "0", "LOWGAIN": "0"}
CORE_PORTS = {"VSS": "0", "VDDB": "VDD", "VSSB": "0", "LOWGAIN": "0"}


def element_lines(text):
    """Element lines as upper-case token tuples, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [tuple(line.upper().split()) for line in lines if not line.startswith(".")]


def subckt_body(path, name):
    text = path.read_text()
    start = text.lower().index(f".subckt {name}")
    end = text.lower().index(".ends", start)
    return element_lines(text[start:end].split("\n", 1)[1])


def renamed(lines, mapping):
    return [tuple(mapping.get(token, token) for token in line) for line in lines]


def expected_lines(flatten_core):
    top = renamed(subckt_body(ROOT / "spice/lna_top.sp", "lna_top"), TOP_PORTS)
    if not flatten_core:
        return top
    core = renamed(subckt_body(ROOT / "spice/lna_core.sp", "lna_core"), CORE_PORTS)
    return [line for line in top if line[0] != "XCORE"] + core


@pytest.mark.parametrize("bench, driver, loaded, flatten_core", [
    ("replica_loop", "VBP_OTA", "VBP", False),
    ("rf_loop", "GN_FEEDBACK", "GN", True),
])
def test_loop_bench_copies_the_ip(bench, driver, loaded, flatten_core):
    lines = element_lines((ROOT / f"benches/{bench}.sp").read_text())
    probe = [line for line in lines if line[0] in ("VTIAN", "ITIAN")]
    assert probe == [("VTIAN", driver, loaded, "DC", "0", "AC", "{TIAN_V}"),
                     ("ITIAN", "0", loaded, "DC", "0", "AC", "{TIAN_I}")]

    rest = [line for line in lines if line not in probe]
    assert sum(driver in line for line in rest) == 1, f"{driver} must reach exactly one pin"
    copied = set(renamed(rest, {driver: loaded}))
    missing = [" ".join(line) for line in expected_lines(flatten_core) if line not in copied]
    assert not missing, f"benches/{bench}.sp differs from the IP in: {missing}"


def test_a_dropped_line_is_seen():
    """A bench that dropped a wire load of the IP must be caught."""
    lines = element_lines((ROOT / "benches/rf_loop.sp").read_text())
    copied = set(line for line in lines if line[0] != "CWIRE_OUT1")
    assert any(line not in copied for line in expected_lines(True))
