import os
import sys
from pathlib import Path

# the deck's ports, in its order; each run writes cap_<port> with one row of c_<port> columns
PORTS = ["tp", "tn", "b4p", "b3p", "b2p", "b1p", "b0p", "btp", "b4n", "b3n", "b2n", "b1n", "b0n", "btn",
         "c1p", "c1n", "c2p", "c2n", "vss"]
BITS = {"b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bt": 1}
DAC_UNITS = sum(BITS.values())
TOPS = ["tp", "tn", "c1p", "c1n", "c2p", "c2n"]
SYMMETRY = 0.01         # C(j, k) and C(k, j) from two runs agree to 1 %
GDS = "build/gds/cap_array.gds"


class MatrixError(Exception):
    pass


def read_run(path):
    """{column: value} from a wrdata file of one row (frequency, then c_<net> columns)"""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MatrixError("cannot read %s: %s" % (path, error))
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MatrixError("%s: expected a header and one row of the same length" % path)
    try:
        values = [float(v) for v in lines[1]]
    except ValueError:
        raise MatrixError("%s: a value is not a number" % path)
    return dict(zip(lines[0], values))


def read_matrix(folder):
    """matrix[j][k]: the c_j column when port k is driven; the unit capacitance from the reference"""
    matrix, units = {}, []
    for driven in PORTS:
        run = read_run(Path(folder) / ("cap_" + driven))
        missing = [p for p in PORTS if "c_" + p not in run] + ([] if "c_unit" in run else ["unit"])
        if missing:
            raise MatrixError("cap_%s lacks the columns of %s" % (driven, ", ".join(missing)))
        for port in PORTS:
            matrix.setdefault(port, {})[driven] = run["c_" + port]
        units.append(run["c_unit"])
    return matrix, units[0]


def coupling(matrix, a, b):
    """capacitance between two ports (positive), from both runs"""
    one, other = -matrix[a][b], -matrix[b][a]
    if abs(one - other) > SYMMETRY * max(abs(one), abs(other)) + 1e-19:
        raise MatrixError("C(%s, %s) = %.4g F but C(%s, %s) = %.4g F" % (a, b, one, b, a, other))
    return 0.5 * (one + other)


def figures(matrix, unit):
    """the array's figures, in fF, from its capacitance matrix"""
    if unit <= 0:
        raise MatrixError("the reference unit reads %.4g F" % unit)
    out = {"c_unit_ff": unit * 1e15}
    for port in PORTS:
        if matrix[port][port] <= 0:
            raise MatrixError("%s reads a total capacitance of %.4g F" % (port, matrix[port][port]))
    for side in "pn":
        top, c1, c2 = "t" + side, "c1" + side, "c2" + side
        bits = {bit + side: units for bit, units in BITS.items()}
        cdac = sum(coupling(matrix, top, bit) for bit in bits)
        total = matrix[top][top]
        out["c_dac_" + side + "_ff"] = cdac * 1e15
        out["cp_top_" + side + "_ff"] = (total - cdac) * 1e15
        out["alpha_" + side] = cdac / total
        out["s_" + side] = total / (total + matrix[c1][c1])
        out["p_" + side] = matrix[c2][c2] / (matrix[c1][c1] + matrix[c2][c2])
        out["weight_error_" + side + "_pct_fs"] = max(
            (100.0 * (coupling(matrix, top, bit) / cdac - units / DAC_UNITS) for bit, units in bits.items()),
            key=abs)
    out["cp_top_diff_ff"] = abs(out["cp_top_p_ff"] - out["cp_top_n_ff"])
    # differential drive (the other side moves the opposite way): a coupling between the two sides'
    # like nets counts twice, once more than in the totals above
    for side, other in (("p", "n"), ("n", "p")):
        top, c1, c2 = "t" + side, "c1" + side, "c2" + side
        total = matrix[top][top] + coupling(matrix, top, "t" + other)
        c1_diff = matrix[c1][c1] + coupling(matrix, c1, "c1" + other)
        c2_diff = matrix[c2][c2] + coupling(matrix, c2, "c2" + other)
        out["alpha_diff_" + side] = out["c_dac_" + side + "_ff"] * 1e-15 / total
        out["p_diff_" + side] = c2_diff / (c1_diff + c2_diff)
    worst = (0.0, "", "")
    for side in "pn":
        for bit in BITS:
            for top in TOPS:
                if top == "t" + side:
                    continue
                value = coupling(matrix, bit + side, top)
                if value > worst[0]:
                    worst = (value, bit + side, top)
    out["coupling_ff"] = worst[0] * 1e15
    out["coupling_nets"] = worst[1:]
    return out


def area_um2(path=GDS):
    import gdstk
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise MatrixError("cannot read %s: %s" % (path, error))
    tops = library.top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise MatrixError("%s does not hold one drawn top cell" % path)
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def main(folder):
    matrix, unit = read_matrix(folder)
    out = figures(matrix, unit)
    area = area_um2()
    print("c_unit_ff = %.4f" % out["c_unit_ff"])
    for side in "pn":
        print("c_unit_extracted_%s_ff = %.4f" % (side, out["c_dac_" + side + "_ff"] / DAC_UNITS))
        print("cp_top_ff = %.3f" % out["cp_top_" + side + "_ff"])
    print("cp_top_p_ff = %.3f" % out["cp_top_p_ff"])
    print("cp_top_n_ff = %.3f" % out["cp_top_n_ff"])
    print("cp_top_diff_ff = %.3f" % out["cp_top_diff_ff"])
    print("coupling_ff = %.4f" % out["coupling_ff"])
    print("coupling between %s and %s" % out["coupling_nets"])
    for side in "pn":
        print("p_extracted = %.5f" % out["p_" + side])
    for name in ("p_p", "p_n", "s_p", "s_n", "alpha_p", "alpha_n", "p_diff_p", "p_diff_n", "alpha_diff_p",
                 "alpha_diff_n"):
        print("%s = %.5f" % (name, out[name]))
    for side in "pn":
        print("weight_error_%s_pct_fs = %.5f" % (side, out["weight_error_" + side + "_pct_fs"]))
    print("area_um2 = %.1f" % area)
    print("area_mm2 = %.6f" % (area * 1e-6))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MatrixError as error:
        print("cap_array_post: %s" % error, file=sys.stderr)
        sys.exit(1)
