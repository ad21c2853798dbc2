# ------------------------------------------------------------------------------------------
# ms_osc.py  gdstk layout of the drawn core ms_osc
# ------------------------------------------------------------------------------------------
"""Draws ms_osc (both rings, their buffers and first counter stages) on IHP SG13G2 and
writes build/layout/ms_osc.gds.

Devices, sizes, stack depths and stage counts are read from the schematics in spice/, so a
re-sized stage or a longer ring is drawn again by running this script. Every coordinate is
an integer number of nanometres on the 5 nm grid.

The core is built of rows. A row holds, from its VSS rail up: the nmos band, a routing
channel of Metal2 tracks, the pmos band and the VDD rail; odd rows are mirrored so that
neighbours share a rail and the pmos of two rows share one NWell. A block is a run of gate
columns over one nmos and one pmos active strip. Every terminal that leaves its block rises
or falls on a Metal1 lane to a Metal2 track of the channel; Metal3 risers join rows.
"""

import math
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
RISER_PITCH = 1260         # Metal3 risers three tracks apart: ring nets stay weakly coupled
RING_GAP_MAX = 1000        # most extra space where a sensing block meets a reference block

# Devices
N_FINGER_MAX = 2000        # widest nmos finger; wider devices are split
P_FINGER_MAX = 1000        # widest pmos finger
RING_ROWS = None           # even, so that both rings end where they start; None: the even
                           # count that gives the ring rows about the counter rows' width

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
    that its gates line up with the nmos side."""
    a, b, y, vdd, vss = cell_def.ports
    nmos = [d for d in cell_def.devices if d.kind == "n"]
    pmos = [d for d in cell_def.devices if d.kind == "p"]
    enable = [d for d in pmos if d.gate == b]
    stack = [d for d in pmos if d.gate != b]
    if len(enable) != 1:
        raise ValueError(f"{cell_def.name}: expected one enable pmos")
    count = fingers_needed(cell_def.devices)
    width = lambda d: finger_width(d.w, count)
    n_path = chain(nmos, vss, y)
    if n_path[0].gate != b:
        raise ValueError(f"{cell_def.name}: the enable nmos must sit at VSS")
    n = strip(n_path, vss, count, width)
    p_path = [enable[0]] + list(reversed(chain(stack, vdd, y)))
    p = strip(p_path, vdd, count, width)
    return Block(name, n, p)


# ------------------------------------------------------------------------------------------
# Hand placements: the flip-flop and the buffers
# ------------------------------------------------------------------------------------------
# Each entry is a part of a block as diffusion nets and gate nets, left to right; the device
# between two diffusions with that gate is looked up in the schematic, so sizes follow it.
# The clocked devices of the first transmission gate and the slave keeper are not stacked over
# each other: their nmos and pmos gates take opposite clocks to the keeper's, and one column
# holding both would need the ckb track both below and above the ckp track.
TFF_BLOCKS = [
    ("clock", ["ckb", "CK", "VSS", "ckb", "ckp"], ["ckb", "CK", "VDD", "ckb", "ckp"]),
    ("tg1n",  ["Q", "ckb", "ma"],                 None),
    ("tg1p",  None,                               ["Q", "ckp", "ma"]),
    ("nor",   ["mb", "ma", "VSS", "CLR", "n5", "CLR", "mb"], ["mb", "ma", "p4", "CLR", "VDD"]),
    ("keep",  ["VSS", "mb", "n7", "ckp", "ma"],   ["VDD", "mb", "p6", "ckb", "ma"]),
    ("tg2",   ["mb", "ckp", "sa"],                ["mb", "ckb", "sa"]),
    ("slave", ["n12", "sb", "VSS", "CLR", "n11", "CLR", "n12", "ckb", "sa"],
              ["sa", "ckp", "p11", "sb", "p10", "CLR", "VDD"]),
    ("out",   ["sb", "sa", "VSS", "sa", "QB"],    ["sb", "sa", "VDD", "sa", "QB"]),
    ("outq",  ["VSS", "sb", "Q"],                 ["VDD", "sb", "Q"]),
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
    """Poly runs at each contact row and one contact per poly-connected group."""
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
        n_runs = [r for r in members if r[0] == "n"]
        p_runs = [r for r in members if r[0] == "p"]
        only_shared = [r for r in p_runs if all(shared(block, c) for c in range(r[1], r[2] + 1, 2))]
        kept += [r for r in members if r not in only_shared]
        level_runs = n_runs or p_runs
        level = level_runs[0][0]
        net = level_runs[0][3]

        # a column whose other contact row carries nothing of another net
        def quiet(column):
            other = poly_levels(block, column).get("p" if level == "n" else "n")
            return other is None or other == net or shared(block, column)

        candidates = [c for r in level_runs for c in range(r[1], r[2] + 1, 2)]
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
    tracks: dict = field(default_factory=dict)      # net -> track index
    spans: dict = field(default_factory=dict)       # net -> (left, right) of its track
    band_n: int = CONT_PAD
    band_p: int = CONT_PAD
    base: int = 0

    @property
    def mirrored(self):
        return self.index % 2 == 1

    # row-local heights
    @property
    def y_n(self):
        return RAIL_TO_ACTIV + half(self.band_n)

    @property
    def y_gate_n(self):
        return RAIL_TO_ACTIV + self.band_n + GATE_ROW_OFFSET

    def y_track(self, index):
        return self.y_gate_n + STRAP_TO_FIRST_TRACK + TRACK * index

    @property
    def track_count(self):
        return max(self.tracks.values(), default=-1) + 1

    @property
    def y_gate_p(self):
        return self.y_track(max(self.track_count - 1, 0)) + STRAP_TO_FIRST_TRACK

    @property
    def y_p(self):
        return self.y_gate_p + GATE_ROW_OFFSET + half(self.band_p)

    @property
    def height(self):
        return self.y_gate_p + GATE_ROW_OFFSET + self.band_p + RAIL_TO_ACTIV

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


def collect_pins(row):
    """Lane pins of every block: contacted diffusions off the rails and poly contacts."""
    for placed_block in row.blocks:
        block = placed_block.block
        for column in range(0, block.columns(), 2):
            for kind, side in (("n", "b"), ("p", "t")):
                net = block.item(kind, column)
                if net is None or not placed_block.contacted[(kind, column)] or net in ("VSS", "VDD"):
                    continue
                row.pins.append(Pin(net, placed_block.x[column], side))
        for column, level, net in placed_block.contacts:
            row.pins.append(Pin(net, placed_block.x[column], "b" if level == "n" else "t"))


def assign_tracks(row, quiet, ports):
    """Constrained left-edge assignment of the row's nets to channel tracks, bottom up. A net
    whose bottom pin shares a lane with another net's top pin must lie below it. A quiet net
    (a ring node) keeps the tracks beside it empty over its span, since a neighbour at the
    minimum space adds about 0.2 fF/um to it and couples one ring into the other."""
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
    for net, pins in by_net.items():
        xs = sorted({p.x for p in pins})
        if len(xs) == 1 and {p.side for p in pins} == {"b", "t"}:
            continue            # one lane joins the nmos and pmos pins
        if len(xs) == 1 and net not in ports:
            raise ValueError(f"row {row.index}: net {net} has a single pin")
        left, right = xs[0] - VIA_PAD_X // 2, xs[-1] + VIA_PAD_X // 2
        if right - left < TRACK_MIN_LENGTH:
            middle = left + half(right - left)
            left, right = middle - TRACK_MIN_LENGTH // 2, middle + TRACK_MIN_LENGTH // 2
        spans[net] = (left, right)
    waiting = sorted(spans, key=lambda n: spans[n][0])
    track, placed_below = 0, []
    while waiting:
        end, chosen = None, []
        for net in waiting:
            if any(low in waiting or low in chosen for low in below.get(net, ()) if low in spans):
                continue
            left, right = spans[net]
            if end is not None and left < end + WIRE_SPACE:
                continue
            if any(left < r and l < right and (quiet(net) or quiet(other)) for other, l, r in placed_below):
                continue
            chosen.append(net)
            end = right
        if not chosen and not placed_below:
            raise ValueError(f"row {row.index}: the lane constraints of {waiting} form a cycle")
        for net in chosen:
            row.tracks[net] = track
            waiting.remove(net)
        placed_below = [(net, *spans[net]) for net in chosen]
        track += 1
    row.spans = spans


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
        centre = row.y_n if kind == "n" else row.y_p
        for index, item in enumerate(items):
            column = offset + index
            if isinstance(item, Gate):
                left, right = x[column - 1], x[column + 1]
                if not placed_block.contacted[(kind, column - 1)]:
                    left = step_between(block, kind, x, column - 1)
                if not placed_block.contacted[(kind, column + 1)]:
                    right = step_between(block, kind, x, column + 1)
                draw.box(ACTIV, left, centre - half(item.w), right, centre - half(item.w) + item.w)
                continue
            if not placed_block.contacted[(kind, column)]:
                continue
            neighbours = [items[i].w for i in (index - 1, index + 1) if 0 <= i < len(items)]
            height = max(CONT_PAD, min(neighbours))
            low, high = centre - half(height), centre - half(height) + height
            draw.box(ACTIV, x[column] - CONT_PAD // 2, low, x[column] + CONT_PAD // 2, high)
            m1_low, m1_high = contacts_in(draw, x[column], low, high)
            draw.box(METAL1, x[column] - M1_LANE // 2, m1_low, x[column] + M1_LANE // 2, m1_high)
            if item == "VSS":
                draw.box(METAL1, x[column] - M1_LANE // 2, 0, x[column] + M1_LANE // 2, m1_low)
            elif item == "VDD":
                draw.box(METAL1, x[column] - M1_LANE // 2, m1_high, x[column] + M1_LANE // 2, row.height)
            elif kind == "n":
                for pin in row.pins:
                    if pin.x == x[column] and pin.side == "b" and pin.net == item:
                        pin.y = m1_high
            else:
                for pin in row.pins:
                    if pin.x == x[column] and pin.side == "t" and pin.net == item:
                        pin.y = m1_low

    # gate poly
    level_y = {"n": row.y_gate_n, "p": row.y_gate_p}
    for column in range(1, block.columns(), 2):
        g = gates_at(block, column)
        if "n" in g:
            bottom = row.y_n - half(g["n"].w) - GATE_ENDCAP
            draw.box(GATPOLY, x[column] - half(g["n"].l), bottom, x[column] - half(g["n"].l) + g["n"].l, row.y_gate_n)
        if "p" in g:
            top = row.y_p - half(g["p"].w) + g["p"].w + GATE_ENDCAP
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
# The core
# ------------------------------------------------------------------------------------------
def ring_blocks(ring_name):
    ring = cell(ring_name)
    blocks = []
    for name, nets, model in ring.instances:
        cell_def = cell(model)
        mapping = dict(zip(cell_def.ports, nets))
        mapping.update({net: f"{ring_name}.{name}.{net}" for d in cell_def.devices
                        for net in (d.drain, d.source) if net not in cell_def.ports})
        make = nand_block if model.startswith("ms_nand") else stage_block
        blocks.append(make(f"{ring_name}.{name}", cell_def).renamed(mapping))
    return ring, blocks


def interleave(first, second):
    """Both rings' blocks in one sequence, each ring in its own order, spread evenly."""
    keyed = [((i + 0.5) / len(first), 0, b) for i, b in enumerate(first)]
    keyed += [((i + 0.5) / len(second), 1, b) for i, b in enumerate(second)]
    return [b for _, _, b in sorted(keyed, key=lambda k: (k[0], k[1]))]


def build():
    osc = cell("ms_osc")
    tff = cell("ms_tff")
    ring_s, blocks_s = ring_blocks("ms_ring_s")
    ring_r, blocks_r = ring_blocks("ms_ring_r")
    top = {name: (nets, model) for name, nets, model in osc.instances}
    run_s, out_s = top["XRS"][0][:2]
    run_r, out_r = top["XRR"][0][:2]
    blocks_s = [b.renamed({"RUN": run_s, "OUT": out_s, **{f"n{i}": f"s.n{i}" for i in range(400)}}) for b in blocks_s]
    blocks_r = [b.renamed({"RUN": run_r, "OUT": out_r, **{f"n{i}": f"r.n{i}" for i in range(400)}}) for b in blocks_r]
    sequence = interleave(blocks_s, blocks_r)

    # flip-flops and buffers
    def flipflop(instance):
        nets, _ = top[instance]
        mapping = dict(zip(tff.ports, nets))
        local = {n for d in tff.devices for n in (d.drain, d.gate, d.source)} - set(tff.ports)
        mapping.update({n: f"{instance}.{n}" for n in local})
        return [b.renamed(mapping) for b in placed(tff, TFF_BLOCKS)]

    devices = {d.name: d for d in osc.devices}
    buffer_s = inverter_pair("buf_s", (devices["XMB1"], devices["XMB2"]), (devices["XMB3"], devices["XMB4"]))
    buffer_r = inverter_pair("buf_r", (devices["XMB5"], devices["XMB6"]), (devices["XMB7"], devices["XMB8"]))

    counter_blocks = ([buffer_s] + flipflop("XTS0") + flipflop("XTS1"),
                      [buffer_r] + flipflop("XTR0") + flipflop("XTR1"))

    # which diffusions need contacts
    occurrences = {}
    everything = sequence + [b for blocks in counter_blocks for b in blocks]
    for block in everything:
        for kind in "np":
            items, _ = block.part(kind)
            for item in items or []:
                net = item.net if isinstance(item, Gate) else item
                occurrences[net] = occurrences.get(net, 0) + 1
    for net in osc.ports:
        occurrences[net] = occurrences.get(net, 0) + 1

    # rows, bottom up: sensing flip-flops, the ring rows, reference flip-flops
    widths = [block_width(place_block(b, 0, occurrences)) + BLOCK_GAP for b in sequence]
    counter_width = max(sum(block_width(place_block(b, 0, occurrences)) + BLOCK_GAP for b in blocks)
                        for blocks in counter_blocks)
    ring_rows = RING_ROWS or max(2, 2 * round(sum(widths) / counter_width / 2))
    count = ring_rows + 2
    counter_rows = {0: counter_blocks[0], count - 1: counter_blocks[1]}

    # x plan: supply straps | risers | rows | risers of the ring rows
    strap_vss = 400
    strap_vdd = strap_vss + STRAP + STRAP_SPACE
    left_slots = [strap_vdd + STRAP + STRAP_SPACE + i * RISER_PITCH for i in range(ring_rows + 1)]
    x_rows = left_slots[-1] + RISER_ZONE_MARGIN + BLOCK_GAP

    rows = [Row(i) for i in range(count)]
    row_end = {}
    for index, blocks in counter_rows.items():
        x = x_rows
        for block in blocks:
            x = add_block(rows[index], block, x, occurrences) + BLOCK_GAP
        row_end[index] = x

    # ring rows: out along one row and back along the next, so each loop closes at its start
    share = sum(widths) / ring_rows
    row_of, filled = [], 0
    for width in widths:
        row_of.append(1 + min(ring_rows - 1, int((filled + width / 2) // share)))
        filled += width
    # Where a sensing block meets a reference block the gap grows, so that the two rings'
    # lanes stand apart; the ring rows then take the counter rows' width.
    counter_end = max(row_end.values())
    for index in range(1, count - 1):
        members = [b for b, r in zip(sequence, row_of) if r == index]
        if index % 2 == 0:
            members = [b.mirrored() for b in reversed(members)]
        natural = sum(block_width(place_block(b, 0, occurrences)) + BLOCK_GAP for b in members)
        meetings = sum(a.name.split(".")[0] != b.name.split(".")[0] for a, b in zip(members, members[1:]))
        room = counter_end - x_rows - natural - RISER_ZONE_MARGIN - 2 * RISER_PITCH
        extra = max(0, min(RING_GAP_MAX, room // max(meetings, 1))) // 10 * 10
        x = x_rows
        for k, block in enumerate(members):
            if k and members[k - 1].name.split(".")[0] != block.name.split(".")[0]:
                x += extra
            x = add_block(rows[index], block, x, occurrences) + BLOCK_GAP
        row_end[index] = x
    ring_end = max(row_end[i] for i in range(1, count - 1))
    right_slots = [ring_end + RISER_ZONE_MARGIN + i * RISER_PITCH for i in range(ring_rows)]
    width = max(max(row_end.values()), right_slots[-1]) + RISER_ZONE_MARGIN

    for row in rows:
        collect_pins(row)

    # nets that cross rows get Metal3 risers
    rows_of = {}
    for row in rows:
        for pin in row.pins:
            rows_of.setdefault(pin.net, set()).add(row.index)
    crossing = {net: sorted(r) for net, r in rows_of.items() if len(r) > 1}
    used, risers = [], {}
    for net, spanned in sorted(crossing.items(), key=lambda item: (-len(item[1]), item[0])):
        xs = [p.x for row in rows for p in row.pins if p.net == net]
        slots = right_slots if min(xs) > (x_rows + ring_end) / 2 else left_slots
        low, high = spanned[0], spanned[-1]
        for x in slots:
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

    for row in rows:
        assign_tracks(row, lambda net: net.startswith(("s.", "r.")) or net in (out_s, out_r), osc.ports)
    base = 0
    for row in rows:
        row.base = base
        base += row.height
    return rows, risers, osc.ports, width, base, (strap_vss, strap_vdd)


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
    print(f"ms_osc: {width / 1000:.2f} x {height / 1000:.2f} um, {len(rows)} rows, tracks per row {tracks}")
    print(f"wrote {output}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
