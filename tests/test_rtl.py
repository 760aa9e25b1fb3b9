import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "rtl"
BENCHES = sorted(BENCH_DIR.glob("tb_*.sv"))


def compile_sources(sources, target):
    command = ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(target)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_benches_present():
    names = {bench.stem for bench in BENCHES}
    assert {"tb_phases", "tb_slots", "tb_sar", "tb_decode", "tb_mean", "tb_reset", "tb_cosim",
            "tb_logic", "tb_logic_reset"} <= names


def test_cosim_wrapper_builds(tmp_path):
    target = tmp_path / "vco_mash_ctrl.vvp"
    compile_sources([RTL / "vco_mash_ctrl_cosim.sv", RTL / "vco_mash_ctrl.sv"], target)
    # d_cosim drives the single top-level module, so the wrapper must be the only root.
    roots = re.findall(r'^\S+ \.scope module, "(\w+)" "\w+" \d+ \d+;', target.read_text(), re.M)
    assert roots == ["vco_mash_ctrl_cosim"]


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_bench(bench, tmp_path):
    sources = [bench]
    if bench.stem == "tb_cosim":
        sources.append(RTL / "vco_mash_ctrl_cosim.sv")
    sources.append(RTL / "vco_mash_ctrl.sv")
    target = tmp_path / f"{bench.stem}.vvp"
    compile_sources(sources, target)

    result = subprocess.run(["vvp", "-n", str(target)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    summary = re.search(rf"^{bench.stem}: (\d+) checks, (\d+) failures$", output, re.M)
    assert result.returncode == 0, output[-3000:]
    assert summary, output[-3000:]
    assert int(summary[1]) > 0
    assert int(summary[2]) == 0, output[-3000:]
    assert "FAIL" not in output
