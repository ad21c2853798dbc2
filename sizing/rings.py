# ------------------------------------------------------------------------------------------
# rings.py  sizing rings timed over temperature
# ------------------------------------------------------------------------------------------
"""Sizing rings: the product's ring topology at small scale, one length pair a flavor."""

import dataclasses

import ngrun

TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
POINTS = [(p, v) for p in ("tt", "ss", "sf", "ff") for v in (0.7, 0.8, 0.9)]


@dataclasses.dataclass(frozen=True)
class Flavor:
    ln: float          # nmos length, um
    lp: float          # pmos length, um
    k: int = 1         # stacked devices per side
    wn: float = 0.5    # um
    wp: float = 1.0    # um
    stages: int = 4    # inverting stages after the NAND (even)

    @property
    def tag(self):
        return f"n{int(self.ln * 1000)}_p{int(self.lp * 1000)}_k{self.k}_w{int(self.wn * 100)}_{int(self.wp * 100)}_s{self.stages}"


def _mos(name, d, g, s, b, kind, w, l, end_d, end_s):
    """One device with its junctions: end diffusions 0.34 um long, shared ones 0.19 um each side."""
    def junction(end):
        return (w * 0.34, 2 * (w + 0.34)) if end else (w * 0.19, w + 0.38)
    (ad, pd), (as_, ps) = junction(end_d), junction(end_s)
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{kind} w={w}u l={l}u "
            f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")


def stack(prefix, top, gate, bottom, body, kind, w, l, k, extra_gate=None):
    """k series devices from top to bottom, all gated by gate (and one more by extra_gate)."""
    gates = [gate] * k + ([extra_gate] if extra_gate else [])
    nodes = [top] + [f"{prefix}s{i}" for i in range(1, len(gates))] + [bottom]
    return [_mos(f"{prefix}{i}", nodes[i], g, nodes[i + 1], body, kind, w, l, i == 0, i == len(gates) - 1)
            for i, g in enumerate(gates)]


def subckts(f: Flavor, shift_mv=0.0):
    """The stage and NAND of a flavor. shift_mv raises every device's |Vth| by that much, for
    the mismatch sensitivity S: a DC source in series with each gate, in the sizing runs only."""
    def g(node, kind):
        return node if not shift_mv else f"{node}_{kind}"
    shift = []
    if shift_mv:
        shift = [f"VSN a a_n {shift_mv * 1e-3}", f"VSP a_p a {shift_mv * 1e-3}"]
    stage = [".subckt szstage a y vdd vss", *shift,
             *stack("mn", "y", g("a", "n"), "vss", "vss", "nmos", f.wn, f.ln, f.k),
             *stack("mp", "y", g("a", "p"), "vdd", "vdd", "pmos", f.wp, f.lp, f.k), ".ends"]
    shiftb = [f"VSNB b b_n {shift_mv * 1e-3}", f"VSPB b_p b {shift_mv * 1e-3}"] if shift_mv else []
    nand = [".subckt sznand a b y vdd vss", *shift, *shiftb,
            *stack("mn", "y", g("a", "n"), "vss", "vss", "nmos", f.wn, f.ln, f.k, extra_gate=g("b", "n")),
            *stack("mp", "y", g("a", "p"), "vdd", "vdd", "pmos", f.wp, f.lp, f.k),
            *stack("mq", "y", g("b", "p"), "vdd", "vdd", "pmos", f.wp, f.lp, 1), ".ends"]
    return stage + nand


def deck(f: Flavor, process, vdd, temps=TEMPS, shift_mv=0.0, first_period=None, options=""):
    nodes = [f"o{i}" for i in range(f.stages + 1)]
    ring = [f"XN o{f.stages} en o0 vdd 0 sznand"]
    ring += [f"XS{i} o{i - 1} o{i} vdd 0 szstage" for i in range(1, f.stages + 1)]
    guess = first_period or 2e-9
    lines = [f"* sizing ring {f.tag} {process} {vdd} V", ngrun.header(process), *subckts(f, shift_mv),
             f"Vdd vdd 0 {vdd}", f"Ven en 0 pwl(0 0 0.1n 0 0.2n {vdd})", *ring,
             f".option method=gear reltol=1e-4 {options}", f".save v({nodes[-1]})", ".control",
             f"let per = {guess}"]
    # each transient is sized from the period found at the temperature before
    for temp in temps:
        lines += [f"option temp={temp}", "let tstop = 12*per", "let tstep = per/400",
                  "tran $&tstep $&tstop",
                  f"meas tran ta when v({nodes[-1]})={vdd / 2} rise=4",
                  f"meas tran tb when v({nodes[-1]})={vdd / 2} rise=10",
                  "let per = (tb - ta)/6", f"print per"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def periods(f: Flavor, process, vdd, temps=TEMPS, shift_mv=0.0, name=None):
    """Period of the sizing ring at each temperature, seconds. A first run at the first
    temperature with a long window finds the scale."""
    name = name or f"ring_{f.tag}_{process}_{int(vdd * 100)}_{int(shift_mv * 10)}"
    try:
        return _periods(f, process, vdd, temps, shift_mv, name, "")
    except ngrun.RunError:
        # Retry with a 1e13 Ohm shunt on every node (sizing runs only), because the kit's MOS
        # models sometimes stop the operating point with 'timestep too small'.
        return _periods(f, process, vdd, temps, shift_mv, name + "_shunt", "rshunt=1e13")


def _periods(f, process, vdd, temps, shift_mv, name, options):
    probe = ngrun.run(name + "_probe", deck(f, process, vdd, temps[:1], shift_mv, first_period=_rough(f, process, vdd), options=options))
    values = ngrun.run(name, deck(f, process, vdd, temps, shift_mv, first_period=probe["per"][-1], options=options))
    found = values["per"]
    if len(found) != len(temps):
        raise ngrun.RunError(f"{name}: {len(found)} periods for {len(temps)} temperatures")
    return found


def _rough(f, process, vdd):
    """A period surely longer than the true one, for the first window: stage delay grows about
    with L^2 for long devices and with the stack, and falls steeply with supply."""
    length = max(f.ln, f.lp)
    per = 2 * (f.stages + 1) * 20e-12 * f.k * (1 + (length / 0.13) ** 1.7) * (0.9 / vdd) ** 6
    return 4 * per * {"ss": 6, "sf": 4, "tt": 3, "fs": 4, "ff": 2}[process]
