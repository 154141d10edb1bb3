import re
from pathlib import Path

import pytest

from cusplib.supervisor import circuit, netlist
from cusplib.supervisor.circuit import SizesError, load_sizes

DESIGN = Path(__file__).resolve().parents[1] / "design"


@pytest.mark.parametrize("name", netlist.COMMITTED)
def test_committed_netlist_is_what_the_writer_prints(name):
    assert (DESIGN / f"{name}.spice").read_text() == netlist.netlists(load_sizes())[name], \
        f"design/{name}.spice is stale: run python -m cusplib.supervisor.netlist --committed"


def ports_of(cell):
    return re.search(rf"^\.subckt {cell.name} (.*)$", cell.spice, re.M).group(1).split()


@pytest.mark.parametrize("top", [circuit.reference(load_sizes()), circuit.supervisor(load_sizes())])
def test_every_instance_has_a_net_for_each_terminal(top):
    for instance in top.instances:
        wanted = ports_of(instance.cell) if hasattr(instance.cell, "spice") else (
            circuit.REFERENCE_PORTS if instance.cell else ("d", "g", "s", "b"))
        assert len(instance.nets) == len(wanted), instance.name


def test_reference_names_each_device_once_and_joins_every_net_twice():
    top = circuit.reference(load_sizes())
    names = [instance.name for instance in top.instances]
    assert len(names) == len(set(names))
    uses = {}
    for instance in top.instances:
        for net in instance.nets:
            uses[net] = uses.get(net, 0) + 1
    lonely = [net for net, number in uses.items() if number < 2 and net not in top.ports]
    assert lonely == []


def test_cells_are_listed_once_in_order_of_use():
    top = circuit.reference(load_sizes())
    names = [cell.name for cell in top.cells()]
    assert len(names) == len(set(names)) and names[0].startswith("cusp_pnp")


def test_missing_size_is_refused():
    sizes = load_sizes()
    del sizes["reference"]["bias"]["unit"]
    with pytest.raises(SizesError, match="reference.bias.unit"):
        circuit.reference(sizes)


def test_garbled_sizes_file_is_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[reference\nunit = ")
    with pytest.raises(SizesError, match="not TOML"):
        load_sizes(path)
