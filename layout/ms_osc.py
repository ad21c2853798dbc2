# ------------------------------------------------------------------------------------------
# ms_osc.py  gdstk layout of the drawn core ms_osc
# ------------------------------------------------------------------------------------------
"""Draws ms_osc on IHP SG13G2 into build/layout/ms_osc.gds."""

import math
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUTPUT = ROOT / "build" / "layout" / "ms_osc.gds"

# ------------------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# ------------------------------------------------------------------------------------------
# Design rules (nm), from the kit's layout rules
# ------------------------------------------------------------------------------------------
GATE_SPACE = 180           # Gat.b
GATE_ENDCAP = 180          # Gat.c
CONT_SIZE = 160            # Cnt.a
CONT_SPACE = 180           # Cnt.b
CONT_IN_ACTIV = 70         # Cnt.c
CONT_IN_POLY = 70          # Cnt.d
CONT_POLY_TO_ACTIV = 140   # Cnt.e
CONT_TO_GATE = 110         # Cnt.f
ACTIV_BEYOND_GATE = 230    # Act.c
M1_ENDCAP = 50             # M1.c1
M1_WIDE_SPACE = 220        # M1.e: beside Metal1 wider than 0.3 um over a run above 1 um
MN_WIDE_SPACE = 240        # Mn.e: beside Metal2..5 wider than 0.39 um over a run above 1 um
VIA_SIZE = 190             # V1.a, V2.a
VIA_ENDCAP = 50            # V1.c1, Mn.c1
VIA_SIDE = 10              # V1.c (5 on Metal2 and Metal3, Mn.c)
NWELL_OVER_PACTIV = 310    # NW.c
NWELL_OVER_NTAP = 240      # NW.e
PSD_OVER_PGATE = 300       # pSD.i
PSD_TO_NGATE = 300         # pSD.j

# ------------------------------------------------------------------------------------------
# Construction constants (nm)
# ------------------------------------------------------------------------------------------
LANE = 420                 # pitch of Metal1 lanes: a 290 nm via pad beside a 160 nm lane
TRACK = 420                # pitch of Metal2 tracks in a channel
WIRE = 200                 # Metal2 track and Metal3 riser width
WIRE_SPACE = 210           # Mn.b
CONT_PAD = CONT_SIZE + 2 * CONT_IN_ACTIV            # 300: active around one contact
POLY_PAD = CONT_SIZE + 2 * CONT_IN_POLY             # 300: poly around one contact
CONT_PITCH = CONT_SIZE + CONT_SPACE                 # 340
M1_LANE = CONT_SIZE                                 # 160
VIA_PAD_X = VIA_SIZE + 2 * VIA_ENDCAP               # 290: Metal1 pad under a via, endcaps along x
VIA_PAD_Y = VIA_SIZE + 2 * VIA_SIDE                 # 210
GATE_PAD_Y = CONT_SIZE + 2 * M1_ENDCAP              # 260: Metal1 over a poly contact
TRACK_MIN_LENGTH = 760                              # Metal2 area 0.144 um^2 at 200 nm
BLOCK_GAP = 520            # end diffusion to end diffusion of neighbouring blocks
STRAP_TO_FIRST_TRACK = 300 # poly strap row to the first or last track
GATE_ROW_OFFSET = CONT_POLY_TO_ACTIV + CONT_SIZE // 2   # 220: active edge to a gate contact row

# Rails: Metal1 rails are wide lines, so every other Metal1 keeps M1_WIDE_SPACE from them
RAIL = 480
RAIL_TO_ACTIV = 550        # rail centre to the nearest device active (ptap pSD + pSD.j)
TIE_PSD_OVER = 100         # pSD around a substrate tie
TIE_LENGTH = 1020          # tie active along a rail: three contacts
TIE_PITCH = 10000          # substrate and NWell ties along every rail, well inside LU.a/LU.b's 20 um

# Supply straps on Metal3 are wide lines too
STRAP = 1000
STRAP_SPACE = 600          # strap to any other Metal3, above MN_WIDE_SPACE
RISER_ZONE_MARGIN = 600
RISER_PITCH = 1260         # Metal3 risers three tracks apart

# Devices
N_FINGER_MAX = 5000        # widest nmos finger; wider devices are split
P_FINGER_MAX = 2000        # widest pmos finger

# wide lines: the rails (Metal1) and the supply straps (Metal3) keep the wide-line space
assert RAIL / 2 + M1_WIDE_SPACE <= RAIL_TO_ACTIV + CONT_IN_ACTIV - M1_ENDCAP
# ties under the rails: pSD of a substrate tie clear of the nmos gates, NWell around a well tie
assert CONT_PAD / 2 + TIE_PSD_OVER + PSD_TO_NGATE <= RAIL_TO_ACTIV
assert CONT_PAD / 2 + NWELL_OVER_NTAP <= RAIL_TO_ACTIV + NWELL_OVER_PACTIV
assert STRAP_SPACE - WIRE // 2 >= MN_WIDE_SPACE
assert RISER_PITCH - WIRE >= MN_WIDE_SPACE


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def snap_up(value, grid=5):
    return int(math.ceil(value / grid - 1e-9)) * grid


def half(size):
    """Half a size, down to the 5 nm grid: a shape of that size centred this way stays on it."""
    return size // 10 * 5


# ------------------------------------------------------------------------------------------
# Schematic reading
# ------------------------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    w: int             # nm
    l: int


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)   # (name, nets, cell)


def value_nm(text):
    scale = {"u": 1000, "n": 1, "p": 1e-3, "m": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text.lower())
    if not match:
        raise ValueError(f"not a size: {text}")
    return snap(float(match[1]) * scale.get(match[2], 1e9), 1)


def read_spice(path):
    cells, current = {}, None
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", " " + raw)[0][1:].rstrip()    # inline comments
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subckt(words[1], words[2:])
            cells[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = {key.lower(): val for key, val in (w.split("=", 1) for w in words if "=" in w)}
            nets = [w for w in words[1:] if "=" not in w]
            model = nets.pop()
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                drain, gate, source, _ = nets
                current.devices.append(Device(words[0], model[-4], drain, gate, source,
                                              value_nm(params["w"]), value_nm(params["l"])))
            elif model == "cparasitic":
                continue
            else:
                current.instances.append((words[0], nets, model))
    return cells


def cell(name, filename=None):
    return read_spice(SPICE / f"{filename or name}.spice")[name]


# ------------------------------------------------------------------------------------------
# Blocks: columns of diffusions and gates
# ------------------------------------------------------------------------------------------
@dataclass
class Gate:
    net: str
    w: int
    l: int
    device: str


@dataclass
class Block:
    """Columns 0, 2, 4 ... are diffusions, 1, 3, 5 ... gates. Each part (n, p) is a list that
    alternates diffusion net and Gate, starting at an even column given by its offset."""
    name: str
    n: list = None
    p: list = None
    n_at: int = 0
    p_at: int = 0
    contact: dict = field(default_factory=dict)     # net -> (contact row, side) wanted

    def part(self, kind):
        return (self.n, self.n_at) if kind == "n" else (self.p, self.p_at)

    def columns(self):
        return max(offset + len(items) for items, offset in
                   ((self.n, self.n_at), (self.p, self.p_at)) if items)

    def item(self, kind, column):
        items, offset = self.part(kind)
        if items and offset <= column < offset + len(items):
            return items[column - offset]
        return None

    def mirrored(self):
        width = self.columns()

        def flip(items, offset):
            if not items:
                return None, 0
            return list(reversed(items)), width - offset - len(items)

        n, n_at = flip(self.n, self.n_at)
        p, p_at = flip(self.p, self.p_at)
        return Block(self.name, n, p, n_at, p_at)

    def renamed(self, mapping):
        def rename(items):
            if not items:
                return items
            return [Gate(mapping.get(x.net, x.net), x.w, x.l, x.device) if isinstance(x, Gate)
                    else mapping.get(x, x) for x in items]
        return Block(self.name, rename(self.n), rename(self.p), self.n_at, self.p_at)


def fingers_needed(devices):
    return max(math.ceil(d.w / (N_FINGER_MAX if d.kind == "n" else P_FINGER_MAX) - 1e-9) for d in devices)


def finger_width(w, count):
    return snap(w / count, 5)


def chain(devices, start, end):
    """The devices of a series path from net start to net end, in order from start."""
    path, node, left = [], start, list(devices)
    while node != end:
        step = [d for d in left if node in (d.drain, d.source)]
        if len(step) != 1:
            raise ValueError(f"no single series path from {start} to {end} at {node}")
        device = step[0]
        left.remove(device)
        path.append(device)
        node = device.source if device.drain == node else device.drain
    return path


def strip(path, start, count, width_of):
    """Diffusions and gates of count fingers of a series path from net start, every other
    finger reversed so that neighbouring fingers share their end diffusion."""
    nodes = [start]
    for device in path:
        nodes.append(device.source if device.drain == nodes[-1] else device.drain)
    items = []
    for finger in range(count):
        names = nodes if finger % 2 == 0 else list(reversed(nodes))
        devices = path if finger % 2 == 0 else list(reversed(path))
        if not items:
            items.append(names[0])
        for step, device in enumerate(devices):
            items += [Gate(device.gate, width_of(device), device.l, device.name), names[step + 1]]
    return items


def stage_block(name, cell_def):
    """A stacked inverter (ms_stage_*): each side a series path from its rail to Y."""
    a, y, vdd, vss = cell_def.ports
    nmos = [d for d in cell_def.devices if d.kind == "n"]
    pmos = [d for d in cell_def.devices if d.kind == "p"]
    count = fingers_needed(cell_def.devices)
    n = strip(chain(nmos, vss, y), vss, count, lambda d: finger_width(d.w, count))
    p = strip(chain(pmos, vdd, y), vdd, count, lambda d: finger_width(d.w, count))
    return Block(name, n, p)


def nand_block(name, cell_def):
    """The enable NAND (ms_nand_*): nmos enable at the rail below the stack; pmos stack with the
    enable device across it. The pmos side runs enable first, then the stack back to VDD, so
    that its gates line up with the nmos side. An enable nmos that needs more fingers than
    the stack takes the extra ones at the left end, nmos only, sharing the stack's VSS
    diffusion; their other diffusion is the stack's bottom node, joined in the channel."""
    a, b, y, vdd, vss = cell_def.ports
    nmos = [d for d in cell_def.devices if d.kind == "n"]
    pmos = [d for d in cell_def.devices if d.kind == "p"]
    enable = [d for d in pmos if d.gate == b]
    stack = [d for d in pmos if d.gate != b]
    if len(enable) != 1:
        raise ValueError(f"{cell_def.name}: expected one enable pmos")
    n_path = chain(nmos, vss, y)
    if n_path[0].gate != b:
        raise ValueError(f"{cell_def.name}: the enable nmos must sit at VSS")
    count = fingers_needed(n_path[1:] + pmos)
    enable_count = max(count, fingers_needed(n_path[:1]))

    def width(device):
        return finger_width(device.w, enable_count if device is n_path[0] else count)

    n = strip(n_path, vss, count, width)
    bottom = n_path[0].source if n_path[0].drain == vss else n_path[0].drain
    extra = enable_count - count
    prefix = []
    for finger in range(extra):
        prefix = [bottom if finger % 2 == 0 else vss, Gate(b, width(n_path[0]), n_path[0].l, n_path[0].name)] + prefix
    n = prefix + n
    p_path = [enable[0]] + list(reversed(chain(stack, vdd, y)))
    p = strip(p_path, vdd, count, width)
    return Block(name, n, p, 0, len(prefix))


# ------------------------------------------------------------------------------------------
# Hand placements: the flip-flop and the buffers
# ------------------------------------------------------------------------------------------
# Each entry is a block as diffusion nets and gate nets, left to right; the device between two
# diffusions with that gate is looked up in the schematic, so sizes follow it. Every column
# holds one gate net over both actives, so no clock has to cross the other in the channel,
# and the seven blocks are ordered for the shortest clock and latch nets.
TFF_BLOCKS = [
    ("outqb",  ["QB", "sa", "VSS", "sa", "sb"],   ["QB", "sa", "VDD", "sa", "sb"]),
    ("outq",   ["VSS", "sb", "Q"],                ["VDD", "sb", "Q"]),
    ("clear",  ["VSS", "sb", "n12", "CLR", "n11", "CLR", "VSS", "ma", "mb", "CLR", "n5", "CLR", "VSS"],
               ["p11", "sb", "p10", "CLR", "VDD", "CLR", "p4", "ma", "mb"]),
    ("slave",  ["mb", "ckp", "sa", "ckb", "n12"], ["p11", "ckp", "sa", "ckb", "mb"]),
    ("master", ["n7", "ckp", "ma", "ckb", "Q"],   ["Q", "ckp", "ma", "ckb", "p6"]),
    ("keeper", ["ckp", "ckb", "VSS", "mb", "n7"], ["ckp", "ckb", "VDD", "mb", "p6"]),
    ("clock",  ["ckb", "CK", "VSS"],              ["ckb", "CK", "VDD"]),
]


def placed(cell_def, table):
    """Blocks of a cell from a hand placement, each device taken once from its schematic."""
    left = list(cell_def.devices)

    def take(kind, a, gate, b):
        for device in left:
            if device.kind == kind and device.gate == gate and {device.drain, device.source} == {a, b}:
                left.remove(device)
                return Gate(gate, device.w, device.l, device.name)
        raise ValueError(f"{cell_def.name}: no {kind}mos from {a} to {b} gated by {gate}")

    def part(kind, nets):
        if not nets:
            return None
        items = [nets[0]]
        for index in range(1, len(nets) - 1, 2):
            items += [take(kind, nets[index - 1], nets[index], nets[index + 1]), nets[index + 1]]
        return items

    blocks = [Block(name, part("n", n), part("p", p)) for name, n, p in table]
    if left:
        raise ValueError(f"{cell_def.name}: devices not placed: {', '.join(d.name for d in left)}")
    return blocks


def inverter_pair(name, first, second):
    """Two inverters sharing their rail diffusion, each given as its (nmos, pmos)."""
    def gate(device):
        return Gate(device.gate, device.w, device.l, device.name)

    def output(device):
        return device.drain if device.source in ("VSS", "VDD") else device.source

    (n1, p1), (n2, p2) = first, second
    n = [output(n1), gate(n1), "VSS", gate(n2), output(n2)]
    p = [output(p1), gate(p1), "VDD", gate(p2), output(p2)]
    return Block(name, n, p)


# ------------------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.shapes = []       # (layer, x0, y0, x1, y1)
        self.labels = []       # (layer, text, x, y)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 > x0 and y1 > y0:
            self.shapes.append((layer, x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - half(width), y - half(height), x - half(width) + width, y - half(height) + height)

    def label(self, layer, text, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.labels.append((PIN[layer], text, (x0 + x1) // 2, (y0 + y1) // 2))


class Transform:
    """Row-local to global: y' = base + sign * y."""

    def __init__(self, canvas, base, sign):
        self.canvas, self.base, self.sign = canvas, base, sign

    def y(self, y):
        return self.base + self.sign * y

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - half(width), y - half(height), x - half(width) + width, y - half(height) + height)


# ------------------------------------------------------------------------------------------
# Block placement in a row
# ------------------------------------------------------------------------------------------
@dataclass
class Pin:
    net: str
    x: int
    side: str          # "b" rises from the nmos band, "t" falls from the pmos band, "r" riser or port
    y: int = 0         # row-local start of its lane
    kind: str = ""     # "drain" or "gate"
    block: str = ""


@dataclass
class RailPin:
    """One end of a net routed over a rail: a drain of its driver or a gate contact of a load."""
    net: str
    boundary: int
    block: str
    kind: str          # "drain" or "gate"
    side: str          # "n" or "p": the band it sits in
    x: int = None
    y: int = None      # row-local centre of its via
    track: int = 0     # 0 over the rail; an outer rail has more tracks beyond it
    level: str = ""    # a gate's contact row: "n" or "p" at the channel, "nr" or "pr" at the rail


@dataclass
class PlacedBlock:
    block: Block
    x: list            # x of every column
    contacted: dict    # (kind, column) -> bool
    contacts: list     # (column, level, net): one poly contact per poly group
    runs: list         # (level, first column, last column, net)


def gates_at(block, column):
    return {kind: block.item(kind, column) for kind in "np" if isinstance(block.item(kind, column), Gate)}


def shared(block, column):
    g = gates_at(block, column)
    return len(g) == 2 and g["n"].net == g["p"].net


def poly_levels(block, column):
    """{level: net} of the poly present at the nmos ("n") and pmos ("p") contact rows."""
    g = gates_at(block, column)
    levels = {}
    if "n" in g:
        levels["n"] = g["n"].net
    if "p" in g:
        levels["p"] = g["p"].net
        if shared(block, column):
            levels["n"] = g["p"].net
    return levels


def plan_poly(block):
    """Poly runs at each contact row and one contact per poly-connected group. A group is
    contacted at the nmos row unless the block asks for its net at the pmos row, and at the
    column nearest the side that the block asks for."""
    columns = range(1, block.columns(), 2)
    runs = []
    for level in "np":
        current = None
        for column in columns:
            net = poly_levels(block, column).get(level)
            if net is not None and current and current[3] == net:
                current[2] = column
                continue
            if current:
                runs.append(tuple(current))
            current = [level, column, column, net] if net is not None else None
        if current:
            runs.append(tuple(current))

    # groups: runs joined through shared columns
    parent = {}

    def find(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for run in runs:
        level, first, last, net = run
        for column in range(first, last + 1, 2):
            parent[find((column, level))] = find(run)
            if shared(block, column):
                parent[find((column, "n"))] = find((column, "p"))
    groups = {}
    for run in runs:
        groups.setdefault(find(run), []).append(run)

    contacts, kept = [], []
    for members in groups.values():
        net = members[0][3]
        want_level, want_side = block.contact.get(net, ("n", None))
        base = want_level[0]
        other = "n" if base == "p" else "p"
        mine = [r for r in members if r[0] == base]
        theirs = [r for r in members if r[0] == other]
        redundant = [r for r in theirs if mine and all(shared(block, c) for c in range(r[1], r[2] + 1, 2))]
        if mine and want_level != base:
            # the group's run and contact move to the row between the band and its rail
            members = [(want_level, *r[1:]) if r in mine else r for r in members]
            mine = [(want_level, *r[1:]) for r in mine]
        kept += [r for r in members if r not in redundant]
        level_runs = mine or theirs
        level = level_runs[0][0]

        # a column whose other contact row carries nothing of another net
        def quiet(column):
            across = poly_levels(block, column).get("p" if level[0] == "n" else "n")
            return across is None or across == net or shared(block, column)

        candidates = [c for r in level_runs for c in range(r[1], r[2] + 1, 2)]
        if want_side == "right":
            candidates.reverse()
        column = next((c for c in candidates if quiet(c)), candidates[0])
        contacts.append((column, level, net))
    return contacts, kept


def diffusion_contacted(block, kind, column, occurrences):
    items, offset = block.part(kind)
    net = block.item(kind, column)
    if net is None:
        return False
    at_end = column in (offset, offset + len(items) - 1)
    return at_end or net in ("VSS", "VDD") or occurrences.get(net, 0) > 1


def max_length(block, column):
    return max((g.l for g in gates_at(block, column).values()), default=0)


def gate_to_diffusion(block, column):
    """Gate centre to a contacted diffusion's centre: Cnt.f, Act.c beside a narrower
    neighbour, and room for two lanes."""
    half_length = max_length(block, column) / 2
    return max(LANE, snap_up(half_length + CONT_TO_GATE + CONT_SIZE / 2), snap_up(half_length + ACTIV_BEYOND_GATE))


def gate_to_gate(block, column, other, contact_columns):
    """Gate pitch across a diffusion with no contact."""
    pitch = max_length(block, column) / 2 + max_length(block, other) / 2 + GATE_SPACE
    alike = poly_levels(block, column) == poly_levels(block, other) and shared(block, column) == shared(block, other)
    if not alike:
        # a poly pad or strap of one net beside the other's poly or pad
        pitch = max(pitch, POLY_PAD + GATE_SPACE,
                    POLY_PAD / 2 + GATE_SPACE + max(max_length(block, column), max_length(block, other)) / 2)
    if column in contact_columns and other in contact_columns:
        pitch = max(pitch, LANE)
    if any(widths_differ(block, kind, column, other) for kind in "np"):
        # the wider active steps down Act.c beyond its gate, clear of the narrower gate
        pitch = max(pitch, max_length(block, column) / 2 + max_length(block, other) / 2 + ACTIV_BEYOND_GATE + 100)
    return snap_up(pitch)


def widths_differ(block, kind, column, other):
    a, b = block.item(kind, column), block.item(kind, other)
    return isinstance(a, Gate) and isinstance(b, Gate) and a.w != b.w


def step_between(block, kind, x, column):
    """Where the active of the gate left of an uncontacted diffusion column meets the next."""
    a, b = block.item(kind, column - 1), block.item(kind, column + 1)
    if a.w > b.w:
        return x[column - 1] - half(a.l) + a.l + ACTIV_BEYOND_GATE
    if b.w > a.w:
        return x[column + 1] - half(b.l) - ACTIV_BEYOND_GATE
    return x[column]


def place_block(block, x0, occurrences):
    """Column x positions from x0 (the first diffusion), and what each column carries."""
    contacts, runs = plan_poly(block)
    contact_columns = {column for column, _, _ in contacts}
    count = block.columns()
    contacted = {(kind, c): diffusion_contacted(block, kind, c, occurrences)
                 for kind in "np" for c in range(0, count, 2)}
    x = [None] * count
    x[0] = x0
    for column in range(1, count, 2):
        left, right = column - 1, column + 1
        if x[column] is None:
            x[column] = x[left] + gate_to_diffusion(block, column)
        if right == count - 1 or contacted[("n", right)] or contacted[("p", right)]:
            x[right] = x[column] + gate_to_diffusion(block, column)
        else:
            x[right + 1] = x[column] + gate_to_gate(block, column, right + 1, contact_columns)
            x[right] = x[column] + half(x[right + 1] - x[column])
    return PlacedBlock(block, x, contacted, contacts, runs)


# ------------------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------------------
@dataclass
class Row:
    index: int
    blocks: list = field(default_factory=list)      # PlacedBlock
    pins: list = field(default_factory=list)        # Pin
    rail_pins: list = field(default_factory=list)   # RailPin
    tracks: dict = field(default_factory=dict)      # net -> track index
    spans: dict = field(default_factory=dict)       # net -> (left, right) of its track
    band_n: int = CONT_PAD
    band_p: int = CONT_PAD
    gap_n: int = STRAP_TO_FIRST_TRACK
    gap_p: int = STRAP_TO_FIRST_TRACK
    rail_n: int = RAIL_TO_ACTIV                     # rail centre to the band
    rail_p: int = RAIL_TO_ACTIV
    track_total: int = 0
    outer_tracks: int = 0                           # tracks beyond an outer rail
    base: int = 0

    @property
    def mirrored(self):
        return self.index % 2 == 1

    def facing(self, boundary):
        """The band ("n" or "p") of this row next to a row boundary."""
        bottom, top = self.index, self.index + 1
        if boundary not in (bottom, top):
            raise ValueError(f"row {self.index} does not touch boundary {boundary}")
        if self.mirrored:
            return "n" if boundary == top else "p"
        return "n" if boundary == bottom else "p"

    # row-local heights; actives sit at the channel side of their band, so that gates and
    # drains reach the channel over the least poly and Metal1
    @property
    def n_top(self):
        return self.rail_n + self.band_n

    @property
    def y_rail_row_n(self):
        return self.rail_n - RAIL_ROW_TO_ACTIV

    @property
    def y_rail_row_p(self):
        return self.height - self.rail_p + RAIL_ROW_TO_ACTIV

    @property
    def y_gate_n(self):
        return self.n_top + GATE_ROW_OFFSET

    def y_track(self, index):
        return self.y_gate_n + self.gap_n + TRACK * index

    @property
    def track_count(self):
        return max(self.track_total, max(self.tracks.values(), default=-1) + 1)

    @property
    def y_gate_p(self):
        if self.track_count == 0:
            return self.y_gate_n + self.gap_n + self.gap_p
        return self.y_track(self.track_count - 1) + self.gap_p

    @property
    def p_bottom(self):
        return self.y_gate_p + GATE_ROW_OFFSET

    @property
    def y_p(self):
        return self.p_bottom + half(self.band_p)

    @property
    def height(self):
        return self.p_bottom + self.band_p + self.rail_p

    def transform(self, canvas):
        return Transform(canvas, self.base + (self.height if self.mirrored else 0), -1 if self.mirrored else 1)


def block_width(placed_block):
    return placed_block.x[-1] - placed_block.x[0]


def add_block(row, block, x0, occurrences):
    placed_block = place_block(block, x0, occurrences)
    row.blocks.append(placed_block)
    for kind, band in (("n", "band_n"), ("p", "band_p")):
        items, _ = block.part(kind)
        for item in items or []:
            if isinstance(item, Gate):
                setattr(row, band, max(getattr(row, band), item.w))
    return placed_block.x[-1]


def collect_pins(row, rail_loads):
    """Lane pins of every block: contacted diffusions off the rails and poly contacts; a gate
    contact that a rail feeds is left to its rail."""
    for placed_block in row.blocks:
        block = placed_block.block
        for column in range(0, block.columns(), 2):
            for kind, side in (("n", "b"), ("p", "t")):
                net = block.item(kind, column)
                if net is None or not placed_block.contacted[(kind, column)] or net in ("VSS", "VDD"):
                    continue
                row.pins.append(Pin(net, placed_block.x[column], side, kind="drain", block=block.name))
        for column, level, net in placed_block.contacts:
            if (block.name, net) in rail_loads:
                continue
            row.pins.append(Pin(net, placed_block.x[column], "b" if level == "n" else "t", kind="gate", block=block.name))


# ------------------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------------------
# Wiring estimates from the extraction rules (fF per nm): a Metal1 lane, a poly gate across
# the channel, and the side coupling of two parallel Metal2 tracks, 41 aF/um over their space.
LANE_FF_PER_NM = 0.086e-3
POLY_FF_PER_NM = 0.10e-3
EXTRA_TRACKS = 1           # tracks tried beyond the least a channel needs


def coupling_ff_per_nm(space):
    return 40.98e-6 / (space / 1000 - 0.033)


def assign_tracks(row, weight, ring_of, ports):
    """Tracks of the row's channel. A net whose bottom pin shares a lane with another net's top
    pin must lie below it. Among the orders that allow, the track count and order are chosen
    for the least estimated wiring on the weighted nets: each extra track lengthens every gate
    and lane across the channel, and neighbours at the minimum space add about 0.2 fF/um, so
    busy nets are spread with quiet or empty tracks between them."""
    by_net = {}
    for pin in row.pins:
        by_net.setdefault(pin.net, []).append(pin)
    spans, below = {}, {}
    lanes = {}
    for pin in row.pins:
        if pin.side in "bt":
            lanes.setdefault(pin.x, {}).setdefault(pin.side, set()).add(pin.net)
    for x, sides in lanes.items():
        for side in ("b", "t"):
            if len(sides.get(side, ())) > 1:
                raise ValueError(f"row {row.index}: two nets on one lane side at x={x}: {sides[side]}")
        for low in sides.get("b", ()):
            for high in sides.get("t", ()):
                if low != high:
                    below.setdefault(high, set()).add(low)
    lane_only = []
    for net, pins in by_net.items():
        xs = sorted({p.x for p in pins})
        if len(xs) == 1 and {p.side for p in pins} == {"b", "t"}:
            lane_only.append(net)
            continue            # one lane joins the nmos and pmos pins
        if len(xs) == 1 and net not in ports:
            raise ValueError(f"row {row.index}: net {net} has a single pin")
        left, right = xs[0] - VIA_PAD_X // 2, xs[-1] + VIA_PAD_X // 2
        if right - left < TRACK_MIN_LENGTH:
            middle = left + half(right - left)
            left, right = middle - TRACK_MIN_LENGTH // 2, middle + TRACK_MIN_LENGTH // 2
        spans[net] = (left, right)
    row.spans = spans
    nets = sorted(spans, key=lambda n: spans[n][0])
    if not nets:
        return
    below = {net: {low for low in lows if low in spans} for net, lows in below.items() if net in spans}

    # left-edge start, bottom up
    start, waiting, track = {}, list(nets), 0
    while waiting:
        end, chosen = None, []
        for net in waiting:
            if any(low in waiting or low in chosen for low in below.get(net, ())):
                continue
            left, right = spans[net]
            if end is not None and left < end + WIRE_SPACE:
                continue
            chosen.append(net)
            end = right
        if not chosen:
            raise ValueError(f"row {row.index}: the lane constraints of {waiting} form a cycle")
        for net in chosen:
            start[net] = track
            waiting.remove(net)
        track += 1
    least = track

    # what the order costs
    def overlap(a, b):
        return max(0, min(spans[a][1], spans[b][1]) - max(spans[a][0], spans[b][0]))

    clash = {net: {o for o in nets if o != net and spans[o][0] < spans[net][1] + WIRE_SPACE
                   and spans[net][0] < spans[o][1] + WIRE_SPACE} for net in nets}
    pairs = [(a, b, overlap(a, b)) for i, a in enumerate(nets) for b in nets[i + 1:] if overlap(a, b) > 0]
    between = {}
    for a, b, length in pairs:
        left, right = max(spans[a][0], spans[b][0]), min(spans[a][1], spans[b][1])
        between[(a, b)] = [k for k in nets if k not in (a, b) and spans[k][0] < right and left < spans[k][1]]
    above = {}
    for high, lows in below.items():
        for low in lows:
            above.setdefault(low, set()).add(high)
    pins_b = {net: sum(p.side == "b" for p in by_net[net]) for net in nets}
    pins_t = {net: sum(p.side == "t" for p in by_net[net]) for net in nets}
    crossing = sum(weight(net) for placed_block in row.blocks for column in range(1, placed_block.block.columns(), 2)
                   for net in {g.net for g in gates_at(placed_block.block, column).values()})
    crossing += sum(weight(net) for net in lane_only)

    def cost(assigned, count):
        height = row.gap_n + row.gap_p + (count - 1) * TRACK
        total = crossing * height * POLY_FF_PER_NM
        for net in nets:
            t = assigned[net]
            lane = pins_b[net] * (row.gap_n + t * TRACK) + pins_t[net] * (row.gap_p + (count - 1 - t) * TRACK)
            total += weight(net) * lane * LANE_FF_PER_NM
        for a, b, length in pairs:
            ta, tb = assigned[a], assigned[b]
            low, high = min(ta, tb), max(ta, tb)
            if any(low < assigned[k] < high for k in between[(a, b)]):
                continue
            factor = weight(a) + weight(b)
            if ring_of(a) and ring_of(b) and ring_of(a) != ring_of(b):
                factor *= 4
            total += factor * length * coupling_ff_per_nm((high - low) * TRACK - WIRE)
        return total

    def allowed(assigned, net, t, count):
        if not 0 <= t < count:
            return False
        if any(assigned[o] == t for o in clash[net]):
            return False
        if any(assigned[low] >= t for low in below.get(net, ())):
            return False
        return not any(assigned[high] <= t for high in above.get(net, ()))

    generator = random.Random(row.index)
    best = None
    for count in range(least, least + 1 + EXTRA_TRACKS):
        assigned = dict(start)
        current = cost(assigned, count)
        chosen = (current, dict(assigned))
        temperature = 0.05
        for step in range(300 * len(nets)):
            net = generator.choice(nets)
            t = generator.randrange(count)
            old = assigned[net]
            if t == old or not allowed(assigned, net, t, count):
                continue
            assigned[net] = t
            trial = cost(assigned, count)
            if trial <= current or generator.random() < math.exp((current - trial) / temperature):
                current = trial
                if current < chosen[0]:
                    chosen = (current, dict(assigned))
            else:
                assigned[net] = old
            temperature = max(0.002, temperature * 0.998)
        if best is None or chosen[0] < best[0]:
            best = (chosen[0], chosen[1], count)
    _, assigned, count = best
    row.tracks = assigned
    row.track_total = count


# ------------------------------------------------------------------------------------------
# Drawing a row
# ------------------------------------------------------------------------------------------
def contacts_in(canvas, x, y_low, y_high):
    """A column of contacts centred between y_low and y_high; returns the Metal1 extent."""
    height = y_high - y_low
    count = max(1, (height - 2 * CONT_IN_ACTIV + CONT_SPACE) // CONT_PITCH)
    total = count * CONT_SIZE + (count - 1) * CONT_SPACE
    bottom = y_low + half(height) - half(total)
    for k in range(count):
        y = bottom + k * CONT_PITCH
        canvas.box(CONT, x - CONT_SIZE // 2, y, x + CONT_SIZE // 2, y + CONT_SIZE)
    return bottom - M1_ENDCAP, bottom + total + M1_ENDCAP


def draw_block(row, placed_block, draw):
    block, x = placed_block.block, placed_block.x
    for kind in "np":
        items, offset = block.part(kind)
        if not items:
            continue

        # active from the channel side of the band
        def extent(width):
            return (row.n_top - width, row.n_top) if kind == "n" else (row.p_bottom, row.p_bottom + width)

        for index, item in enumerate(items):
            column = offset + index
            if isinstance(item, Gate):
                left, right = x[column - 1], x[column + 1]
                if not placed_block.contacted[(kind, column - 1)]:
                    left = step_between(block, kind, x, column - 1)
                if not placed_block.contacted[(kind, column + 1)]:
                    right = step_between(block, kind, x, column + 1)
                low, high = extent(item.w)
                draw.box(ACTIV, left, low, right, high)
                continue
            if not placed_block.contacted[(kind, column)]:
                continue
            neighbours = [items[i].w for i in (index - 1, index + 1) if 0 <= i < len(items)]
            low, high = extent(max(CONT_PAD, min(neighbours)))
            draw.box(ACTIV, x[column] - CONT_PAD // 2, low, x[column] + CONT_PAD // 2, high)
            m1_low, m1_high = contacts_in(draw, x[column], low, high)
            draw.box(METAL1, x[column] - M1_LANE // 2, m1_low, x[column] + M1_LANE // 2, m1_high)
            if item == "VSS":
                draw.box(METAL1, x[column] - M1_LANE // 2, 0, x[column] + M1_LANE // 2, m1_low)
                continue
            if item == "VDD":
                draw.box(METAL1, x[column] - M1_LANE // 2, m1_high, x[column] + M1_LANE // 2, row.height)
                continue
            for pin in row.pins:
                if pin.x == x[column] and pin.net == item and pin.side == ("b" if kind == "n" else "t"):
                    pin.y = m1_high if kind == "n" else m1_low
            for pin in row.rail_pins:
                if pin.block == block.name and pin.kind == "drain" and pin.net == item and pin.side == kind \
                        and pin.x == x[column]:
                    # the via sits at the rail end of the drain's Metal1
                    pin.y = m1_low + VIA_PAD_X // 2 if kind == "n" else m1_high - VIA_PAD_X // 2

    # gate poly
    level_y = {"n": row.y_gate_n, "p": row.y_gate_p, "nr": row.y_rail_row_n, "pr": row.y_rail_row_p}
    to_rail = {level: {c for lv, first, last, _ in placed_block.runs if lv == level for c in range(first, last + 1, 2)}
               for level in ("nr", "pr")}
    for column in range(1, block.columns(), 2):
        g = gates_at(block, column)
        if "n" in g:
            bottom = row.n_top - g["n"].w - GATE_ENDCAP
            if column in to_rail["nr"]:
                bottom = min(bottom, row.y_rail_row_n)
            draw.box(GATPOLY, x[column] - half(g["n"].l), bottom, x[column] - half(g["n"].l) + g["n"].l, row.y_gate_n)
        if "p" in g:
            top = row.p_bottom + g["p"].w + GATE_ENDCAP
            if column in to_rail["pr"]:
                top = max(top, row.y_rail_row_p)
            start = row.y_gate_n if shared(block, column) else row.y_gate_p
            draw.box(GATPOLY, x[column] - half(g["p"].l), start, x[column] - half(g["p"].l) + g["p"].l, top)
    for level, first, last, net in placed_block.runs:
        half_first = max(POLY_PAD // 2, max_length(block, first) - half(max_length(block, first)))
        half_last = max(POLY_PAD // 2, max_length(block, last) - half(max_length(block, last)))
        draw.box(GATPOLY, x[first] - half_first, level_y[level] - POLY_PAD // 2,
                 x[last] + half_last, level_y[level] + POLY_PAD // 2)
    for column, level, net in placed_block.contacts:
        draw.centred(CONT, x[column], level_y[level], CONT_SIZE, CONT_SIZE)
        draw.centred(METAL1, x[column], level_y[level], M1_LANE, GATE_PAD_Y)
        for pin in row.pins:
            if pin.x == x[column] and pin.net == net and pin.side == ("b" if level == "n" else "t"):
                pin.y = level_y[level]
        for pin in row.rail_pins:
            if pin.block == block.name and pin.kind == "gate" and pin.net == net and pin.x == x[column]:
                pin.y = level_y[level]


def draw_lanes_and_tracks(row, draw):
    lanes = {}
    for pin in row.pins:
        if pin.side in "bt":
            lanes.setdefault(pin.x, {})[pin.side] = pin
    for x, sides in lanes.items():
        low, high = sides.get("b"), sides.get("t")
        if low and high and low.net == high.net:
            draw.box(METAL1, x - M1_LANE // 2, low.y, x + M1_LANE // 2, high.y)
            if low.net in row.tracks:
                via1(draw, x, row.y_track(row.tracks[low.net]))
            continue
        for pin in (low, high):
            if pin is None:
                continue
            if pin.net not in row.tracks:
                raise ValueError(f"row {row.index}: net {pin.net} at x={x} has no track")
            y = row.y_track(row.tracks[pin.net])
            draw.box(METAL1, x - M1_LANE // 2, pin.y, x + M1_LANE // 2, y)
            via1(draw, x, y)
    for net, track in row.tracks.items():
        left, right = row.spans[net]
        y = row.y_track(track)
        draw.box(METAL2, left, y - WIRE // 2, right, y + WIRE // 2)


def via1(draw, x, y):
    draw.centred(VIA1, x, y, VIA_SIZE, VIA_SIZE)
    draw.centred(METAL1, x, y, VIA_PAD_X, VIA_PAD_Y)


# ------------------------------------------------------------------------------------------
# Rails as routing: the ring nodes over the rails
# ------------------------------------------------------------------------------------------
# A ring node that would cross the other ring's blocks runs on Metal3 along a rail, where only
# the rail and its ties lie below it, and drops on Metal2 over its own blocks' bands to a via
# at a drain or at a gate contact. No channel track of the other ring runs beside it.
RAIL_GAP = 460             # gate row to the first track where a rail via sits in the gate row
RAIL_END = VIA_SIZE // 2 + VIA_ENDCAP                # 145: Metal2 and Metal3 beyond a via
RAIL_PAD = 430             # Metal1 under a rail via, grown towards the rail to M1.d's area
RAIL_ROW_TO_ACTIV = 225    # a rail-side contact row to its band: Cnt.e beside the poly contact
RAIL_SIDE_TO_ACTIV = 900   # rail centre to the band where a contact row sits between them

assert RAIL_SIDE_TO_ACTIV - RAIL_ROW_TO_ACTIV - RAIL_PAD // 2 >= RAIL // 2 + M1_WIDE_SPACE
assert RAIL_ROW_TO_ACTIV >= CONT_SIZE // 2 + CONT_POLY_TO_ACTIV
RAIL_MIN_LENGTH = 720      # Metal3 area 0.144 um^2 at 200 nm
OUTER_PITCH = 840          # outer rail tracks one empty track apart
PLACE_ATTEMPTS = 40        # placements tried while rails clash

assert RAIL_GAP - RAIL_END - WIRE // 2 >= WIRE_SPACE


def rail_segments(rows):
    """{(boundary, track): [(left, right, net)]} of the Metal3 along every rail."""
    pins = {}
    for row in rows:
        for pin in row.rail_pins:
            pins.setdefault(((pin.boundary, pin.track), pin.net), []).append(pin.x)
    segments = {}
    for (boundary, net), xs in pins.items():
        left, right = min(xs) - RAIL_END, max(xs) + RAIL_END
        if right - left < RAIL_MIN_LENGTH:
            left = left + half(right - left) - RAIL_MIN_LENGTH // 2
            right = left + RAIL_MIN_LENGTH
        segments.setdefault(boundary, []).append((left, right, net))
    return segments


def rail_clashes(rows):
    """Pairs of rail nets that overlap on a rail: (boundary, left segment, right segment)."""
    clashes = []
    for boundary, segments in rail_segments(rows).items():
        segments.sort()
        for i, a in enumerate(segments):
            for b in segments[i + 1:]:
                if b[0] < a[1] + WIRE_SPACE and a[2] != b[2]:
                    clashes.append((boundary, a, b))
    return clashes


def rail_fix(rows, row_of):
    """A block to move right, and by how much, so that the rails come apart; None when they
    are clear. A node that turns from row 1 into row 2 must run rightwards, clear of row 1's
    last hop; then, of two nodes that overlap on a rail, the right one's leftmost block moves."""
    pins = {}
    for row in rows:
        for pin in row.rail_pins:
            pins.setdefault((pin.boundary, pin.net), []).append(pin)
    for (boundary, net), members in sorted(pins.items()):
        if boundary not in (1, 2, 3):
            continue
        drains = [p for p in members if p.kind == "drain" and row_of[p.block] == 1]
        loads = [p for p in members if p.kind == "gate" and row_of[p.block] == 2]
        if drains and loads and min(p.x for p in loads) < max(p.x for p in drains):
            late = min(loads, key=lambda p: p.x)
            return late.block, snap_up(max(p.x for p in drains) - late.x + 10, 10)
    for (boundary, track), a, b in rail_clashes(rows):
        mover = min(pins[(boundary, b[2])], key=lambda p: p.x)
        return mover.block, snap_up(a[1] + WIRE_SPACE - b[0], 10)
    return None


def rail_y(boundaries, boundary, track):
    """A rail's Metal3 track; the outer rails have further tracks beyond the core's edge."""
    outward = -1 if boundary == 0 else 1
    return boundaries[boundary] + outward * track * OUTER_PITCH


def draw_rails(rows, canvas, boundaries):
    for row in rows:
        transform = row.transform(canvas)
        for pin in row.rail_pins:
            y_pin = transform.y(pin.y)
            y_rail = rail_y(boundaries, pin.boundary, pin.track)
            toward = 1 if y_rail > y_pin else -1
            if pin.level in ("nr", "pr"):
                canvas.centred(METAL1, pin.x, y_pin, VIA_PAD_Y, RAIL_PAD)
            else:
                canvas.box(METAL1, pin.x - VIA_PAD_Y // 2, y_pin - toward * VIA_PAD_X // 2,
                           pin.x + VIA_PAD_Y // 2, y_pin + toward * (RAIL_PAD - VIA_PAD_X // 2))
            canvas.centred(VIA1, pin.x, y_pin, VIA_SIZE, VIA_SIZE)
            canvas.box(METAL2, pin.x - WIRE // 2, y_pin - toward * RAIL_END, pin.x + WIRE // 2, y_rail + toward * RAIL_END)
            canvas.centred(VIA2, pin.x, y_rail, VIA_SIZE, VIA_SIZE)
    for (boundary, track), segments in rail_segments(rows).items():
        y = rail_y(boundaries, boundary, track)
        for left, right, net in segments:
            canvas.box(METAL3, left, y - WIRE // 2, right, y + WIRE // 2)


# ------------------------------------------------------------------------------------------
# The core
# ------------------------------------------------------------------------------------------
def ring_blocks(ring_name, prefix, run, out):
    ring = cell(ring_name)
    blocks = []
    for name, nets, model in ring.instances:
        cell_def = cell(model)
        mapping = dict(zip(cell_def.ports, nets))
        mapping.update({net: f"{ring_name}.{name}.{net}" for d in cell_def.devices
                        for net in (d.drain, d.source) if net not in cell_def.ports})
        make = nand_block if model.startswith("ms_nand") else stage_block
        block = make(f"{ring_name}.{name}", cell_def).renamed(mapping)
        local = {net: f"{prefix}.{net}" for net in ring_nets(ring)}
        blocks.append(block.renamed({"RUN": run, "OUT": out, **local}))
    return blocks


def ring_nets(ring):
    return {net for _, nets, _ in ring.instances for net in nets} - set(ring.ports)


def interleave(sensing, reference):
    """Both rings' blocks in one sequence, each ring in its own order, spread evenly. The
    reference ring's first and last blocks take both ends, and the sensing ring's sit just
    inside them, so that both loops close at the left edge one beside the other."""
    count = len(reference) - 1
    inset = 0.25 / count
    keyed = [(i / count, 1, b) for i, b in enumerate(reference)]
    keyed += [(inset + (1 - 2 * inset) * i / (len(sensing) - 1), 0, b) for i, b in enumerate(sensing)]
    return [b for _, _, b in sorted(keyed, key=lambda k: (k[0], k[1]))]


def split_rings(sequence, widths, lead):
    """Where the rings turn from the lower ring row to the upper: between two reference blocks,
    so that the reference ring turns at the right edge, with more reference blocks after the
    sensing ring's last block in row 1 than before its first in row 2, so that the sensing ring
    turns rightwards and clear of both; of those places, the one that evens the rows' widths."""
    reference = [b.name.startswith("ms_ring_r") for b in sequence]
    best = None
    for index in range(1, len(sequence)):
        if not (reference[index - 1] and reference[index]):
            continue
        before = next(k for k in range(index) if not reference[index - 1 - k])
        after = next(k for k in range(len(sequence) - index) if not reference[index + k])
        if before <= after or after < 1:
            continue
        balance = abs(lead + sum(widths[:index]) - sum(widths[index:]))
        if best is None or balance < best[1]:
            best = (index, balance)
    if best is None:
        raise ValueError("no place for the rings to turn")
    return best[0]


def build():
    osc = cell("ms_osc")
    tff = cell("ms_tff")
    top = {name: (nets, model) for name, nets, model in osc.instances}
    run_s, out_s = top["XRS"][0][:2]
    run_r, out_r = top["XRR"][0][:2]
    blocks_s = ring_blocks("ms_ring_s", "s", run_s, out_s)
    blocks_r = ring_blocks("ms_ring_r", "r", run_r, out_r)
    sensing_nets = {net for b in blocks_s for kind in "np" for net in nets_of(b, kind)} - {"VSS", "VDD", run_s}
    reference_nets = {net for b in blocks_r for kind in "np" for net in nets_of(b, kind)} - {"VSS", "VDD", run_r}

    def ring_of(net):
        if net in sensing_nets:
            return "s"
        if net in reference_nets:
            return "r"
        return None

    # flip-flops and buffers
    def flipflop(instance):
        nets, _ = top[instance]
        mapping = dict(zip(tff.ports, nets))
        local = {n for d in tff.devices for n in (d.drain, d.gate, d.source)} - set(tff.ports)
        mapping.update({n: f"{instance}.{n}" for n in local})
        blocks = [b.renamed(mapping).mirrored() for b in reversed(placed(tff, TFF_BLOCKS))]
        for block in blocks:
            block.name = f"{instance}.{block.name}"
        return blocks

    devices = {d.name: d for d in osc.devices}
    buffer_s = inverter_pair("buf_s", (devices["XMB1"], devices["XMB2"]), (devices["XMB3"], devices["XMB4"]))
    buffer_r = inverter_pair("buf_r", (devices["XMB5"], devices["XMB6"]), (devices["XMB7"], devices["XMB8"]))

    # which diffusions need contacts
    occurrences = {}
    flipflops_r = flipflop("XTR0") + flipflop("XTR1")
    flipflops_s = flipflop("XTS0") + flipflop("XTS1")
    everything = blocks_s + blocks_r + [buffer_s, buffer_r] + flipflops_r + flipflops_s
    for block in everything:
        for kind in "np":
            items, _ = block.part(kind)
            for item in items or []:
                net = item.net if isinstance(item, Gate) else item
                occurrences[net] = occurrences.get(net, 0) + 1
    for net in osc.ports:
        occurrences[net] = occurrences.get(net, 0) + 1

    # Rows, bottom up: reference flip-flops, the two ring rows, the sensing buffer and
    # flip-flops. Each ring runs out along row 1 and back along row 2, so both loops close at
    # the left edge; row 2's blocks are mirrored.
    sequence = interleave(blocks_s, blocks_r)
    widths = [block_width(place_block(b, 0, occurrences)) + BLOCK_GAP for b in sequence]
    split = split_rings(sequence, widths, block_width(place_block(buffer_r, 0, occurrences)) + BLOCK_GAP)
    content = {
        0: flipflops_r,
        1: [buffer_r] + sequence[:split],
        2: [b.mirrored() for b in reversed(sequence[split:])],
        3: [buffer_s] + flipflops_s,
    }
    row_of = {b.name: index for index, blocks in content.items() for b in blocks}
    by_name = {b.name: b for blocks in content.values() for b in blocks}

    # ring nodes over the rails: (net, boundary, driver block, load blocks)
    rails, rail_loads = plan_rails(content, row_of, ring_of)
    for net, boundary, driver, loads in rails:
        for load in loads:
            side = Row(row_of[load]).facing(boundary)
            flow = "left" if row_of[load] in (0, 1, 3) else "right"
            by_name[load].contact[net] = (side + "r", flow)

    # every other ring input contacted on the side its node comes from
    for index, flow in ((1, "left"), (2, "right")):
        for block in content[index]:
            for kind in "np":
                for item in block.part(kind)[0] or []:
                    if isinstance(item, Gate) and ring_of(item.net):
                        block.contact.setdefault(item.net, ("n", flow))

    # x plan: supply straps | risers | rows
    strap_vss = 400
    strap_vdd = strap_vss + STRAP + STRAP_SPACE
    left_slots = [strap_vdd + STRAP + STRAP_SPACE + i * RISER_PITCH for i in range(4)]
    x_rows = left_slots[-1] + RISER_ZONE_MARGIN + BLOCK_GAP

    extra = {}
    for attempt in range(PLACE_ATTEMPTS):
        rows = [Row(i) for i in range(4)]
        for index, blocks in content.items():
            levels = {level for b in blocks for level, _ in b.contact.values()}
            if "nr" in levels:
                rows[index].rail_n = RAIL_SIDE_TO_ACTIV
            if "pr" in levels:
                rows[index].rail_p = RAIL_SIDE_TO_ACTIV
        for index, blocks in content.items():
            x = x_rows
            if index == 3:
                x = first_load_x(rows, buffer_s.name, out_s, rails, x_rows)
            for block in blocks:
                x += extra.get(block.name, 0)
                x = add_block(rows[index], block, x, occurrences) + BLOCK_GAP
        place_rail_pins(rows, rails, row_of)
        move = rail_fix(rows, row_of)
        if move is None:
            break
        extra[move[0]] = extra.get(move[0], 0) + move[1]
    else:
        raise ValueError(f"rail clashes left: {rail_clashes(rows)}")
    width = max(row.blocks[-1].x[-1] for row in rows) + RISER_ZONE_MARGIN

    for row in rows:
        collect_pins(row, rail_loads)
    for row, boundary in ((rows[0], 0), (rows[3], 4)):
        outer_routes(row, boundary, osc.ports)
    for row in rows:
        if any(p.kind == "gate" and p.level == "n" for p in row.rail_pins):
            row.gap_n = RAIL_GAP
        if any(p.kind == "gate" and p.level == "p" for p in row.rail_pins):
            row.gap_p = RAIL_GAP

    # nets that cross rows get Metal3 risers
    rows_of = {}
    for row in rows:
        for pin in row.pins:
            rows_of.setdefault(pin.net, set()).add(row.index)
    crossing = {net: sorted(r) for net, r in rows_of.items() if len(r) > 1}
    used, risers = [], {}
    for net, spanned in sorted(crossing.items(), key=lambda item: (-len(item[1]), item[0])):
        if ring_of(net):
            raise ValueError(f"ring node {net} crosses rows outside the rails")
        low, high = spanned[0], spanned[-1]
        for x in left_slots:
            if all(h < low or l > high for xx, l, h in used if xx == x):
                used.append((x, low, high))
                risers[net] = (x, spanned)
                break
        else:
            raise ValueError(f"no riser slot left for {net}")
    for net, (x, spanned) in risers.items():
        for index in spanned:
            rows[index].pins.append(Pin(net, x, "r"))
    for net in osc.ports:
        if net not in ("VDD", "VSS") and net not in rows_of:
            raise ValueError(f"port {net} reaches no device")

    def weight(net):
        if net in ("CLR", run_s, run_r):
            return 0.2
        return 1.0

    for row in rows:
        assign_tracks(row, weight, ring_of, osc.ports)
    base = 0
    for row in rows:
        row.base = base
        base += row.height
    return rows, risers, osc.ports, width, base, (strap_vss, strap_vdd)


def nets_of(block, kind):
    items, _ = block.part(kind)
    return [item.net if isinstance(item, Gate) else item for item in items or []]


def drives(block, net):
    """The block drives the net when the net is one of its diffusions and none of its gates."""
    diffusions = {item for kind in "np" for item in (block.part(kind)[0] or []) if not isinstance(item, Gate)}
    return net in diffusions


def plan_rails(content, row_of, ring_of):
    """Ring nodes routed over rails. A sensing node runs along the rail between the ring rows
    in row 1 and along row 2's top rail in row 2; a node between the rows uses the rail they
    share. A reference node runs over row 1's bottom rail where it would pass a sensing block;
    in row 2 it stays in the channel, since both of that row's rails carry sensing nodes."""
    blocks = [b for index in (1, 2, 3) for b in content[index]]
    order = {b.name: k for index in (1, 2) for k, b in enumerate(content[index])}
    rails, loads = [], set()
    for net in sorted({n for b in blocks for kind in "np" for n in nets_of(b, kind) if ring_of(n)}):
        drivers = [b for b in blocks if drives(b, net)]
        users = [b for b in blocks if any(g.net == net for kind in "np" for g in (b.part(kind)[0] or [])
                                          if isinstance(g, Gate))]
        if len(drivers) != 1:
            raise ValueError(f"ring node {net} has {len(drivers)} drivers")
        driver = drivers[0]
        here = row_of[driver.name]
        grouped = {}
        for user in users:
            there = row_of[user.name]
            if abs(there - here) > 1:
                raise ValueError(f"ring node {net} spans rows {here} and {there}")
            if there != here:
                boundary = max(here, there)
            elif ring_of(net) == "s":
                boundary = {1: 2, 2: 3}[here]
            else:
                first, last = sorted((order[driver.name], order[user.name]))
                passed = content[here][first + 1:last]
                if here != 1 or not any(ring_of_block(b) == "s" for b in passed):
                    continue
                boundary = 1
            grouped.setdefault(boundary, []).append(user.name)
        for boundary, names in grouped.items():
            rails.append((net, boundary, driver.name, names))
            loads.update((name, net) for name in names)
    return rails, loads


def ring_of_block(block):
    return "s" if block.name.startswith("ms_ring_s") else "r" if block.name.startswith("ms_ring_r") else None


def outer_routes(row, boundary, ports):
    """The flip-flop rows' nets that reach the nmos side only (or cross the channel on one lane)
    leave the channel for tracks beyond the outer rail, so that the channel holds few tracks
    and every gate and lane across it stays short."""
    side = row.facing(boundary)
    rising = "b" if side == "n" else "t"
    by_net = {}
    for pin in row.pins:
        by_net.setdefault(pin.net, []).append(pin)
    moved = []
    for net, pins in sorted(by_net.items()):
        if net in ports or net == "CLR" or any(p.side == "r" for p in pins):
            continue
        ends = {p.x for p in pins if p.side == rising}
        if len({p.x for p in pins}) > 1 and all(p.side == rising or p.x in ends for p in pins):
            moved.append(net)
    spans = {}
    for net in moved:
        pins = by_net[net]
        joined = {p.x for p in pins if p.side != rising}
        for pin in pins:
            if pin.side == rising:
                row.rail_pins.append(RailPin(net, boundary, pin.block, pin.kind, side, pin.x,
                                             level=side if pin.kind == "gate" else ""))
                if pin.x not in joined:
                    row.pins.remove(pin)
        xs = [p.x for p in pins]
        spans[net] = (min(xs) - RAIL_END, max(xs) + RAIL_END)

    # tracks outwards, the nets with most vias innermost
    vias = {net: sum(p.net == net for p in row.rail_pins) for net in moved}
    track, waiting = 0, sorted(moved, key=lambda n: (-vias[n], spans[n][0]))
    while waiting:
        taken = []
        for net in list(waiting):
            left, right = spans[net]
            right = max(right, left + RAIL_MIN_LENGTH)
            if any(left < r + WIRE_SPACE and l < right + WIRE_SPACE for l, r in taken):
                continue
            for pin in row.rail_pins:
                if pin.net == net:
                    pin.track = track
            waiting.remove(net)
            taken.append((left, right))
        track += 1
    row.outer_tracks = track


def place_rail_pins(rows, rails, row_of):
    """Rail pins at the placed blocks: every drain of the driver in the band facing the rail,
    and the gate contact of each load."""
    placed_by_name = {pb.block.name: (row, pb) for row in rows for pb in row.blocks}
    for net, boundary, driver, loads in rails:
        row, pb = placed_by_name[driver]
        side = row.facing(boundary)
        items, offset = pb.block.part(side)
        drains = [offset + i for i, item in enumerate(items) if item == net and pb.contacted[(side, offset + i)]]
        if not drains:
            raise ValueError(f"{driver}: no {side} drain of {net} to take to rail {boundary}")
        for column in drains:
            row.rail_pins.append(RailPin(net, boundary, driver, "drain", side, pb.x[column]))
        for load in loads:
            row, pb = placed_by_name[load]
            side = row.facing(boundary)
            column = next(c for c, level, n in pb.contacts if n == net)
            level = next(level for c, level, n in pb.contacts if n == net)
            if level != side + "r":
                raise ValueError(f"{load}: {net} contacted at the {level} row, its rail faces {side}")
            row.rail_pins.append(RailPin(net, boundary, load, "gate", side, pb.x[column], level=level))


def first_load_x(rows, block_name, net, rails, default):
    """Start row 3 so that the sensing buffer's input sits over the sensing ring's output."""
    for rail_net, boundary, driver, loads in rails:
        if rail_net != net or block_name not in loads:
            continue
        for row in rows:
            for pb in row.blocks:
                if pb.block.name == driver:
                    items, offset = pb.block.part(row.facing(boundary))
                    xs = [pb.x[offset + i] for i, item in enumerate(items) if item == net]
                    return max(default, snap(min(xs) - 2 * LANE, 10))
    return default


def draw(rows, risers, ports, width, height, xs):
    strap_vss, strap_vdd = xs
    canvas = Canvas()
    for row in rows:
        transform = row.transform(canvas)
        for placed_block in row.blocks:
            draw_block(row, placed_block, transform)
        draw_lanes_and_tracks(row, transform)

        # pSD over the pmos band
        transform.box(PSD, 0, row.y_p - half(row.band_p) - PSD_OVER_PGATE, width, row.y_p - half(row.band_p) + row.band_p + PSD_OVER_PGATE)

    # rails, ties and wells at every row boundary
    boundaries = [0]
    for row in rows:
        boundaries.append(row.base + row.height)
    for k, y in enumerate(boundaries):
        supply = "VSS" if k % 2 == 0 else "VDD"
        canvas.box(METAL1, 0, y - RAIL // 2, width, y + RAIL // 2)
        x = 400
        while x + TIE_LENGTH <= width - 400:
            canvas.box(ACTIV, x, y - CONT_PAD // 2, x + TIE_LENGTH, y + CONT_PAD // 2)
            contacts = (TIE_LENGTH - 2 * CONT_IN_ACTIV + CONT_SPACE) // CONT_PITCH
            first = x + half(TIE_LENGTH - (contacts * CONT_PITCH - CONT_SPACE))
            for c in range(contacts):
                canvas.box(CONT, first + c * CONT_PITCH, y - CONT_SIZE // 2, first + c * CONT_PITCH + CONT_SIZE, y + CONT_SIZE // 2)
            if supply == "VSS":
                canvas.box(PSD, x - TIE_PSD_OVER, y - CONT_PAD // 2 - TIE_PSD_OVER, x + TIE_LENGTH + TIE_PSD_OVER, y + CONT_PAD // 2 + TIE_PSD_OVER)
            x += TIE_PITCH
        if supply == "VDD":
            below, above = rows[k - 1], rows[k]
            low = below.transform(canvas).y(below.y_p - half(below.band_p) - NWELL_OVER_PACTIV)
            high = above.transform(canvas).y(above.y_p - half(above.band_p) - NWELL_OVER_PACTIV)
            canvas.box(NWELL, 0, min(low, high), width, max(low, high))
    draw_rails(rows, canvas, boundaries)

    # risers
    for net, (x, spanned) in risers.items():
        ys = [rows[i].transform(canvas).y(rows[i].y_track(rows[i].tracks[net])) for i in spanned]
        canvas.box(METAL3, x - WIRE // 2, min(ys) - VIA_SIZE // 2 - VIA_ENDCAP, x + WIRE // 2, max(ys) + VIA_SIZE // 2 + VIA_ENDCAP)
        for y in ys:
            canvas.centred(VIA2, x, y, VIA_SIZE, VIA_SIZE)

    # supply straps on Metal3 with via stacks at their rails
    straps = {"VSS": (strap_vss,), "VDD": (strap_vdd,)}
    for k, y in enumerate(boundaries):
        for left in straps["VSS" if k % 2 == 0 else "VDD"]:
            canvas.box(METAL2, left, y - RAIL // 2 + 50, left + STRAP, y + RAIL // 2 - 50)
            for c in range(2):
                vx = left + 200 + c * (VIA_SIZE + 220)
                canvas.box(VIA1, vx, y - VIA_SIZE // 2, vx + VIA_SIZE, y + VIA_SIZE // 2)
                canvas.box(VIA2, vx, y - VIA_SIZE // 2, vx + VIA_SIZE, y + VIA_SIZE // 2)
    for lefts in straps.values():
        for left in lefts:
            canvas.box(METAL3, left, -RAIL // 2, left + STRAP, height + RAIL // 2)
    canvas.label(METAL3, "VSS", strap_vss, 0, strap_vss + STRAP, 2000)
    canvas.label(METAL3, "VDD", strap_vdd, boundaries[1] - 1000, strap_vdd + STRAP, boundaries[1] + 1000)

    # signal ports: on the net's own track, or on its lane where one lane is the whole net
    for net in ports:
        if net in ("VDD", "VSS"):
            continue
        for row in rows:
            if net in row.tracks:
                left = row.spans[net][0]
                y = row.transform(canvas).y(row.y_track(row.tracks[net]))
                canvas.label(METAL2, net, left, y - WIRE // 2, left + VIA_PAD_X, y + WIRE // 2)
                break
        else:
            row, pin = next((row, pin) for row in rows for pin in row.pins if pin.net == net and pin.side == "b")
            y0, y1 = sorted(row.transform(canvas).y(v) for v in (row.y_gate_n, row.y_gate_p))
            canvas.label(METAL1, net, pin.x - M1_LANE // 2, y0, pin.x + M1_LANE // 2, y1)
    return canvas


def write(canvas, path):
    library = gdstk.Library("ms_osc", unit=1e-6, precision=1e-9)
    top = library.new_cell("ms_osc")
    for layer, x0, y0, x1, y1 in canvas.shapes:
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))
    for layer, text, x, y in canvas.labels:
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main(arguments):
    """python3 layout/ms_osc.py [SPICE_FOLDER [GDS]]: another folder draws a re-sized variant."""
    global SPICE
    output = OUTPUT
    if arguments:
        SPICE = Path(arguments[0]).resolve()
    if len(arguments) > 1:
        output = Path(arguments[1]).resolve()
    rows, risers, ports, width, height, xs = build()
    canvas = draw(rows, risers, ports, width, height, xs)
    write(canvas, output)
    tracks = " ".join(str(row.track_count) for row in rows)
    low = min(shape[2] for shape in canvas.shapes)
    high = max(shape[4] for shape in canvas.shapes)
    print(f"ms_osc: {width / 1000:.2f} x {(high - low) / 1000:.2f} um, {len(rows)} rows, tracks per row {tracks}")
    print(f"wrote {output}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
