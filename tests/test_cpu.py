from pathlib import Path

import pytest

from tools.cpu import per_bench

CASES = Path(__file__).parent / "cases" / "cpu"


def test_cpu_per_bench_known_sums():
    table = per_bench(CASES / "spec")
    assert table == {"rx": (1, 120.5), "trim": (2, 90.25)}


def test_cpu_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        per_bench(tmp_path / "absent")
    (tmp_path / "spec" / "rx").mkdir(parents=True)
    (tmp_path / "spec" / "rx" / "run.log").write_text("Total analysis time (seconds) = garbled\n")
    with pytest.raises(ValueError):
        per_bench(tmp_path / "spec")
