"""The crossing table's verdicts, against each limit from both sides."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.mark.parametrize("name, good, bad", [
    ("s21", 8.0, 7.99), ("s11", -6.0, -5.99), ("nf", 5.0, 5.01), ("rollett_k", 1.01, 0.99),
    ("function", 8.5, 7.5), ("startup", 9.9, 10.1), ("startup_bias", 50, 49),
    ("low_s21_min", -2.0, -2.01), ("low_s21_max", 5.0, 5.01), ("low_step", 8.0, 7.99), ("low_s11", -6.0, -5.99),
    ("low_nf", 12.0, 12.01), ("low_rollett_k", 1.01, 0.99), ("low_mu", 1.01, 0.99), ("low_group_delay", 50, 51),
    ("package_ground_k", 1.0, 0.99), ("package_ground_mu", 1.0, 0.99),
    ("package_routes_k", 1.0, 0.99), ("package_routes_mu", 1.0, 0.99),
])
def test_limits_both_ways(name, good, bad):
    assert crossings.verdict(name, good)
    assert not crossings.verdict(name, bad)


def test_every_column_has_a_limit():
    assert {name for name, _ in crossings.ALL_COLUMNS} == set(crossings.LIMITS)
