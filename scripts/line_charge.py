#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# line_charge.py  slice charge per cycle, line by line
# ---------------------------------------------------------------------------
"""Meter every device on each block supply, run the slice pattern and split its charge by line."""

import argparse
import collections
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_slice_bench as bench  # noqa: E402
import slice_checks  # noqa: E402
import slice_runs  # noqa: E402

ROOT       = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT    = ROOT / "circuit"
SUPPLY     = "vdd"
METER      = "vcharge_"
METER_NODE = "vdd_charge_"
TOP        = "xslice"
CLOSURE    = 0.01      # meters against the block supplies, relative
PC         = 1e-12


class ChargeError(Exception):
    """A netlist, run or file from which the line charges cannot be taken."""


# ---------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------

Element    = collections.namedtuple("Element", "name nodes rest")
Definition = collections.namedtuple("Definition", "name ports elements")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ChargeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_element(line):
    """Name, nodes and the rest (model and parameters) of one element line."""
    tokens = line.split()
    name = tokens[0]
    if name[0] == "x":
        models = [index for index, token in enumerate(tokens) if "=" not in token and "{" not in token]
        model = models[-1]
        if model < 2:
            raise ChargeError(f"{name} has no nodes")
        return Element(name, tokens[1:model], tokens[model:])
    if name[0] in "crlv":
        if len(tokens) < 4:
            raise ChargeError(f"{name} has fewer than two nodes and a value")
        return Element(name, tokens[1:3], tokens[3:])
    if name[0] == "m":
        return Element(name, tokens[1:5], tokens[5:])
    raise ChargeError(f"{name}: an element of this kind cannot be metered")


def parse(text):
    """The subcircuit definitions of a netlist, by name."""
    definitions = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise ChargeError(f".subckt {tokens[1]} opens inside {current.name}")
            current = Definition(tokens[1], tokens[2:], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise ChargeError(".ends without .subckt")
            definitions[current.name] = current
            current = None
        elif current is None:
            raise ChargeError(f"{tokens[0]} outside a subcircuit cannot be copied with the meters")
        elif line.startswith("."):
            raise ChargeError(f"{current.name}: {tokens[0]} inside a subcircuit cannot be metered")
        else:
            current.elements.append(split_element(line))
    if current is not None:
        raise ChargeError(f".subckt {current.name} has no .ends")
    return definitions


def is_transistor(element):
    return element.name[0] == "m" or (element.name[0] == "x" and len(element.nodes) == 4
                                      and element.rest[0].startswith("sky130_fd_pr__") and "fet" in element.rest[0])


# ---------------------------------------------------------------------------
# attribution of a supply terminal to a line
# ---------------------------------------------------------------------------

def stack_output(definition, net, came_from):
    """Follow an internal node of a series stack to the stack's output.

    A node is internal when it is not a port, drives no gate and joins exactly
    two transistor channels and nothing else.
    """
    seen = {net}
    while net not in definition.ports:
        channels, other = [], False
        for element in definition.elements:
            if not is_transistor(element):
                other = other or net in element.nodes
                continue
            drain, gate, source, _ = element.nodes
            other = other or gate == net
            channels += [(element, side) for side, node in (("d", drain), ("s", source)) if node == net]
        onward = [(element, side) for element, side in channels if element.name != came_from]
        if other or len(channels) != 2 or len(onward) != 1:
            return net
        element, side = onward[0]
        following = element.nodes[2] if side == "d" else element.nodes[0]
        if following == SUPPLY or following in seen:
            return net
        came_from, net = element.name, following
        seen.add(net)
    return net


def line_of(definition, element):
    """The net whose charge flows through an element's supply terminals."""
    if is_transistor(element):
        drain, gate, source, _ = element.nodes
        channel = [node for node in (drain, source) if node != SUPPLY]
        return stack_output(definition, channel[0], element.name) if channel else gate
    others = [node for node in element.nodes if node != SUPPLY]
    return others[0] if others else SUPPLY


def metered(definition, children):
    """A definition's netlist with a zero-volt source between its supply port and each line's devices.

    Returns the netlist lines and the local net of each meter. children maps the
    definitions that may be instantiated here, to check where the supply goes.
    """
    if SUPPLY not in definition.ports:
        return None, []
    lines = [f".subckt {definition.name} {' '.join(definition.ports)}"]
    nets = []
    taken = {node for element in definition.elements for node in element.nodes}
    for element in definition.elements:
        if SUPPLY not in element.nodes:
            lines.append(" ".join([element.name, *element.nodes, *element.rest]))
            continue
        model = element.rest[0] if element.rest else ""
        if element.name[0] == "x" and model in children:
            ports = children[model].ports
            wrong = [port for port, node in zip(ports, element.nodes) if node == SUPPLY and port != SUPPLY]
            if wrong:
                raise ChargeError(f"{definition.name}: {element.name} takes the supply on its port {wrong[0]},"
                                  f" so its devices cannot be metered")
            lines.append(" ".join([element.name, *element.nodes, *element.rest]))
            continue
        if element.name[0] == "v":
            raise ChargeError(f"{definition.name}: the source {element.name} sits on the supply")
        net = line_of(definition, element)
        node = METER_NODE + net
        if node in taken:
            raise ChargeError(f"{definition.name}: the net {node} already exists")
        if net not in nets:
            nets.append(net)
        lines.append(" ".join([element.name, *[node if n == SUPPLY else n for n in element.nodes], *element.rest]))
    lines += [f"{METER}{net} {SUPPLY} {METER_NODE}{net} 0" for net in nets]
    lines.append(f".ends {definition.name}")
    return lines, nets


def metered_netlist(text, children):
    """A whole netlist with every definition that has a supply port metered."""
    lines = []
    for definition in parse(text).values():
        body, _ = metered(definition, children)
        if body is None:
            body = [f".subckt {definition.name} {' '.join(definition.ports)}"]
            body += [" ".join([element.name, *element.nodes, *element.rest]) for element in definition.elements]
            body.append(f".ends {definition.name}")
        lines += body + [""]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# meters of the slice, by instance
# ---------------------------------------------------------------------------

Meter = collections.namedtuple("Meter", "vector group block net")


def slice_meters(definitions, meters, top="slice", instance=TOP):
    """Every meter under the slice with its supply group, its block and its line named at the highest level.

    A line inside a block is named by its instance path below the slice, as
    xdecoder.xrow3.wl_b; a line that reaches the slice keeps the slice's name.
    """
    if top not in definitions:
        raise ChargeError(f"no definition of {top}")
    found = []

    def walk(name, path, names, group, block):
        definition = definitions[name]
        prefix = ".".join(path[1:])
        resolve = lambda net: names.get(net, f"{prefix}.{net}" if prefix else net)  # noqa: E731
        vector_path = ".".join(path)
        for net in meters.get(name, []):
            found.append(Meter(f"i(v.{vector_path}.{METER}{net})", group, block, resolve(net)))
        for element in definition.elements:
            model = element.rest[0] if element.rest else ""
            if element.name[0] != "x" or model not in definitions:
                continue
            child = definitions[model]
            if len(child.ports) != len(element.nodes):
                raise ChargeError(f"{name}: {element.name} gives {len(element.nodes)} nodes to"
                                  f" {model}, which has {len(child.ports)} ports")
            child_names = {port: resolve(node) for port, node in zip(child.ports, element.nodes)}
            child_group, child_block = group, block
            if len(path) == 1:
                supply = child_names.get(SUPPLY, "")
                child_group = supply[len(SUPPLY) + 1:] if supply.startswith(SUPPLY + "_") else supply
                child_block = model
            walk(model, path + [element.name], child_names, child_group, child_block)

    walk(top, [instance], {port: port for port in definitions[top].ports}, None, top)
    return found


# ---------------------------------------------------------------------------
# lines, grouped by net name
# ---------------------------------------------------------------------------

# Each label takes the nets that its pattern matches in full; the first match wins.
LINES = [
    ("wordlines",                      r"wl_drive\d+|wl\d+"),
    ("bitline restore",                r"blb?(_array|_write)?\d+|sense_[pn]\d+|xcolload\d+\.blb?_\d+"),
    ("pre_b",                          r"pre_b|xprecharge\.pre_(\d+|far)"),
    ("predecode lines",                r"xdecoder\.p[abc]\d+"),
    ("wl_enable_b",                    r"wl_enable_b"),
    ("stop_b",                         r"stop_b"),
    ("write selects",                  r"xmux\.(write\d+|xselect\d+\.write_near)"),
    ("pd_enable",                      r"pd_enable"),
    ("wle_local and its group gate",   r"xdecoder\.wle_(local|b)"),
    ("write_pulse",                    r"write_pulse"),
    ("wl_b",                           r"xdecoder\.xrow\d+\.wl_b"),
    ("write select gates and wenable", r"xmux\.(xselect\d+\.write_b|wenable|wenable_b)"),
    ("read selects",                   r"xmux\.(read\d+|xselect\d+\.read_near)"),
    ("local SAE",                      r"sae|xtrim\.sae_l\d+"),
    ("write timer",                    r"xtiming\.(wtimer|wt_foot|wdone)"),
    ("register clocks",                r"xinput\.reg_clk[np]"),
    ("global SAE",                     r"xtrim\.(sae_global_b|sae_g\d+|sae_far_b)"),
    ("replica bitline",                r"xreplica\.rbl"),
]


def label_of(meter, lines=LINES):
    for label, pattern in lines:
        if re.fullmatch(pattern, meter.net):
            return label
    return f"rest of {meter.block}"


# ---------------------------------------------------------------------------
# charge from the run's files
# ---------------------------------------------------------------------------

def integrate_columns(path, wanted, start, stop):
    """Trapezoid integral of each wanted column of a wrdata file over (start, stop), read line by line."""
    path = pathlib.Path(path)
    try:
        handle = path.open(encoding="ascii")
    except FileNotFoundError:
        raise ChargeError(f"{path.name} is missing") from None
    with handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise ChargeError(f"{path.name} does not start with a header of vector names")
        index = {name: position for position, name in enumerate(names)}
        missing = [name for name in wanted if name not in index]
        if missing:
            raise ChargeError(f"{path.name} has no column {missing[0]}"
                              + (f" nor {len(missing) - 1} others" if len(missing) > 1 else ""))
        columns = [index[name] for name in wanted]
        totals = [0.0] * len(wanted)
        previous = None
        first = last = None
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise ChargeError(f"{path.name} line {number} has {len(fields)} fields, not {len(names)}")
            try:
                time = float(fields[0])
                row = [float(fields[column]) for column in columns]
            except ValueError:
                raise ChargeError(f"{path.name} line {number} holds a field that is not a number") from None
            first = time if first is None else first
            if previous is not None:
                t0, values0 = previous
                if time < t0:
                    raise ChargeError(f"{path.name} line {number} goes back in time")
                low, high = max(t0, start), min(time, stop)
                if high > low:
                    span = time - t0
                    for k, (v0, v1) in enumerate(zip(values0, row)):
                        a = v0 + (v1 - v0) * (low - t0) / span
                        b = v0 + (v1 - v0) * (high - t0) / span
                        totals[k] += (a + b) / 2 * (high - low)
            previous = (time, row)
            last = time
    if first is None or first > start + 1e-15 or last < stop - 1e-15:
        raise ChargeError(f"{path.name} does not cover the window {start / 1e-9:.3f} to {stop / 1e-9:.3f} ns")
    return dict(zip(wanted, totals))


Table = collections.namedtuple("Table", "cycles lines groups nets")


def charge_table(meters, charges, supplies, cycles, closure=CLOSURE):
    """Charge per cycle by line and by group, after the meters close against the supplies.

    charges maps each meter's vector to its charge over the window, supplies
    each group to its supply's charge over the window (sourced charge positive).
    """
    lines = collections.defaultdict(lambda: [0.0, set()])
    nets = collections.defaultdict(float)
    groups = {group: [0.0, supply] for group, supply in supplies.items()}
    for meter in meters:
        if meter.group not in groups:
            raise ChargeError(f"{meter.vector} draws on {meter.group}, which has no supply in the run")
        if meter.vector not in charges:
            raise ChargeError(f"no charge for {meter.vector}")
        charge = charges[meter.vector]
        entry = lines[label_of(meter)]
        entry[0] += charge
        nets[(label_of(meter), meter.net, meter.group)] += charge
        entry[1].add(meter.group)
        groups[meter.group][0] += charge
    for group, (metered_charge, supply) in groups.items():
        if abs(metered_charge - supply) > closure * abs(supply):
            raise ChargeError(f"the {group} meters carry {metered_charge / cycles / PC:.4f} pC a cycle against"
                              f" {supply / cycles / PC:.4f} pC from vdd_{group}, more than {closure:.0%} apart;"
                              " a device on the supply is not metered")
    ordered = sorted(lines.items(), key=lambda item: -item[1][0])
    rank = {label: index for index, (label, _) in enumerate(ordered)}
    by_net = sorted(nets.items(), key=lambda item: (rank[item[0][0]], -item[1], item[0][1]))
    return Table(cycles, [(label, sorted(used), charge / cycles) for label, (charge, used) in ordered],
                 {group: (charge / cycles, supply / cycles) for group, (charge, supply) in groups.items()},
                 [(label, net, group, charge / cycles) for (label, net, group), charge in by_net])


def format_table(table):
    period = bench.PERIOD_NS * 1e-9
    rows = [f"{'line':<34s} {'supply':<14s} {'pC a cycle':>10s} {'mA':>8s}"]
    for label, used, charge in table.lines:
        rows.append(f"{label:<34s} {','.join(used):<14s} {charge / PC:10.3f} {charge / period * 1e3:8.4f}")
    metered_total = sum(charge for _, _, charge in table.lines)
    rows.append(f"{'metered total':<34s} {'':<14s} {metered_total / PC:10.3f} {metered_total / period * 1e3:8.4f}")
    rows.append("")
    rows.append(f"{'group':<14s} {'meters pC':>10s} {'supply pC':>10s} {'supply mA':>10s}")
    for group, (charge, supply) in table.groups.items():
        rows.append(f"{group:<14s} {charge / PC:10.4f} {supply / PC:10.4f} {supply / period * 1e3:10.4f}")
    supply_total = sum(supply for _, supply in table.groups.values())
    rows.append(f"{'total':<14s} {metered_total / PC:10.4f} {supply_total / PC:10.4f}"
                f" {supply_total / period * 1e3:10.4f}")
    rows.append("")
    rows.append(f"{'line':<34s} {'net':<34s} {'supply':<8s} {'pC a cycle':>10s}")
    for label, net, group, charge in table.nets:
        rows.append(f"{label:<34s} {net:<34s} {group:<8s} {charge / PC:10.4f}")
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------------------
# deck and run
# ---------------------------------------------------------------------------

EXTRACTED = "bitcell_array_extracted.spice"


def pattern_plan():
    """A deselected cycle, then the slice plan from the read-back of words P and R to its end."""
    full = bench.slice_plan(True)
    first = min(index for index, step in enumerate(full) if step["kind"] == "read")
    return [bench.step("deselect", cen=1)] + full[first:]


def copy_circuit(folder, array):
    """Metered copies of the block files and of the array's extraction in folder/circuit."""
    target = pathlib.Path(folder) / "circuit"
    array = pathlib.Path(array)
    if not array.is_file():
        raise ChargeError(f"{array} is missing; run make extract")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    sources = [path for path in sorted(CIRCUIT.glob("*.spice")) if path.name != "bitcell_array.spice"]
    texts = {path.name: path.read_text(encoding="ascii") for path in sources}
    texts[EXTRACTED] = array.read_text(encoding="ascii")
    children = {}
    for text in texts.values():
        children.update(parse(text))
    for name, text in texts.items():
        (target / name).write_text(metered_netlist(text, children), encoding="ascii")
    return target


def copied_meters(folder):
    """The meters of a run folder's metered copies, read back from their zero-volt sources."""
    circuit = pathlib.Path(folder) / "circuit"
    paths = sorted(circuit.glob("*.spice"))
    if not paths:
        raise ChargeError(f"{circuit} holds no metered netlist")
    definitions = {}
    for path in paths:
        definitions.update(parse(path.read_text(encoding="ascii")))
    nets = {name: [element.name[len(METER):] for element in definition.elements if element.name.startswith(METER)]
            for name, definition in definitions.items()}
    return slice_meters(definitions, nets)


def deck(folder, corner, code, plan, meters):
    """The slice pattern at a fixed trim code on the metered copies, in plain ngspice."""
    levels = dict(bench.STATIC_DEFAULT, trim0=code & 1, trim1=(code >> 1) & 1, trim2=(code >> 2) & 1)
    lines = []
    bench.common_head(f"Figtide slice: charge by line over the pattern at trim code {code}", lines)
    pins = []
    bench.pin_sources(plan, pins, ["oen"] + bench.HOST_PINS)
    lines += [late(line) for line in pins]
    bench.static_pins(lines, levels)
    bench.slice_instance(lines, {name: name for name in bench.HOST_PINS + list(levels)})
    bench.initial_conditions(lines, bench.cell_background)
    waves = list(dict.fromkeys(wave_names().values()))
    meter_vectors = [meter.vector for meter in meters]
    lines.append("* save only what is measured")
    lines += bench.grouped(".save ", waves + meter_vectors)
    lines += ["", "* KLU did not find the operating point with the meters in place (gmin stepping",
              "* ran on for minutes); the default solver finds it at once.",
              f".tran 0.2n {bench.end_ns(plan):.1f}n", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=7", "run",
              "wrdata waves.txt " + " ".join(waves),
              "wrdata meters.txt " + " ".join(meter_vectors),
              ".endc", "", ".end"]
    text = "\n".join(lines) + "\n"

    circuit = pathlib.Path(folder).resolve() / "circuit"
    title, body = text.split("\n", 1)
    if bench.ARRAY_INCLUDE not in body:
        raise ChargeError("the deck does not include the array, so the extraction cannot take its place")
    body = body.replace(bench.ARRAY_INCLUDE, f".include {circuit / EXTRACTED}")
    body = body.replace(".include $ROOT/circuit/slice.spice", "")
    blocks = [f".include {path}" for path in sorted(circuit.glob("*.spice")) if path.name != EXTRACTED]
    blocks = [line for line in blocks if not line.endswith("slice.spice")] + [f".include {circuit / 'slice.spice'}"]
    head = "\n".join(slice_runs.model_header(corner) + blocks)
    return f"{title}\n{head}\n{body}"


# In the slice the controller's outputs reach the slice through its bridges, well after the
# falling clock edge. Driven at the edge itself, read and write changed while pd_enable was
# still high and pulsed the selects in every cycle that follows an access of the other kind.
CONTROLLER_DELAY_PS = sum(bench.BRIDGE_PS)


def late(line):
    """A controller-side pin source delayed as the controller's bridges delay it."""
    fields = line.split()
    if fields and fields[0][1:] in bench.HOST_PINS and "pwl(" in line:
        return f"{line} td={CONTROLLER_DELAY_PS}p"
    return line


def wave_names():
    names = bench.waves("read")
    names.update({f"supply_{group}": f"i(vdd_{group})" for group in bench.GROUPS})
    return names


def run(folder, corner, code, array=slice_runs.EXTRACTED_ARRAY):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("waves.txt", "meters.txt", "line_charge.txt"):
        (folder / stale).unlink(missing_ok=True)
    plan = pattern_plan()
    copy_circuit(folder, array)
    meters = copied_meters(folder)
    (folder / ".spiceinit").write_text(slice_runs.SPICEINIT)
    (folder / "run.sp").write_text(deck(folder, corner, code, plan, meters), encoding="ascii")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT)))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode < 0:
        raise ChargeError(f"ngspice was killed by signal {-result.returncode}, see {folder / 'run.log'}")
    if result.returncode != 0:
        raise ChargeError(f"ngspice failed, see {folder / 'run.log'}")
    return report(folder, plan, meters)


def report(folder, plan, meters):
    """The line table of one run folder, after its pattern was taken as planned and its meters closed."""
    folder = pathlib.Path(folder)
    try:
        waves = slice_checks.read_waves(folder / "waves.txt")
        taken = slice_checks.Run("read", waves, plan)
        taken.names = wave_names()
        start, stop = slice_checks.pattern_window(taken)
        wrong = slice_checks.errors(taken)
        if wrong:
            raise ChargeError(f"the pattern read {wrong} wrong bits, so its charge is not the slice's")
        supplies = {group: -slice_checks.mean(waves, taken.signal(f"supply_{group}"), start, stop) * (stop - start)
                    for group in bench.GROUPS}
    except slice_checks.CheckError as error:
        raise ChargeError(str(error)) from None
    charges = integrate_columns(folder / "meters.txt", [meter.vector for meter in meters], start, stop)
    cycles = round((stop - start) / (bench.PERIOD_NS * 1e-9))
    return charge_table(meters, charges, supplies, cycles)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "line_charge"), help="run folder")
    parser.add_argument("--corner", default="tt", help="corner of the locked limits")
    parser.add_argument("--code", type=int, choices=range(8), default=5, help="trim code, held")
    parser.add_argument("--report", action="store_true", help="read the run folder again without a run")
    args = parser.parse_args(argv)
    try:
        if args.report:
            table = report(args.dir, pattern_plan(), copied_meters(args.dir))
        else:
            corners = slice_runs.corners()
            if args.corner not in corners:
                raise ChargeError(f"no corner {args.corner} in the locked limits")
            table = run(args.dir, corners[args.corner], args.code)
    except (ChargeError, slice_runs.RunError) as error:
        print(f"line_charge: {error}", file=sys.stderr)
        return 1
    text = format_table(table)
    (pathlib.Path(args.dir) / "line_charge.txt").write_text(text, encoding="ascii")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
