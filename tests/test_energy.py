# ----------------------------------------------------------------------------
# test_energy.py  split netlist and block energies of the power workload
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402
import readout  # noqa: E402
import stimulus  # noqa: E402

PERIOD = stimulus.PERIODS["alternating"]
VDD = 1.2
VDDP = 1.15
DRAWN = 8e-9


# ----------------------------------------------------------------------------
# Split netlist
# ----------------------------------------------------------------------------
def split_text():
    return "\n".join(energy.split_netlist())


def test_every_leaf_sits_on_its_rail():
    found = energy.subcircuits(split_text())
    for name, body in found.items():
        for line in body[1:-1]:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            cell = words[-1].lower()
            if cell in energy.RAILS:
                assert not any(word.upper() in ("VDD", "VDDP") for word in words[1:-1]), line
                assert set(energy.RAILS[cell].values()) & set(words), line


def test_top_feeds_each_rail_from_its_supply():
    top = energy.subcircuits(split_text())["toksum"]
    sources = {words[0]: words[1:] for words in (line.split() for line in top) if words[0].startswith("v")}
    assert sources["vvdd_header"] == ["VDD", "vdd_header", "0"]
    # the header's output runs from the header into VDDP
    assert sources["vvddp_header"] == ["vddp_header", "VDDP", "0"]
    assert sources["vvddp_sense"] == ["VDDP", "vddp_sense", "0"]
    assert sources["vvdd_array"] == ["VDD", "vdd_array", "0"]
    assert len(sources) == len(energy.rails())
    header = next(line for line in top if line.split()[-1] == "header")
    assert header.split()[1:-1] == ["SLEEP", "vddp_header", "CLAMP", "QCLAMP", "vdd_header", "VSS"]


def test_ports_of_a_split_level_match_its_instances():
    found = energy.subcircuits(split_text())
    for line in found["toksum"]:
        words = line.split()
        if words[-1].endswith("_split"):
            ports = found[words[-1]][0].split()[2:]
            assert len(words) - 2 == len(ports), words[0]
            for node, port in zip(words[1:-1], ports):
                if port.startswith("vdd"):
                    assert node == port


def test_sixteen_columns_on_the_split_column():
    top = energy.subcircuits(split_text())["toksum"]
    assert sum(line.split()[-1] == "column_split" for line in top) == 16


def test_cell_without_a_rail_fails():
    lines = [".subckt column A VDDP VSS", "xnew A VDDP VSS mystery_cell", ".ends"]
    with pytest.raises(energy.EnergyError):
        energy.split_level(lines, {})


def test_device_on_a_supply_fails():
    lines = [".subckt column A VDDP VSS", "cdecap VDDP VSS 1p", ".ends"]
    with pytest.raises(energy.EnergyError):
        energy.split_level(lines, {})


def test_pin_without_a_rail_fails():
    # A sense amplifier given a VDD pin would draw from a rail nobody reads.
    lines = [".subckt column A VDD VDDP VSS", "xsense A VDD VDDP VSS sense_amp", ".ends"]
    with pytest.raises(energy.EnergyError):
        energy.split_level(lines, {})


def test_unended_subcircuit_fails():
    with pytest.raises(energy.EnergyError):
        energy.subcircuits(".subckt column A\nr1 A 0 1\n")


def test_deck_writes_every_rail():
    lines = energy.deck(pathlib.Path("/run/split.spice"))
    text = "\n".join(lines)
    assert ".include /run/split.spice" in lines
    written = next(line for line in lines if line.startswith(f"wrdata {energy.TABLE}")).split()[2:]
    for rail in energy.rails():
        assert f"v_{rail}" in written and f"i_{rail}" in written
        assert f"let i_{rail} = i(v.xdut.v{rail})" in lines
    assert re.search(r"(?m)^\.save .*i\(v\.xdut\.vvddp_sense\)", text)
    assert lines.index(next(line for line in lines if line.startswith(".save v(clk) v(xdut.vdd"))) \
        < lines.index(next(line for line in lines if line.startswith(".tran ")))


# ----------------------------------------------------------------------------
# Energies
# ----------------------------------------------------------------------------
def test_integral_known_answer():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 2.0, 2.0, 0.0]
    assert energy.integral(time, values, 0.0, 3e-9) == pytest.approx(4e-9)
    # a window that cuts the samples
    assert energy.integral(time, values, 0.5e-9, 1.5e-9) == pytest.approx(1.75e-9)


def test_integral_outside_the_table_fails():
    with pytest.raises(energy.EnergyError):
        energy.integral([0.0, 1e-9], [1.0, 1.0], 0.0, 2e-9)


def workload_table(draw):
    """A table over the power workload; draw(rail, op) is the rail's current in each access cycle.

    Every cycle draws only over its middle DRAWN seconds, so that no step
    falls on a window's edge, and a cycle that is no access draws 5 mA.
    """
    cycles = stimulus.alternating()
    stop = stimulus.edge_time(len(cycles), PERIOD)
    step = 0.1e-9
    count = round(stop / step) + 1
    table = {"time": [index * step for index in range(count)], "clk": [0.0] * count}
    for rail in energy.rails():
        level = VDDP if rail.startswith("vddp_") else VDD
        table[f"v_{rail}"] = [level] * count
        currents = []
        for moment in table["time"]:
            index = min(int((moment - stimulus.FIRST_EDGE) // PERIOD), len(cycles) - 1)
            op = cycles[index].op if moment >= stimulus.FIRST_EDGE else "sleep"
            offset = moment - stimulus.FIRST_EDGE - index * PERIOD
            if not (PERIOD - DRAWN) / 2 <= offset <= (PERIOD + DRAWN) / 2:
                currents.append(0.0)
            else:
                currents.append(draw(rail, op) if op in ("write", "read") else 5e-3)
        table[f"i_{rail}"] = currents
    return table, cycles


def test_energies_known_answer():
    # 1 mA on the sense rail in reads and 3 mA in writes, 2 mA on the array
    # in writes alone; the header hands on 10 mA and draws 10.5 mA.
    def draw(rail, op):
        return {("vddp_sense", "read"): 1e-3, ("vddp_sense", "write"): 3e-3,
                ("vdd_array", "write"): 2e-3, ("vdd_header", "read"): 10.5e-3, ("vdd_header", "write"): 10.5e-3,
                ("vddp_header", "read"): 10e-3, ("vddp_header", "write"): 10e-3}.get((rail, op), 0.0)
    table, cycles = workload_table(draw)
    result = energy.energies(table, cycles, PERIOD)
    assert result["sense", "read"] == pytest.approx(1e-3 * VDDP * DRAWN * 1e12, rel=0.02)
    assert result["sense", "write"] == pytest.approx(3e-3 * VDDP * DRAWN * 1e12, rel=0.02)
    assert result["array", "write"] == pytest.approx(2e-3 * VDD * DRAWN * 1e12, rel=0.02)
    assert result["array", "read"] == pytest.approx(0.0, abs=0.05)
    assert result["header", "read"] == pytest.approx((10.5e-3 * VDD - 10e-3 * VDDP) * DRAWN * 1e12, rel=0.02)
    assert result["timer", "read"] == pytest.approx(0.0, abs=0.05)


def test_idle_and_sleep_cycles_lie_outside_the_window():
    # Every rail draws 5 mA outside the access cycles and nothing inside.
    table, cycles = workload_table(lambda rail, op: 0.0)
    result = energy.energies(table, cycles, PERIOD)
    assert all(value == pytest.approx(0.0, abs=0.05) for value in result.values())


def test_missing_rail_fails():
    table, cycles = workload_table(lambda rail, op: 1e-3)
    del table["i_vddp_rows"]
    with pytest.raises(readout.ReadoutError):
        energy.energies(table, cycles, PERIOD)


def test_workload_without_a_read_fails():
    table, cycles = workload_table(lambda rail, op: 1e-3)
    cycles = [stimulus.Cycle("write") if cycle.op == "read" else cycle for cycle in cycles]
    with pytest.raises(energy.EnergyError):
        energy.energies(table, cycles, PERIOD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / energy.TABLE
    path.write_text("time clk v_vdd_array i_vdd_array\n0 0 1.2 0\n1e-9 0 1.2 x\n2e-9 0 1.2 0\n")
    with pytest.raises(readout.ReadoutError):
        readout.load(path)


# ----------------------------------------------------------------------------
# Extracted column
# ----------------------------------------------------------------------------
def test_extracted_variant_keeps_the_column_whole():
    found = energy.subcircuits("\n".join(energy.split_netlist("extracted")))
    assert "column_split" not in found and "column" not in found
    columns = [line.split() for line in found["toksum"] if line.split()[-1] == "column"]
    assert len(columns) == 16
    assert all(words[-4:-1] == ["vdd_columns", "vddp_columns", "VSS"] for words in columns)
    assert "vvddp_columns" in {line.split()[0] for line in found["toksum"]}


def test_extracted_deck_keeps_the_flat_preset():
    lines = energy.deck(pathlib.Path("/run/split.spice"), "extracted")
    assert ".ic v(xdut.xcol0.xcell0_q)={vdd} v(xdut.xcol0.xcell0_qb)=0" in lines
    schematic = energy.deck(pathlib.Path("/run/split.spice"), "schematic")
    assert ".ic v(xdut.xcol0.xcell0.q)={vdd} v(xdut.xcol0.xcell0.qb)=0" in schematic


def test_unknown_variant_fails():
    with pytest.raises(energy.EnergyError):
        energy.blocks("layout")


def test_write_gives_both_benches(tmp_path):
    energy.write(tmp_path)
    config = (tmp_path / "energy.toml").read_text()
    assert config.startswith('include = "signoff/toksum.toml"')
    for variant in energy.VARIANTS:
        assert f'name    = "energy_{variant}"' in config
        assert f"python3 benches/energy.py read {variant}" in config
        assert (tmp_path / f"energy_{variant}.sp").is_file()
