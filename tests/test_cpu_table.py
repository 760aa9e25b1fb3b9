import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cpu_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_known_run():
    table = cpu_table.bench_table(CASES / "cpu_run")
    assert table["ntf"] == (2, pytest.approx(2.0), pytest.approx(1.5))
    assert table["adc"] == (1, pytest.approx(240.5 / 60), pytest.approx(240.5 / 60))
    assert table["review"] is None


def test_largest_in_either_order(tmp_path):
    for order in ((30, 90), (90, 30)):
        for index, seconds in enumerate(order):
            folder = tmp_path / str(order) / "spec" / "ntf" / f"run{index}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
        assert cpu_table.bench_table(tmp_path / str(order))["ntf"][2] == pytest.approx(1.5)


def test_garbled_missing_and_empty_fail(tmp_path):
    with pytest.raises(cpu_table.CpuError, match="not a number"):
        cpu_table.bench_table(CASES / "cpu_garbled")
    with pytest.raises(cpu_table.CpuError, match="no analysis time"):
        cpu_table.bench_table(CASES / "cpu_missing")
    with pytest.raises(cpu_table.CpuError, match="no bench folders"):
        cpu_table.bench_table(tmp_path)
    assert cpu_table.main([str(CASES / "cpu_garbled")]) == 1


def test_total_printed(capsys):
    assert cpu_table.main([str(CASES / "cpu_run")]) == 0
    assert "total of the timed benches: 6.0 core-min" in capsys.readouterr().out


def test_command_benches_sum_the_cpu_they_print():
    table = cpu_table.bench_table(CASES / "cpu_command")
    assert table["model"] == (2, pytest.approx(723.0 / 60), pytest.approx(420.0 / 60))
    assert table["flow"] == (1, pytest.approx(9.9), pytest.approx(9.9))


def test_command_bench_cpu_garbled_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_chain_s = nan\n")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.bench_table(tmp_path)
