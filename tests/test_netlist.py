import re

import pytest

from cusplib.supervisor import netlist
from cusplib.supervisor.netlist import SizesError, load_sizes, reference_netlist, supervisor_netlist

KIT = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_high_po",
       "sky130_fd_pr__pnp_05v5_W3p40L3p40"}


def subcircuits(text):
    """Name to (ports, instance lines) of every subcircuit in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends \1$", text, re.M | re.S):
        lines = [line.split() for line in match.group(3).splitlines() if line.startswith("x")]
        found[match.group(1)] = (match.group(2).split(), lines)
    return found


def model_of(fields):
    return next(field for field in reversed(fields) if "=" not in field)


@pytest.fixture(scope="module")
def sizes():
    return load_sizes()


@pytest.fixture(scope="module")
def written(sizes):
    return reference_netlist(sizes)


@pytest.mark.parametrize("writer", [reference_netlist, supervisor_netlist])
def test_every_instance_is_defined_and_matches_its_ports(sizes, writer):
    defined = subcircuits(writer(sizes))
    for name, (_, lines) in defined.items():
        for fields in lines:
            model = model_of(fields)
            assert model in KIT or model in defined, f"{name}: {fields[0]} names {model}"
            if model in defined:
                nodes = [field for field in fields[1:-1] if "=" not in field]
                assert len(nodes) == len(defined[model][0]), f"{name}: {fields[0]}"


def test_no_multiplier_and_no_ideal_element(written):
    body = written[written.index(".subckt cusp_reference "):]
    assert not re.search(r"\bm\s*=", written)
    assert not [line for line in body.splitlines() if line[:1].lower() in "rclvegfbhi"]


def test_reference_ports(written):
    ports, _ = subcircuits(written)["cusp_reference"]
    assert ports == "vdda vss vref ib_comp ib_delay ib_out supply_ok".split()


def test_sizes_reach_the_netlist(sizes, written):
    _, lines = subcircuits(written)["cusp_reference"]
    legs = {fields[0]: model_of(fields) for fields in lines if fields[0] in ("xr1", "xr2a", "xr2b")}
    r1, r2 = sizes["reference"]["core"]["r1_segments"], sizes["reference"]["core"]["r2_segments"]
    tap = sizes["reference"]["lockout"]["r2_tap"]
    assert legs == {"xr1": f"cusp_rstring_w0p35_l20p00_n{r1}_t0_{r1}",
                    "xr2a": f"cusp_rstring_w0p35_l20p00_n{r2}_t0_{tap}_{r2}",
                    "xr2b": f"cusp_rstring_w0p35_l20p00_n{r2}_t0_{r2}"}
    core = [fields for fields in lines if fields[0].startswith("xmpcore")]
    assert len(core) == sizes["reference"]["bias"]["core"]
    assert {fields[1] for fields in core} == {"vref"}


def test_pair_well_on_its_tail(written):
    _, lines = subcircuits(written)["cusp_reference"]
    [pair] = [fields for fields in lines if fields[0] == "xpair"]
    assert pair[1:7] == ["la", "amp", "qa", "nb", "tail", "tail"]


def test_offset_copy_brings_out_the_input(sizes):
    text = reference_netlist(sizes, offset=True)
    ports, lines = subcircuits(text)["cusp_reference_vos"]
    assert ports[-2:] == ["nb", "nbx"]
    [pair] = [fields for fields in lines if fields[0] == "xpair"]
    assert pair[4] == "nbx"
    assert "cusp_reference" not in subcircuits(text)


def test_missing_sizes_file(tmp_path):
    with pytest.raises(SizesError, match=r"nothing\.toml: can't read the sizes \(No such file or directory\)"):
        load_sizes(tmp_path / "nothing.toml")


def test_garbled_sizes_file(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[reference.core\nr1_segments = ")
    with pytest.raises(SizesError, match=r"sizes\.toml: not TOML"):
        load_sizes(path)


def test_missing_size(sizes):
    changed = {**sizes, "reference": {**sizes["reference"], "core": {key: value for key, value in sizes["reference"]["core"].items() if key != "r1_segments"}}}
    with pytest.raises(SizesError, match=r"^sizes have no reference\.core\.r1_segments$"):
        reference_netlist(changed)


@pytest.mark.parametrize("value, message", [
    (0, "reference.core.r1_segments must be a whole number of 1 or more, not 0"),
    (2.5, "reference.core.r1_segments must be a whole number of 1 or more, not 2.5"),
    (True, "reference.core.r1_segments must be a whole number of 1 or more, not True"),
])
def test_bad_count(sizes, value, message):
    changed = {**sizes, "reference": {**sizes["reference"], "core": {**sizes["reference"]["core"], "r1_segments": value}}}
    with pytest.raises(SizesError) as error:
        reference_netlist(changed)
    assert str(error.value) == message


@pytest.mark.parametrize("below, refused", [(1, False), (0, True)])
def test_lockout_tap_inside_r2(sizes, below, refused):
    r2 = sizes["reference"]["core"]["r2_segments"]
    tap = r2 - below
    changed = {**sizes, "reference": {**sizes["reference"], "lockout": {**sizes["reference"]["lockout"], "r2_tap": tap}}}
    if refused:
        with pytest.raises(SizesError, match=rf"^reference\.lockout\.r2_tap = {r2} must lie inside R2's {r2} segments$"):
            reference_netlist(changed)
    else:
        assert f"_t0_{tap}_{r2} " in reference_netlist(changed)


def test_pnp_array_follows_the_sizes(sizes, written):
    side = sizes["reference"]["core"]["pnp_side"]
    parts = instances(written, "cusp_reference")
    assert parts["xq"][1:5] == ["qa", "qb", "vss", "vss"]
    ports, lines = subcircuits(written)[model_of(parts["xq"])]
    assert ports == ["e1", f"e{side * side - 1}", "b", "vss"]
    assert [fields[3] for fields in lines] == ["e1"] + [f"e{side * side - 1}"] * (side * side - 1)


def test_load_in_series_fingers_and_the_lockout_copy_apart(sizes, written):
    parts = instances(written, "cusp_reference")
    load, copy = sizes["reference"]["amplifier"]["load"], sizes["reference"]["lockout"]["load"]
    for instance, size in (("xload", load), ("xlsense", copy)):
        _, lines = subcircuits(written)[model_of(parts[instance])]
        active = [fields for fields in lines if fields[1:4] != ["s", "s", "s"]]
        units = sum(len(row) for row in size["rows"]) * 2
        assert len(active) == units * size["series"]
        assert all(f"w={size['width']:g}" in fields and f"l={size['length']:g}" in fields for fields in active)
    assert model_of(parts["xload"]) != model_of(parts["xlsense"])
    assert parts["xload"][1:3] == ["la", "amp"] and parts["xlsense"][1:3] == ["ld", "okb"]


@pytest.mark.parametrize("key, value, message", [
    ("series", 0, "reference.amplifier.load.series must be a whole number of 1 or more, not 0"),
    ("series", 1.5, "reference.amplifier.load.series must be a whole number of 1 or more, not 1.5"),
])
def test_bad_series_count(sizes, key, value, message):
    amplifier = sizes["reference"]["amplifier"]
    changed = {**sizes, "reference": {**sizes["reference"], "amplifier": {**amplifier, "load": {**amplifier["load"], key: value}}}}
    with pytest.raises(SizesError) as error:
        reference_netlist(changed)
    assert str(error.value) == message


def test_loop_copy_breaks_at_the_second_stage(sizes):
    text = reference_netlist(sizes, loop=True)
    ports, _ = subcircuits(text)["cusp_reference_loop"]
    assert ports[-2:] == ["amp", "ampx"]
    parts = instances(text, "cusp_reference_loop")
    assert parts["xmn"][1:4] == ["pbias", "ampx", "vss"]
    assert [name for name, fields in parts.items() if "ampx" in fields[1:-1]] == ["xmn"]
    assert "cusp_reference" not in subcircuits(text)


def test_bad_size(sizes):
    changed = {**sizes, "reference": {**sizes["reference"], "bias": {**sizes["reference"]["bias"], "unit": {"width": -2.0, "length": 4.0}}}}
    with pytest.raises(SizesError, match=r"^reference\.bias\.unit\.width must be a positive size in um, not -2\.0$"):
        reference_netlist(changed)


def test_main_writes_every_netlist(tmp_path):
    assert netlist.main([str(tmp_path)]) == 0
    assert ".subckt cusp_reference " in (tmp_path / "spice" / "cusp_reference.spice").read_text()
    assert ".subckt cusp_reference_vos " in (tmp_path / "spice" / "cusp_reference_vos.spice").read_text()
    assert ".subckt cusp_reference_loop " in (tmp_path / "spice" / "cusp_reference_loop.spice").read_text()
    assert ".subckt cusp_supervisor " in (tmp_path / "spice" / "cusp_supervisor.spice").read_text()


@pytest.mark.parametrize("argv", [["--help"], ["-h"], ["one", "two"]])
def test_main_refuses_an_option(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.chdir(tmp_path)
    assert netlist.main(argv) == 2
    assert "usage:" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_main_fails_on_a_garbled_sizes_file(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("reference = [")
    monkeypatch.setattr(netlist, "SIZES", garbled)
    assert netlist.main([str(tmp_path / "out")]) == 1
    assert "not TOML" in capsys.readouterr().err
    assert not (tmp_path / "out" / "spice" / "cusp_reference.spice").exists()


def test_main_fails_on_a_size_the_primitive_refuses(tmp_path, monkeypatch, capsys, sizes):
    text = netlist.SIZES.read_text().replace("load = { width = 0.5,", "load = { width = 0.3,")
    assert "width = 0.3," in text
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    monkeypatch.setattr(netlist, "SIZES", path)
    assert netlist.main([str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == "netlist: W = 0.3 um is under the 0.42 um of diff/tap.2\n"


@pytest.mark.parametrize("units, refused", [(1, False), (2, False), (3, True)])
def test_lockout_tail_divides_the_tail(sizes, units, refused):
    changed = {**sizes, "reference": {**sizes["reference"], "lockout": {**sizes["reference"]["lockout"], "tail": units}}}
    if refused:
        with pytest.raises(SizesError, match=r"^reference\.lockout\.tail = 3 must divide reference\.bias\.tail, so that"):
            reference_netlist(changed)
    else:
        _, lines = subcircuits(reference_netlist(changed))["cusp_reference"]
        assert len([fields for fields in lines if fields[0].startswith("xllim")]) == 2 // units


# Supervisor

@pytest.fixture(scope="module")
def supervisor(sizes):
    return supervisor_netlist(sizes)


def instances(text, name="cusp_supervisor"):
    """Instance name to its fields, in one subcircuit."""
    return {fields[0]: fields for fields in subcircuits(text)[name][1]}


def test_supervisor_ports_and_no_ideal_element(supervisor):
    assert subcircuits(supervisor)["cusp_supervisor"][0] == ["VDDA", "VSS", "rst_n"]
    body = supervisor[supervisor.index(".subckt cusp_supervisor "):]
    assert not re.search(r"\bm\s*=", supervisor)
    assert not [line for line in body.splitlines() if line[:1].lower() in "rclvegfbhi"]


def stripes(text, instance):
    """Series stripes between the ends of a divider string."""
    model = model_of(instances(text)[instance])
    return len([fields for fields in subcircuits(text)[model][1] if fields[0].startswith("xr")])


def test_divider_ratios_follow_the_sizes(supervisor):
    lower, hysteresis, upper = (stripes(supervisor, name) for name in ("xdivlo", "xdivhy", "xdivup"))
    assert (lower, hysteresis, upper) == (48, 2, 59)
    parts = instances(supervisor)
    assert parts["xdivlo"][1:3] == ["VSS", "tap_lo"]
    assert parts["xdivhy"][1:3] == ["tap_lo", "tap_hi"]
    assert parts["xdivup"][1:3] == ["tap_hi", "VDDA"]


@pytest.mark.parametrize("segments, refused", [(6, False), (7, True)])
def test_lower_divider_at_most_six_segments(sizes, segments, refused):
    changed = {**sizes, "divider": {**sizes["divider"], "bottom_segments": segments}}
    if refused:
        with pytest.raises(SizesError, match=r"^divider\.bottom_segments = 7: the lower part holds at most six segments$"):
            supervisor_netlist(changed)
    else:
        assert stripes(supervisor_netlist(changed), "xdivlo") == 6 * sizes["divider"]["bottom_stripes"]


def test_tap_switches_follow_the_reset(supervisor):
    parts = instances(supervisor)
    assert parts["xswlo"][1:4] == ["sel", "hold", "tap_lo"]
    assert parts["xswhi"][1:4] == ["sel", "relx", "tap_hi"]
    assert parts["xirelxp"][1:3] == ["relx", "hold"]


def test_stack_holds_the_pulldown_gate(supervisor):
    parts = instances(supervisor)
    stack = [parts[f"xhs{index}"] for index in range(1, 12)]
    assert "xhs12" not in parts
    assert all(fields[2] == "VSS" and "l=20" in fields for fields in stack)
    assert stack[0][3] == "VDDA" and stack[-1][1] == "hold"
    assert all(upper[1] == lower[3] for upper, lower in zip(stack, stack[1:]))
    assert parts["xopd"][1:4] == ["rst_n", "hold", "VSS"]


def test_release_needs_every_condition(supervisor):
    parts = instances(supervisor)
    chain = [parts[name] for name in ("xrel1", "xrel2", "xrel3")]
    assert [fields[2] for fields in chain] == ["good", "done", "sok"]
    assert chain[0][1] == "hold" and chain[0][3] == chain[1][1] and chain[1][3] == chain[2][1]
    sinks = [fields for name, fields in parts.items() if name.startswith("xrsink")]
    assert sinks and all(fields[1:4] == [chain[2][3], "ibo", "VSS"] for fields in sinks)


def test_good_and_done_default_low(supervisor):
    parts = instances(supervisor)
    nfet, pfet = netlist.NFET, netlist.PFET

    # good = NOR(bad, not supply_ok), done = NOR(done_n, clr)
    assert parts["xisokn"][1:3] == ["sokb", "sok"] and parts["xisokp"][1:3] == ["sokb", "sok"]
    for nor, output, inputs in (("ngood", "good", ["bad", "sokb"]), ("ndone", "done", ["clr", "done_n"])):
        pulldowns = sorted(parts[f"x{nor}n{index}"][2] for index in (1, 2))
        assert pulldowns == inputs
        assert all(parts[f"x{nor}n{index}"][1] == output and parts[f"x{nor}n{index}"][3] == "VSS" for index in (1, 2))
        upper, lower = parts[f"x{nor}p1"], parts[f"x{nor}p2"]
        assert upper[3] == "VDDA" and upper[1] == lower[3] and lower[1] == output
        assert sorted((upper[2], lower[2])) == inputs
        assert nfet in parts[f"x{nor}n1"] and pfet in upper

    # done_n pulled to VDDA while clr is high
    assert parts["xiclrn"][1:3] == ["clrb", "clr"] and parts["xiclrp"][1:3] == ["clrb", "clr"]
    assert parts["xdnset"][1:4] == ["done_n", "clrb", "VDDA"] and pfet in parts["xdnset"]

    # no other driver on either node
    for output in ("good", "done"):
        drivers = [name for name, fields in parts.items() if fields[1] == output and fields[0].startswith("x")
                   and model_of(fields) in KIT]
        assert sorted(drivers) == sorted(f"x{'ngood' if output == 'good' else 'ndone'}{end}" for end in ("p2", "n1", "n2"))


def test_done_holds_on_the_follower(supervisor):
    # design review row 31: once done is high, a short NMOS on the follower's output holds done_n low
    parts = instances(supervisor)
    assert parts["xdlatch1"][1:4] == ["done_n", "done", "dlk"] and netlist.NFET in parts["xdlatch1"]
    assert parts["xdlatch2"][1:4] == ["dlk", "dsh", "VSS"] and netlist.NFET in parts["xdlatch2"]
    assert parts["xdetn"][1:4] == ["done_n", "dsh", "VSS"]
    assert float(parts["xdlatch2"][-1].split("=")[1]) < float(parts["xdetn"][-1].split("=")[1])
    assert "xdempty" not in parts


@pytest.mark.parametrize("form, name, ports", [("loop", "cusp_supervisor_loop", ["amp", "ampx"]),
                                               ("comparator", "cusp_supervisor_cmp", ["cin", "vref", "bad"]),
                                               ("offset", "cusp_supervisor_vos", ["nb", "nbx"])])
def test_study_forms_of_the_block(sizes, supervisor, form, name, ports):
    text = supervisor_netlist(sizes, form)
    found = subcircuits(text)
    assert found[name][0] == ["VDDA", "VSS", "rst_n"] + ports
    plain = {fields[0]: fields for fields in subcircuits(supervisor)["cusp_supervisor"][1]}
    changed = {fields[0]: fields for fields in found[name][1]}
    assert set(plain) == set(changed)
    differ = sorted(key for key in plain if plain[key] != changed[key])
    if form == "loop":
        assert differ == ["xref"] and changed["xref"][-3:] == ["amp", "ampx", "cusp_reference_loop"]
        assert "cusp_reference_loop" in found
    elif form == "offset":
        assert differ == ["xref"] and changed["xref"][-3:] == ["nb", "nbx", "cusp_reference_vos"]
    else:
        assert differ == ["xcpair"] and changed["xcpair"][3] == "cin" and plain["xcpair"][3] == "sel"
    with pytest.raises(SizesError, match="no form"):
        supervisor_netlist(sizes, "nokit")


def test_power_up_coupling(supervisor):
    parts = instances(supervisor)
    assert parts["xchold"][1:3] == ["hold", "VDDA"] and parts["xcpbo"][1:3] == ["pbo", "VDDA"]
    assert parts["xcpbo"][3].startswith("cusp_pcap") and parts["xchold"][3].startswith("cusp_pcap")


def test_missing_supervisor_size(sizes):
    changed = {**sizes, "divider": {key: value for key, value in sizes["divider"].items() if key != "upper_stripes"}}
    with pytest.raises(SizesError, match=r"^sizes have no divider\.upper_stripes$"):
        supervisor_netlist(changed)


def test_dump_wells_on_the_reservoir(supervisor):
    parts = instances(supervisor)
    assert parts["xresd"][1:5] == ["res", "res", "VDDA", "res"]
    assert [parts[f"xdump{index}"][1] for index in (1, 2, 3)] == ["hold", "clr", "kill"]
    assert all(parts[f"xdump{index}"][2:5] == ["VDDA", "res", "res"] for index in (1, 2, 3))
    assert parts["xkill"][1:4] == ["rst_n", "kill", "VSS"]
    assert parts["xbleed"][1:4] == ["kill", "VDDA", "VSS"]
