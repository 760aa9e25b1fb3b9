import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def text(name):
    return (CASES / name).read_text()


def test_bench_figures():
    figures = logic.parse("tb_logic", text("logic_bench_output.txt"))
    assert figures == {"checks": 1020626, "failures": 3, "unknown_outputs": 2}


def test_reset_figures():
    figures = logic.parse("tb_logic_reset", text("logic_reset_output.txt"))
    assert figures == {"checks": 89298, "failures": 5, "unknown_outputs": 17, "reset_cases": 49}


def test_one_bench_is_not_read_as_the_other():
    with pytest.raises(logic.BenchError):
        logic.parse("tb_logic", text("logic_reset_output.txt"))


@pytest.mark.parametrize("name", ["logic_no_summary.txt", "logic_zero_checks.txt", "logic_garbled.txt"])
def test_bad_output_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse("tb_logic", text(name))


def test_failures_add_and_unknowns_come_from_the_reset_test():
    bench = {"checks": 900, "failures": 2, "unknown_outputs": 9}
    reset = {"checks": 80, "failures": 5, "unknown_outputs": 4, "reset_cases": 33}
    figures = logic.figures_of(bench, reset)
    assert (figures["failures"], figures["unknown_outputs"], figures["checks"]) == (7, 4, 900)
    bench, reset = dict(reset, reset_cases=0), dict(bench, reset_cases=33)
    figures = logic.figures_of(bench, reset)
    assert (figures["failures"], figures["unknown_outputs"], figures["checks"]) == (7, 9, 80)


def test_rtl_that_does_not_compile_fails(capsys):
    assert logic.main(["--rtl", str(CASES / "logic_rtl_garbled.sv")]) == 1
    assert "does not compile" in capsys.readouterr().err


def test_missing_rtl_fails():
    assert logic.main(["--rtl", str(CASES / "no_such_logic.sv")]) == 1
