# ---------------------------------------------------------------------------
# test_bench_copies.py   bench device copies against their schematics
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_DEVICE = re.compile(r"\{name=(\w+) L=([\d.]+) W=([\d.]+) nf=(\d+) ")
BENCH_DEVICE = re.compile(r"^(\w+)\s.*?sky130_fd_pr__[np]fet_01v8\s+L=([\d.]+)\s+W=([\d.]+)\s+nf=(\d+)", re.M)


def schematic_sizes(name):
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    return {device: (float(l), float(w), int(nf)) for device, l, w, nf in SCHEMATIC_DEVICE.findall(text)}


def bench_sizes(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return {device: (float(l), float(w), int(nf)) for device, l, w, nf in BENCH_DEVICE.findall(text)}


def test_parsers_read_a_known_line():
    line = "C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MT L=0.5 W=48 nf=6 mult=1 model=nfet_01v8}"
    assert SCHEMATIC_DEVICE.findall(line) == [("MT", "0.5", "48", "6")]
    bench = "xprobe_tail1 ptail1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=12 ad='1'"
    assert BENCH_DEVICE.findall(bench) == [("xprobe_tail1", "0.5", "36", "12")]


# headroom probes are the cell's tail and pair
@pytest.mark.parametrize("cell", [1, 8, 16])
def test_headroom_probes_match_the_cell(cell):
    cell_sizes = schematic_sizes("delay_cell")
    probes = bench_sizes("headroom")
    assert probes[f"xprobe_tail{cell}"] == cell_sizes["MT"]
    assert probes[f"xprobe_inp{cell}"] == cell_sizes["MIP"]
    assert probes[f"xprobe_inn{cell}"] == cell_sizes["MIN"]


# cp_buffer's dummy-node load is the pump's idle branch
@pytest.mark.parametrize("copy, device", [("xmb", "MB"), ("xmpd", "MPD"), ("xmps", "MPS"), ("xmns", "MNS"),
                                          ("xmux", "MUX"), ("xmdx", "MDX")])
def test_cp_buffer_load_matches_the_pump(copy, device):
    assert bench_sizes("cp_buffer")[copy] == schematic_sizes("charge_pump")[device]


def test_a_missing_copy_is_reported():
    with pytest.raises(KeyError):
        bench_sizes("cp_buffer")["xmissing"]
