# ---------------------------------------------------------------------------
# test_line_charge.py  supply meters, line attribution and closure
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import gen_slice_bench as plans  # noqa: E402
import line_charge  # noqa: E402
import slice_runs  # noqa: E402

VDD    = 1.8
PERIOD = 10e-9
PFET   = "sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
NFET   = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"

# an inverter into 200 fF and a NOR2, whose series PMOS stack pulls z up, into 100 fF
CELLS = f"""
.subckt drivers a b y z vdd vss
xinv_p  y    a   vdd  vdd {PFET}
xinv_n  y    a   vss  vss {NFET}
cy      y    vss 200f
xnor_pa mid  b   vdd  vdd {PFET}  $ top of the stack
xnor_pb z    a   mid  vdd {PFET}
xnor_na z    a   vss  vss {NFET}
xnor_nb z    b   vss  vss {NFET}
cz      z    vss 100f
.ends drivers

.subckt top a b y z vdd_core vss
xdrivers a b y z vdd_core vss drivers
.ends top
"""


def definition(text):
    return next(iter(line_charge.parse(text).values()))


def meter(net, block="row_decoder", group="decoder"):
    return line_charge.Meter(f"i(v.xslice.{net})", group, block, net)


# ---------------------------------------------------------------------------
# attribution
# ---------------------------------------------------------------------------

def test_pull_up_goes_to_its_drain():
    cell = definition(f".subckt inv a y vdd vss\nxp y a vdd vdd {PFET}\nxn y a vss vss {NFET}\n.ends")
    assert line_charge.metered(cell, {})[1] == ["y"]


def test_series_stack_goes_to_its_output():
    cell = definition(CELLS.split(".subckt top")[0])
    body, nets = line_charge.metered(cell, {})
    assert nets == ["y", "z"]
    assert "xnor_pa mid b vdd_charge_z vdd_charge_z" in " ".join(body).replace("  ", " ")
    assert any(line.startswith("xnor_pb z a mid vdd_charge_z") for line in body)


def test_stack_stops_at_a_node_that_drives_a_gate():
    cell = definition(f".subckt gate a b y vdd vss\nxp1 mid a vdd vdd {PFET}\nxp2 y b mid vdd {PFET}\n"
                      f"xn y mid vss vss {NFET}\n.ends")
    assert line_charge.metered(cell, {})[1] == ["mid", "y"]


def test_lumped_load_goes_to_the_line_on_its_gate():
    cell = definition(f".subckt load line vdd vss\nxload vdd line vdd vdd {PFET} m=30\n.ends")
    assert line_charge.metered(cell, {})[1] == ["line"]


def test_follower_goes_to_its_source_and_a_capacitor_to_its_other_end():
    cell = definition(f".subckt follow g out vdd vss\nxup vdd g out vss {NFET}\ncw g vdd 2f\n.ends")
    assert line_charge.metered(cell, {})[1] == ["out", "g"]


def test_every_supply_terminal_moves_to_its_meter():
    cell = definition(CELLS.split(".subckt top")[0])
    body, _ = line_charge.metered(cell, {})
    devices = [line.split() for line in body if not line.startswith((".", line_charge.METER))]
    assert all("vdd" not in tokens[1:5] for tokens in devices)
    meters = [line.split() for line in body if line.startswith(line_charge.METER)]
    assert meters == [["vcharge_y", "vdd", "vdd_charge_y", "0"], ["vcharge_z", "vdd", "vdd_charge_z", "0"]]


def test_supply_on_another_port_fails():
    children = line_charge.parse(CELLS)
    parent = definition(".subckt wrong a b y z vdd vss\nxd a b y vdd vss vss drivers\n.ends")
    with pytest.raises(line_charge.ChargeError, match="port z"):
        line_charge.metered(parent, children)


@pytest.mark.parametrize("text", [".include other.spice\n", "r1 a b 1k\n", ".subckt a x vdd\n.param w=1\n.ends\n"])
def test_netlist_that_cannot_be_copied_fails(text):
    with pytest.raises(line_charge.ChargeError, match="cannot be"):
        line_charge.parse(text)


def test_instance_names_follow_the_hierarchy():
    definitions = line_charge.parse(CELLS)
    meters = line_charge.slice_meters(definitions, {"drivers": ["y", "z", "mid"]}, top="top", instance="xtop")
    assert [(m.vector, m.group, m.block, m.net) for m in meters] == [
        ("i(v.xtop.xdrivers.vcharge_y)", "core", "drivers", "y"),
        ("i(v.xtop.xdrivers.vcharge_z)", "core", "drivers", "z"),
        ("i(v.xtop.xdrivers.vcharge_mid)", "core", "drivers", "xdrivers.mid"),
    ]


def test_slice_copies_meter_every_supply_terminal(tmp_path):
    line_charge.copy_circuit(tmp_path, SCRIPTS.parent / "circuit" / "bitcell_array.spice")
    definitions = {}
    for path in (tmp_path / "circuit").glob("*.spice"):
        definitions.update(line_charge.parse(path.read_text()))
    for name, cell in definitions.items():
        for element in cell.elements:
            if "vdd" in element.nodes and not element.name.startswith(line_charge.METER):
                assert element.rest[0] in definitions, (name, element)
    meters = line_charge.copied_meters(tmp_path)
    assert {meter.group for meter in meters} == set(plans.GROUPS)
    assert len({meter.vector for meter in meters}) == len(meters)


def test_deck_includes_the_copies_from_any_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    line_charge.copy_circuit("run", SCRIPTS.parent / "circuit" / "bitcell_array.spice")
    plan = line_charge.pattern_plan()
    deck = line_charge.deck("run", slice_runs.corners()["tt"], 5, plan, line_charge.copied_meters("run"))
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include") and "circuit" in line]
    assert includes[-1] == str(tmp_path / "run" / "circuit" / line_charge.EXTRACTED)
    assert all(pathlib.Path(path).is_file() for path in includes)
    assert "$ROOT" not in deck
    assert [step["kind"] for step in plan].count("write") == 16
    sources = {line.split()[0]: line for line in deck.splitlines() if "_source 0 " in line}
    assert sources["vwen"].endswith(f"td={sum(plans.BRIDGE_PS)}p")
    assert sources["va0"].endswith(f"td={sum(plans.BRIDGE_PS)}p")
    assert "td=" not in sources["voen"] and "td=" not in sources["vclk"]


# ---------------------------------------------------------------------------
# grouping by net name
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, label", [
    ("wl_drive3", "wordlines"),
    ("xdecoder.xrow3.wl_b", "wl_b"),
    ("xdecoder.pc7", "predecode lines"),
    ("xmux.write3", "write selects"),
    ("write", "rest of row_decoder"),
    ("xdecoder.xrow3.wl_bar", "rest of row_decoder"),
    ("xdecoder.new_line", "rest of row_decoder"),
])
def test_grouping_by_net_name(net, label):
    assert line_charge.label_of(meter(net)) == label


def test_unknown_net_stays_in_its_block_rest():
    meters = [meter("wl_drive0"), meter("xdecoder.new_line"), meter("xtiming.other", "timing_control", "timing")]
    charges = {meters[0].vector: 4e-12, meters[1].vector: 1e-12, meters[2].vector: 2e-12}
    table = line_charge.charge_table(meters, charges, {"decoder": 5e-12, "timing": 2e-12}, 2)
    assert table.lines == [("wordlines", ["decoder"], 2e-12), ("rest of timing_control", ["timing"], 1e-12),
                           ("rest of row_decoder", ["decoder"], 0.5e-12)]


# ---------------------------------------------------------------------------
# closure
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("supply", [1.03e-12, 0.97e-12])
def test_closure_failure_raises(supply):
    meters = [meter("wl_drive0"), meter("pre_b", "precharge", "array")]
    charges = {meters[0].vector: 1e-12, meters[1].vector: 1e-12}
    with pytest.raises(line_charge.ChargeError, match="array meters carry 1.0000 pC"):
        line_charge.charge_table(meters, charges, {"decoder": 1e-12, "array": supply}, 1)


def test_closure_within_one_percent_passes():
    meters = [meter("wl_drive0")]
    table = line_charge.charge_table(meters, {meters[0].vector: 1e-12}, {"decoder": 1.009e-12}, 1)
    assert table.groups == {"decoder": (1e-12, 1.009e-12)}


def test_meter_on_a_group_without_supply_fails():
    meters = [meter("wl_drive0")]
    with pytest.raises(line_charge.ChargeError, match="no supply"):
        line_charge.charge_table(meters, {meters[0].vector: 1e-12}, {"array": 1e-12}, 1)


def test_group_without_meters_fails():
    meters = [meter("wl_drive0")]
    with pytest.raises(line_charge.ChargeError, match="the array meters carry 0.0000 pC"):
        line_charge.charge_table(meters, {meters[0].vector: 1e-12}, {"decoder": 1e-12, "array": 1e-12}, 1)


# ---------------------------------------------------------------------------
# integration of the meter file
# ---------------------------------------------------------------------------

def write_columns(path, names, rows):
    path.write_text(" ".join(["time", *names]) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n"
                                                               for row in rows))


def test_integral_of_a_known_pulse(tmp_path):
    # 1 mA from 2 to 4 ns, with 0.1 ns edges, and -1 mA on the second column
    rows = [(0, 0, 0), (2e-9, 0, 0), (2.1e-9, 1e-3, -1e-3), (3.9e-9, 1e-3, -1e-3), (4e-9, 0, 0), (6e-9, 0, 0)]
    write_columns(tmp_path / "meters.txt", ["i(a)", "i(b)"], rows)
    whole = line_charge.integrate_columns(tmp_path / "meters.txt", ["i(a)", "i(b)"], 1e-9, 5e-9)
    assert whole["i(a)"] == pytest.approx(1.9e-12)
    assert whole["i(b)"] == pytest.approx(-1.9e-12)
    half = line_charge.integrate_columns(tmp_path / "meters.txt", ["i(a)"], 3e-9, 5e-9)
    assert half["i(a)"] == pytest.approx(0.95e-12)


def test_missing_column_fails(tmp_path):
    write_columns(tmp_path / "meters.txt", ["i(a)"], [(0, 0), (1e-9, 0)])
    with pytest.raises(line_charge.ChargeError, match=r"no column i\(b\)"):
        line_charge.integrate_columns(tmp_path / "meters.txt", ["i(a)", "i(b)"], 0, 1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(line_charge.ChargeError, match="meters.txt is missing"):
        line_charge.integrate_columns(tmp_path / "meters.txt", ["i(a)"], 0, 1e-9)


@pytest.mark.parametrize("text, message", [
    ("time i(a)\n0 0\n1e-9 x\n", "not a number"),
    ("time i(a)\n0 0\n1e-9\n", "has 1 fields"),
    ("time i(a)\n0 0\n2e-9 1\n1e-9 1\n", "back in time"),
    ("i(a)\n0\n", "header"),
    ("time i(a)\n0 0\n0.5e-9 0\n", "does not cover"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "meters.txt").write_text(text)
    with pytest.raises(line_charge.ChargeError, match=message):
        line_charge.integrate_columns(tmp_path / "meters.txt", ["i(a)"], 0, 1e-9)


def test_report_without_a_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "line_charge.py"), "--report", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "holds no metered netlist" in result.stderr


# ---------------------------------------------------------------------------
# a metered run with a known answer
# ---------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_metered_drivers_carry_c_times_vdd(tmp_path):
    """Each rising output takes C VDD from its own meter, and the meters close against the supply."""
    netlist = line_charge.metered_netlist(CELLS, {})
    (tmp_path / "cells.spice").write_text(netlist)
    definitions = line_charge.parse(netlist)
    nets = {name: [e.name[len(line_charge.METER):] for e in cell.elements if e.name.startswith(line_charge.METER)]
            for name, cell in definitions.items()}
    meters = line_charge.slice_meters(definitions, nets, top="top", instance="xtop")
    vectors = [meter.vector for meter in meters]
    corner = slice_runs.corners()["tt"]
    deck = ["metered drivers", *slice_runs.model_header(corner), ".include cells.spice",
            "vdd_core vdd_core 0 {vdd}",
            "va a 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)",
            "vb b 0 0",
            "xtop a b y z vdd_core 0 top",
            ".save i(vdd_core) " + " ".join(vectors),
            ".tran 10p 52n",
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            "wrdata meters.txt i(vdd_core) " + " ".join(vectors), ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(slice_runs.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    start, stop, cycles = 1e-9, 51e-9, 5
    charges = line_charge.integrate_columns(tmp_path / "meters.txt", ["i(vdd_core)", *vectors], start, stop)
    supply = -charges.pop("i(vdd_core)")
    table = line_charge.charge_table(meters, charges, {"core": supply}, cycles)
    by_net = {meter.net: charges[meter.vector] / cycles for meter in meters}
    assert by_net["y"] == pytest.approx(200e-15 * VDD, rel=0.05)
    assert by_net["z"] == pytest.approx(100e-15 * VDD, rel=0.08)
    assert [label for label, _, _ in table.lines] == ["rest of drivers"]
    assert table.groups["core"][0] == pytest.approx(supply / cycles, rel=1e-3)
