import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cap_array as layout  # noqa: E402
import cap_array_post as post  # noqa: E402

DAC_LIMIT = 0.01        # % of full scale
P_LIMIT = 0.0005


# PLACEMENT UNDER A GRADIENT

def test_drawn_placement_holds_the_gradient_limits():
    worst, bits = layout.analyse(layout.placement())
    assert abs(worst["dac_pct"]) < DAC_LIMIT
    assert abs(worst["p"]) < P_LIMIT
    assert abs(worst["s"]) < P_LIMIT
    assert set(bits) == {bit + side for bit in layout.UNITS for side in "pn"}


def test_groups_share_the_centre_and_singles_sit_half_a_pitch_off():
    for net, (x, y) in layout.centroids(layout.placement()).items():
        if net[:2] in ("b0", "bt"):
            assert abs(x) == pytest.approx(layout.P / 2) and abs(y) == pytest.approx(layout.P / 2)
        else:
            assert abs(x) < 1e-9 and abs(y) < 1e-9, net


def test_single_unit_error_known_answer():
    # b0p sits (-P/2, +P/2) from the centre: on the x-y gradient its weight is off by
    # slope * P / 32 of full scale, btp by the opposite amount
    _, bits = layout.analyse(layout.placement())
    expected = 100 * layout.SLOPE * layout.P / layout.DAC_UNITS
    assert abs(bits["b0p"]) == pytest.approx(expected, rel=1e-3)
    assert bits["b0p"] == pytest.approx(-bits["btp"], rel=1e-3)


def test_b4_unit_moved_to_a_corner_fails_known_answer():
    cells = layout.placement()
    corner, moved = (0, 0), (9, 9)
    assert cells[moved] == "b4p" and cells[corner] == "c2n"
    cells[moved], cells[corner] = cells[corner], cells[moved]
    worst, bits = layout.analyse(cells)
    # the b4p unit travels 9 pitches left and 9 up; on the x-y gradient the b4p group gains
    # d = -1e-4 * 18 * 5.1 units, so its weight error is d / (2 (32 + d)) of full scale
    d = -1e-4 * 18 * layout.P
    assert bits["b4p"] == pytest.approx(100 * d / (2 * (32 + d)), rel=1e-4)
    assert bits["b4p"] == pytest.approx(-0.014348, abs=2e-6)
    assert abs(worst["dac_pct"]) > DAC_LIMIT


def test_c1_unit_moved_shifts_p_known_answer():
    cells = layout.placement()
    a, b = (0, 6), (11, 0)          # a c1p unit and a c2p unit trade places
    assert (cells[a], cells[b]) == ("c1p", "c2p")
    cells[a], cells[b] = cells[b], cells[a]
    worst, _ = layout.analyse(cells)
    # C1 moves by (-6, -11) pitches: on the x+y gradient C1 loses 17 * 1e-4 * P units, C2 gains them
    assert worst["p"] == pytest.approx(17 * 1e-4 * layout.P / 40, rel=1e-3)


@pytest.mark.parametrize("garble", ["unknown", "count", "missing"])
def test_garbled_placement_fails(garble):
    cells = layout.placement()
    if garble == "unknown":
        cells[(2, 2)] = "b5p"
    elif garble == "count":
        cells[(2, 2)] = "b3p"
    else:
        del cells[(2, 2)]
    with pytest.raises(ValueError):
        layout.analyse(cells)


# CAPACITANCE MATRIX OF THE BENCH

UNIT = 24e-15


def fake_array(extra=None):
    """couplings of an ideal array: units on their plates, given parasitics, others nil"""
    pairs = {}
    for side in "pn":
        for bit, units in post.BITS.items():
            pairs[("t" + side, bit + side)] = units * UNIT
        pairs[("c1" + side, "vss")] = 8 * UNIT + 10e-15
        pairs[("c2" + side, "vss")] = 32 * UNIT + 40e-15
    pairs[("tp", "vss")] = 6e-15
    pairs[("tn", "vss")] = 6.5e-15
    pairs.update(extra or {})
    return pairs


def write_runs(folder, pairs, unit=23.8e-15, skip=None, garble=None):
    def c(a, b):
        return pairs.get((a, b), pairs.get((b, a), 0.0))
    for driven in post.PORTS:
        if driven == skip:
            continue
        values = []
        for port in post.PORTS:
            if port == driven:
                values.append(sum(c(port, other) for other in post.PORTS if other != port))
            else:
                values.append(-c(port, driven))
        header = ["frequency"] + ["c_" + port for port in post.PORTS] + ["c_unit"]
        row = ["%.8e" % 1e6] + ["%.8e" % v for v in values] + ["%.8e" % unit]
        if garble == driven:
            row[3] = "nan?"
        (folder / ("cap_" + driven)).write_text(" ".join(header) + "\n" + " ".join(row) + "\n")


def test_matrix_figures_known_answer(tmp_path):
    write_runs(tmp_path, fake_array({("b4p", "tn"): 0.05e-15, ("b3n", "c2p"): 0.08e-15}))
    matrix, unit = post.read_matrix(tmp_path)
    out = post.figures(matrix, unit)
    assert out["c_unit_ff"] == pytest.approx(23.8)
    # the 0.05 fF from b4p lands on tn, beyond its own DAC
    assert out["cp_top_p_ff"] == pytest.approx(6.0, rel=1e-6)
    assert out["cp_top_n_ff"] == pytest.approx(6.5 + 0.05, rel=1e-6)
    assert out["cp_top_diff_ff"] == pytest.approx(0.55, rel=1e-6)
    cdac = 32 * UNIT
    assert out["alpha_p"] == pytest.approx(cdac / (cdac + 6e-15))
    c1, c2 = 8 * UNIT + 10e-15, 32 * UNIT + 40e-15 + 0.08e-15     # c2p also holds the b3n coupling
    assert out["p_p"] == pytest.approx(c2 / (c1 + c2))
    assert out["s_p"] == pytest.approx((cdac + 6e-15) / (cdac + 6e-15 + c1))
    assert out["coupling_ff"] == pytest.approx(0.08)
    assert out["coupling_nets"] == ("b3n", "c2p")
    assert out["weight_error_p_pct_fs"] == pytest.approx(0.0, abs=1e-9)


def test_matrix_differential_figures_known_answer(tmp_path):
    write_runs(tmp_path, fake_array({("tp", "tn"): 2e-15, ("c1p", "c1n"): 1e-15}))
    out = post.figures(*post.read_matrix(tmp_path))
    cdac = 32 * UNIT
    # tp's total holds the 2 fF once; driven against tn it counts twice
    assert out["alpha_p"] == pytest.approx(cdac / (cdac + 6e-15 + 2e-15))
    assert out["alpha_diff_p"] == pytest.approx(cdac / (cdac + 6e-15 + 4e-15))
    c1, c2 = 8 * UNIT + 10e-15, 32 * UNIT + 40e-15
    assert out["p_p"] == pytest.approx(c2 / (c1 + 1e-15 + c2))
    assert out["p_diff_p"] == pytest.approx(c2 / (c1 + 2e-15 + c2))
    assert out["p_diff_n"] == pytest.approx(out["p_diff_p"])


def test_matrix_worst_coupling_either_order(tmp_path):
    write_runs(tmp_path, fake_array({("b4p", "tn"): 0.08e-15, ("b3n", "c2p"): 0.05e-15}))
    out = post.figures(*post.read_matrix(tmp_path))
    assert out["coupling_ff"] == pytest.approx(0.08)
    assert out["coupling_nets"] == ("b4p", "tn")


def test_matrix_bit_weight_error_sign(tmp_path):
    pairs = fake_array()
    pairs[("tn", "b4n")] = 16 * UNIT + 0.2e-15          # b4n a little heavy
    out = post.figures(*post.read_matrix(_written(tmp_path, pairs)))
    cdac = 32 * UNIT + 0.2e-15
    assert out["weight_error_n_pct_fs"] == pytest.approx(100 * ((16 * UNIT + 0.2e-15) / cdac - 0.5))
    assert out["weight_error_n_pct_fs"] > 0


def _written(folder, pairs):
    write_runs(folder, pairs)
    return folder


def test_matrix_missing_run_fails(tmp_path):
    write_runs(tmp_path, fake_array(), skip="c2n")
    with pytest.raises(post.MatrixError):
        post.read_matrix(tmp_path)


def test_matrix_garbled_value_fails(tmp_path):
    write_runs(tmp_path, fake_array(), garble="b4p")
    with pytest.raises(post.MatrixError):
        post.read_matrix(tmp_path)


def test_matrix_asymmetric_fails(tmp_path):
    write_runs(tmp_path, fake_array())
    path = tmp_path / "cap_tp"
    header, row = path.read_text().splitlines()
    values = row.split()
    index = header.split().index("c_b4p")
    values[index] = "%.8e" % (float(values[index]) * 1.1)
    path.write_text(header + "\n" + " ".join(values) + "\n")
    with pytest.raises(post.MatrixError):
        post.figures(*post.read_matrix(tmp_path))


def test_post_script_fails_without_runs(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "cap_array_post.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "cap_array_post" in result.stderr


def test_area_of_a_known_cell(tmp_path):
    gdstk = pytest.importorskip("gdstk")
    library = gdstk.Library()
    cell = library.new_cell("box")
    cell.add(gdstk.rectangle((0, 0), (40, 25), layer=70))
    library.write_gds(str(tmp_path / "box.gds"))
    assert post.area_um2(tmp_path / "box.gds") == pytest.approx(1000.0)
    with pytest.raises(post.MatrixError):
        post.area_um2(tmp_path / "none.gds")


def test_unit_fill_on_the_pitch():
    # the plate pitch leaves 1.2 um between plates (capm.2b) along x and y
    width = layout.PLATE[2] - layout.PLATE[0]
    height = layout.PLATE[3] - layout.PLATE[1]
    assert layout.P - width >= 1.2 and layout.P - height >= 1.2
    assert math.isclose(layout.W, 3.3)
