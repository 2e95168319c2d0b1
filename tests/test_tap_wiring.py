# ---------------------------------------------------------------------------
# test_tap_wiring.py   tap wiring sums of the extracted line
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import tap_wiring  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "tap_wiring.py"


def netlist(p_value=6.0, n_value=7.0, odd=None):
    lines = [".subckt delay_line TAPP0 TAPN0"]
    count = 0
    for k in range(17):
        for side, value in (("P", p_value), ("N", n_value)):
            if odd and odd[0] == f"TAP{side}{k}":
                value = odd[1]
            # each tap's wiring split over two capacitors, one to a neighbour
            lines.append(f"C{count} TAP{side}{k} VSS {value / 2}f")
            lines.append(f"C{count + 1} VDD TAP{side}{k} {value / 2}f")
            count += 2
    lines.append("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "line.spice"
    path.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    return result


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_sums_both_terminals(tmp_path):
    result = run(tmp_path, netlist())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tapp_ff"] == pytest.approx(6.0, rel=1e-6)
    assert values["tapn_ff"] == pytest.approx(7.0, rel=1e-6)
    assert values["spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_spread_takes_the_worse_side_in_either_order(tmp_path):
    high_p = figures(run(tmp_path, netlist(odd=("TAPP3", 6.6))).stdout)
    high_n = figures(run(tmp_path, netlist(odd=("TAPN9", 7.7))).stdout)
    assert high_p["spread_pct"] == pytest.approx(100 * 0.6 / ((16 * 6.0 + 6.6) / 17), rel=1e-3)
    assert high_n["spread_pct"] == pytest.approx(100 * 0.7 / ((16 * 7.0 + 7.7) / 17), rel=1e-3)


def test_missing_tap_fails(tmp_path):
    text = "\n".join(line for line in netlist().splitlines() if "TAPN16" not in line)
    assert run(tmp_path, text).returncode != 0


def test_garbled_value_fails(tmp_path):
    text = netlist().replace("C5 ", "C5 TAPP2 VSS banana\nC5x ", 1)
    assert run(tmp_path, text).returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_capacitance_parses_unit_suffix():
    farads = tap_wiring.capacitance("C1 A B 2.5f\nC2 B C 1e-15\n")
    assert farads["B"] == pytest.approx(3.5e-15)

