import re
import tomllib
from pathlib import Path

import pytest

from cusplib import library
from cusplib.primitives import poly_resistor, resistor_string

ROOT = Path(__file__).resolve().parents[1]


def drawn_sizes(cell):
    [device] = [line.split() for line in cell.spice.splitlines() if line.startswith("x")]
    values = dict(field.split("=") for field in device if "=" in field)
    return float(values["w"]), float(values["l"])


def rmatch_deck():
    """Cell, kit W and L, long L and the control vectors of benches/rmatch.sp, by position."""
    text = (ROOT / "benches" / "rmatch.sp").read_text()
    cells = dict(re.findall(r"^xcell(\d+) cell\1 0 (\S+)$", text, re.M))
    kits = {n: (float(w), float(l)) for n, w, l in re.findall(r"^xkit(\d+) kit\1 0 0 sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)}
    longs = {n: (float(w), float(l)) for n, w, l in re.findall(r"^xlong(\d+) long\1 0 0 sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)}
    widths = {str(int(i) + 1): float(v) for i, v in re.findall(r"^let widths\[(\d+)\] = (\S+)$", text, re.M)}
    lengths = {str(int(i) + 1): float(v) for i, v in re.findall(r"^let lengths\[(\d+)\] = (\S+)$", text, re.M)}
    [count] = re.findall(r"^while n <= (\d+)$", text, re.M)
    return cells, kits, longs, widths, lengths, int(count)


def test_names_unique():
    names = [cell.name for cell in library.cells()]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("index", range(len(library.cells())))
def test_every_cell_passes_its_own_check(index, tmp_path):
    cell = library.cells()[index]
    path = cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    cell.write_spice(tmp_path / "spice" / f"{cell.name}.spice")
    assert cell.check(path, cell.name) == []


def test_signoff_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "cusplib.toml").read_text())
    listed = config["library"]["cells"]
    assert len(listed) == len(set(listed))
    assert sorted(listed) == sorted(cell.name for cell in library.cells())


def test_rmatch_measures_every_resistor_at_its_size():
    cells, kits, longs, widths, lengths, count = rmatch_deck()
    built = {cell.name: drawn_sizes(cell) for cell in library.cells() if cell.check is poly_resistor.check}
    assert sorted(cells.values()) == sorted(built)
    assert count == len(cells) == len(kits) == len(longs) == len(widths) == len(lengths)
    for n, name in cells.items():
        width, length = built[name]
        assert kits[n] == pytest.approx((width, length)), name
        assert longs[n] == pytest.approx((width, 2 * length)), name
        assert (widths[n], lengths[n]) == pytest.approx((width, length)), name


def subckt_ports(cell):
    [header] = [line.split() for line in cell.spice.splitlines() if line.startswith(".subckt")]
    return header[2:]


def test_rstring_probes_every_string_at_its_taps():
    text = (ROOT / "benches" / "rstring.sp").read_text()
    strings = {cell.name: cell for cell in library.cells() if cell.check is resistor_string.check}
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert sorted(fields[-1] for fields in instances) == sorted(strings)
    for fields in instances:
        nodes, ports = fields[1:-1], subckt_ports(strings[fields[-1]])
        assert len(nodes) == len(ports)
        segments = int(re.search(r"_n(\d+)", fields[-1]).group(1))
        [top] = [node for node, port in zip(nodes, ports) if port == f"tap{segments}"]
        probed = [(node, port) for node, port in zip(nodes, ports) if port not in ("tap0", f"tap{segments}", "vss")]
        assert probed, fields[-1]
        for node, port in probed:
            tap = int(port[3:])
            assert re.search(rf"v\({node}\) / v\({top}\)", text), node
            assert f"- {tap} / {segments})" in text, node
        assert dict(zip(ports, nodes))["tap0"] == "0" and dict(zip(ports, nodes))["vss"] == "0"


def test_mirror_bench_ratios_follow_the_drawn_sizes():
    text = (ROOT / "benches" / "mirror.sp").read_text()
    mirrors = {cell.name: cell for cell in library.cells() if "_mirror_" in cell.name}
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert sorted(fields[-1] for fields in instances) == sorted(mirrors)
    for fields in instances:
        cell = mirrors[fields[-1]]
        assert len(fields) - 2 == len(subckt_ports(cell))
        devices = [line.split() for line in cell.spice.splitlines() if line.startswith("x") and not line.startswith("xdummy")]

        # W over the summed L of each chain of series gates (xa1_1, xa1_2 ...), or of each plain finger
        chains = {}
        for d in devices:
            width, length = float(d[6][2:]), float(d[7][2:])
            chains.setdefault(d[0].split("_")[0], [width, 0])[1] += length

        def strength(prefix):
            return sum(width / length for name, (width, length) in chains.items() if name.startswith(prefix))

        ratio = strength("xb") / strength("xa")
        kind = ("series_" if re.search(r"_s\d+_", fields[-1]) else "") + fields[-1].split("_")[1]
        assert re.search(rf"^let {kind}_error_pct(_100n)? = 100 \* \({kind}_ratio\1( / {ratio:g})? - 1\)$", text, re.M), (kind, ratio)
