import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

# DEVICE SIZES, FROM THE SCHEMATIC (um)
UNIT_W, UNIT_L = 2.5, 177.83
BRIDGE_SIDE = 7.3
CH_IN = {"wn": 28.6, "ngn": 3, "wp": 0.3, "ngp": 1}
CH_FB = {"wn": 5.4, "ngn": 1, "wp": 27.7, "ngp": 3}
NMOS_L, PMOS_L = 0.45, 0.4
REPLICA_W = round(CH_IN["wn"] / CH_IN["ngn"], 3)  # one CH_IN finger
REPLICA_COUNT = 7  # in series, 21 x CH_IN
REPLICA_PITCH = 2.0

# ARRAY ORDER
# A and B are Rf units of legs a and b, a and b their Rin units, D a dummy tied to vss.
# Each group is mirror-symmetric about the middle, so every group has its centroid there.
HALF = "ABBAabBAABBA"
ARRAY = "D" + HALF + HALF[::-1] + "D"
PITCH = 4.0
GRID = 0.005

# LAYERS (layer, datatype)
ACTIV, GATPOLY, CONT, NWELL, PSD, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# KIT PCELLS
# The kit's PCells are run once each, one at a time, in KLayout; the cells are then placed here.
DEVICES = {
    "nmos_in": ("nmosHV", {"w": CH_IN["wn"], "l": NMOS_L, "ng": CH_IN["ngn"]}),
    "pmos_in": ("pmosHV", {"w": CH_IN["wp"], "l": PMOS_L, "ng": CH_IN["ngp"]}),
    "nmos_fb": ("nmosHV", {"w": CH_FB["wn"], "l": NMOS_L, "ng": CH_FB["ngn"]}),
    "pmos_fb": ("pmosHV", {"w": CH_FB["wp"], "l": PMOS_L, "ng": CH_FB["ngp"]}),
    "nmos_replica": ("nmosHV", {"w": REPLICA_W, "l": NMOS_L, "ng": 1}),
    "rhigh_unit": ("rhigh", {"w": UNIT_W, "l": UNIT_L, "b": 0}),
    "cmim_bridge": ("cmim", {"w": BRIDGE_SIDE, "l": BRIDGE_SIDE}),
}


def kit_cells():
    OUT.mkdir(parents=True, exist_ok=True)
    made = OUT / "wimshunt_core_devices.gds"
    lines = ["import pya", "layout = pya.Layout()", "layout.dbu = 0.001", "keep = []"]
    for name, (pcell, params) in DEVICES.items():
        text = {key: (f"{value}u" if key in "wl" else str(value)) for key, value in params.items()}
        lines += [f"variant = layout.create_cell({pcell!r}, 'SG13_dev', {text!r})",
                  f"cell = layout.create_cell({name!r})",
                  "cell.copy_tree(variant)", "keep.append(cell.cell_index())"]
    lines += ["options = pya.SaveLayoutOptions()", "options.clear_cells()",
              "[options.add_cell(index) for index in keep]", f"layout.write({str(made)!r}, options)"]
    script = OUT / "wimshunt_core_devices.py"
    script.write_text("\n".join(lines) + "\n")
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder and removes them again, so two builds at once (two fault copies) broke each other.
    # Each run gets a folder of its own.
    with tempfile.TemporaryDirectory() as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(PDK / "libs.tech" / "klayout"), TMPDIR=scratch)
        subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, env=env)
    return {cell.name: cell for cell in gdstk.read_gds(str(made)).cells if cell.name in DEVICES}


# DRAWING
class Core:
    def __init__(self, cells):
        self.cells = cells
        self.top = gdstk.Cell("wimshunt_core")
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(v / GRID) * GRID for v in (x0, y0, x1, y1))
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.box(METALS[level], x0, y0, x1, y1)

    def via(self, x, y, lower, upper):
        """A stack of single cuts from metal lower up to metal upper, with pads."""
        for level in range(lower, upper):
            cut, below, above = (0.42, 0.62, 1.7) if level == M5 else (0.19, 0.44, 0.44)
            self.box(CUTS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            self.metal(level, x - below / 2, y - below / 2, x + below / 2, y + below / 2)
            self.metal(level + 1, x - above / 2, y - above / 2, x + above / 2, y + above / 2)

    def place(self, name, x, y, sx=1, sy=1):
        rotation = 0 if sx == 1 else 3.141592653589793
        self.top.add(gdstk.Reference(self.cells[name], (x, y), rotation=rotation, x_reflection=sx * sy == -1))

    def label(self, level, text, x, y):
        self.top.add(gdstk.Label(text, (x, y), layer=METALS[level][0], texttype=25))

    # Channels: horizontal Metal2 tracks, one net a track, reached by vertical stubs on
    # Metal1 or Metal3 that cross the other tracks.
    def channel(self, name, nets, y0, step=1.0):
        for n, net in enumerate(nets):
            self.tracks[name, net] = {"y": y0 + n * step, "xs": []}
        return y0 + (len(nets) - 1) * step

    def y(self, channel, net):
        return self.tracks[channel, net]["y"]

    def stub(self, channel, net, level, x, y):
        track = self.tracks[channel, net]
        width = 0.3 if level == M1 else 0.4
        self.metal(level, x - width / 2, y, x + width / 2, track["y"])
        self.via(x, track["y"], min(level, M2), max(level, M2))
        track["xs"].append(x)

    def link(self, channel, other, net, x):
        """A Metal3 line joining the tracks of net in two channels."""
        self.stub(channel, net, M3, x, self.y(other, net))
        self.via(x, self.y(other, net), M2, M3)
        self.tracks[other, net]["xs"].append(x)

    def finish_tracks(self):
        for track in self.tracks.values():
            if track["xs"]:
                self.metal(M2, min(track["xs"]) - 0.22, track["y"] - 0.22, max(track["xs"]) + 0.22, track["y"] + 0.22)

    def mos(self, name, x, y, sx, sy, channel, gate, first, second):
        """A PCell MOS facing its channel (sy = +1: the channel is above), with a gate bar on that
        side and a comb of source and drain on the other. first takes strips 0, 2, second 1, 3."""
        cell = self.cells[name]
        strips = sorted((p.bounding_box() for p in cell.get_polygons(layer=8, datatype=0, depth=0)), key=lambda b: b[0][0])
        fingers = sorted((p.bounding_box() for p in cell.get_polygons(layer=5, datatype=0, depth=0)), key=lambda b: b[0][0])
        width = strips[0][1][1]
        X, Y = (lambda v: x + sx * v), (lambda v: y + sy * v)
        self.place(name, x, y, sx, sy)
        # gate bar and its contact
        left, right = fingers[0][0][0], fingers[-1][1][0]
        self.box(GATPOLY, X(left), Y(width + 0.1), X(right), Y(width + 0.9))
        self.box(TGO, X(left - 0.61), Y(-0.52), X(strips[-1][1][0] + 0.34), Y(width + 1.3))
        middle = (left + right) / 2
        self.box(CONT, X(middle - 0.08), Y(width + 0.42), X(middle + 0.08), Y(width + 0.58))
        self.metal(M1, X(middle - 0.18), Y(width + 0.32), X(middle + 0.18), Y(width + 0.68))
        self.stub(channel, gate, M1, X(middle), Y(width + 0.5))
        # comb
        for terminal, net, depth in ((0, first, 1.0), (1, second, 2.0)):
            xs = [(b[0][0] + b[1][0]) / 2 for b in strips[terminal::2]]
            for at in xs:
                self.metal(M1, X(at - 0.08), Y(0), X(at + 0.08), Y(-depth - 0.18))
                self.via(X(at), Y(-depth), M1, M2)
            self.metal(M2, X(min(xs) - 0.22), Y(-depth - 0.22), X(max(xs) + 0.22), Y(-depth + 0.22))
            end = X(xs[0] if terminal == 0 else xs[-1])
            self.via(end, Y(-depth), M2, M3)
            self.stub(channel, net, M3, end, Y(-depth))

    def string(self, name, x, y, sx, channel, gate_net, first, last):
        """REPLICA_COUNT copies of a one-finger MOS in series along x, facing their channel above.
        Each drain meets the next source in a Metal1 link below the string, the gates share one
        Metal1 bar above it, and the two ends reach the channel on Metal3 (first at x)."""
        cell = self.cells[name]
        strips = sorted((p.bounding_box() for p in cell.get_polygons(layer=8, datatype=0, depth=0)), key=lambda b: b[0][0])
        finger = [p.bounding_box() for p in cell.get_polygons(layer=5, datatype=0, depth=0)][0]
        width = strips[0][1][1]
        left, right = [(b[0][0] + b[1][0]) / 2 for b in strips]
        gate = (finger[0][0] + finger[1][0]) / 2
        X, Y = (lambda v: x + sx * v), (lambda v: y + v)
        count, pitch = REPLICA_COUNT, REPLICA_PITCH
        for k in range(count):
            at = k * pitch
            self.place(name, X(at), y, sx, 1)
            # gate bar and its contact
            self.box(GATPOLY, X(at + finger[0][0]), Y(width + 0.1), X(at + finger[1][0]), Y(width + 0.9))
            self.box(CONT, X(at + gate - 0.08), Y(width + 0.42), X(at + gate + 0.08), Y(width + 0.58))
            # link to the next device
            if k < count - 1:
                for v in (at + right, at + pitch + left):
                    self.metal(M1, X(v - 0.08), Y(0), X(v + 0.08), Y(-1.15))
                self.metal(M1, X(at + right - 0.08), Y(-1.15), X(at + pitch + left + 0.08), Y(-0.85))
        self.box(TGO, X(-0.27), Y(-0.52), X((count - 1) * pitch + strips[-1][1][0] + 0.34), Y(width + 1.3))
        self.metal(M1, X(gate - 0.18), Y(width + 0.32), X((count - 1) * pitch + gate + 0.18), Y(width + 0.68))
        self.stub(channel, gate_net, M1, X((count // 2) * pitch + gate), Y(width + 0.5))
        for net, v in ((first, left), (last, (count - 1) * pitch + right)):
            self.metal(M1, X(v - 0.08), Y(0), X(v + 0.08), Y(-2.0))
            self.via(X(v), Y(-2.0), M1, M3)
            self.stub(channel, net, M3, X(v), Y(-2.0))

    def tap(self, well, x0, x1, y):
        """A tap strip 1 um wide from x0 to x1 on y, of the substrate (p) or of an NWell (n)."""
        self.box(ACTIV, x0, y - 0.5, x1, y + 0.5)
        if well == "p":
            self.box(PSD, x0 - 0.1, y - 0.6, x1 + 0.1, y + 0.6)
        count = int((x1 - x0 - 0.32) / 0.5)
        for k in range(count + 1):
            cx = x0 + 0.23 + k * (x1 - x0 - 0.46) / count
            for cy in (y - 0.2, y + 0.2):
                self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        self.metal(M1, x0 + 0.05, y - 0.45, x1 - 0.05, y + 0.45)


def height(cell):
    """Height of a MOS cell's active area."""
    return max(p.bounding_box()[1][1] for p in cell.get_polygons(layer=1, datatype=0))


def chopper(core, flavour, channel, y_nmos, sy, nets):
    """Four transmission gates, mirror-symmetric about x = 0: the NMOS row on one side of the
    channel (sy = +1: below it), the PMOS row on the other. nets: a b ya yb ph1 ph1b ph2 ph2b."""
    a, b, ya, yb, ph1, ph1b, ph2, ph2b = nets
    nmos, pmos = core.cells[f"nmos_{flavour}"], core.cells[f"pmos_{flavour}"]
    order = [ph1, ph2, a, ya, yb, b, ph1b, ph2b]  # from the NMOS row outward, a and b mirrored
    first = y_nmos + sy * (height(nmos) + 1.5)
    last = first + sy * (len(order) - 1) * 1.0
    core.channel(channel, order if sy == 1 else order[::-1], min(first, last))
    y_pmos = last + sy * (1.5 + height(pmos))
    gates = [(ph1, ph1b, ya, a), (ph2, ph2b, yb, a), (ph2, ph2b, ya, b), (ph1, ph1b, yb, b)]
    for k, (gn, gp, out, into) in enumerate(gates):
        sx = 1 if k < 2 else -1
        base = sx * (-17.5 if k in (0, 3) else -8.5)
        core.mos(f"nmos_{flavour}", base, y_nmos, sx, sy, channel, gn, out, into)
        core.mos(f"pmos_{flavour}", base + sx * 4.0, y_pmos, sx, -sy, channel, gp, out, into)
    # well of the PMOS row and its tap
    y_tap = y_pmos + sy * 3.5
    low, high = sorted((y_pmos - sy * (height(pmos) + 1.6), y_tap + sy * 1.2))
    core.box(NWELL, -21.5, low, 21.5, high)
    core.tap("n", -20.5, 20.5, y_tap)
    return y_tap


def bridge(core, x, y, sx, top, bottom):
    """cap_cmim with its top plate and its bottom plate each taken up to the bottom channel."""
    core.place("cmim_bridge", x if sx == 1 else x - BRIDGE_SIDE, y)
    X = lambda v: x + sx * v
    exit_y = y + BRIDGE_SIDE + 2.2
    core.box(METALS[TM1], X(0.5), y + 5.0, X(2.2), exit_y + 0.85)
    core.via(X(1.35), exit_y, M3, TM1)
    core.stub("bottom", top, M3, X(1.35), exit_y)
    core.metal(M5, X(5.5), y + BRIDGE_SIDE + 0.5, X(6.5), exit_y + 0.4)
    core.via(X(6.0), exit_y, M3, M5)
    core.stub("bottom", bottom, M3, X(6.0), exit_y)


def leg_nets():
    """Top and bottom net of each array column. Leg a's chain runs left to right, leg b's right to
    left, so that ra and rb (and the replicas) lie mirrored."""
    columns = [None] * len(ARRAY)
    for leg, rf, rin, order in (("a", "A", "a", 1), ("b", "B", "b", -1)):
        units = [n for n, code in enumerate(ARRAY) if code == rf][::order]
        nodes = [f"r{leg}"] + [f"f{leg}{k}" for k in range(1, 10)] + [f"f{leg}"]
        for k, n in enumerate(units):
            columns[n] = (nodes[k + 1], nodes[k]) if k % 2 == 0 else (nodes[k], nodes[k + 1])
        for n, code in enumerate(ARRAY):
            if code == rin:
                columns[n] = (f"in{leg}", "j1" if leg == "a" else "j2")
    return [column or ("vss", "vss") for column in columns]


def build():
    core = Core(kit_cells())
    rail_avdd, rail_vss, link = 56.0, 60.0, 36.0
    # CH_FB at the bottom
    y = 0.5
    y_nmos_fb = y + 3.5 + height(core.cells["pmos_fb"]) + 1.5 + 7.0 + 1.5 + height(core.cells["nmos_fb"])
    chopper(core, "fb", "fb", y_nmos_fb, -1, ["fa", "fb", "outn", "outp", "fbph1", "fbph1b", "fbph2", "fbph2b"])
    core.metal(M1, -rail_avdd, y - 0.45, rail_avdd, y + 0.45)
    taps = [("avdd", y)]
    # substrate tap, replicas and bridges
    y_ptap = y_nmos_fb + 3.5
    core.tap("p", -rail_vss + 2, rail_vss - 2, y_ptap)
    core.metal(M1, -rail_vss, y_ptap - 0.45, rail_vss, y_ptap + 0.45)
    taps.append(("vss", y_ptap))
    y_cap = y_ptap + 2.0
    y_replica = y_ptap + 3.5
    first = max(y_cap + BRIDGE_SIDE + 2.2, y_replica + height(core.cells["nmos_replica"]) + 1.3) + 1.5
    # mirrored order about j1 and j2, so that the two legs see the same neighbours
    nets = ["avdd", "fa", "ra", "j1", "j2", "rb", "fb", "vss"] + [f"f{leg}{k}" for k in (2, 4, 6, 8) for leg in "ab"]
    last = core.channel("bottom", nets, first)
    bridge(core, -30.0, y_cap, 1, "j1", "fa")
    bridge(core, 30.0, y_cap, -1, "j2", "fb")
    core.string("nmos_replica", -20.0, y_replica, 1, "bottom", "avdd", "j1", "ra")
    core.string("nmos_replica", 20.0, y_replica, -1, "bottom", "avdd", "j2", "rb")
    core.link("fb", "bottom", "fa", link)
    core.link("fb", "bottom", "fb", -link)
    # resistor array
    y_array = last + 1.5
    # ina and inb between the supplies, so that both see the same neighbours
    tops = ["fa1", "fb1", "fa3", "fb3", "fa5", "fb5", "fa7", "fb7", "fa9", "fb9", "vss", "ina", "inb", "avdd"]
    last = core.channel("top", tops, y_array + UNIT_L + 1.6)
    for n, (top, bottom) in enumerate(leg_nets()):
        centre = (n - (len(ARRAY) - 1) / 2) * PITCH
        core.place("rhigh_unit", centre - UNIT_W / 2, y_array)
        core.stub("bottom", bottom, M1, centre, y_array - 0.28)
        core.stub("top", top, M1, centre, y_array + UNIT_L + 0.28)
    # CH_IN at the top
    y_ptap = last + 2.5
    core.tap("p", -rail_vss + 2, rail_vss - 2, y_ptap)
    core.metal(M1, -rail_vss, y_ptap - 0.45, rail_vss, y_ptap + 0.45)
    taps.append(("vss", y_ptap))
    y_ntap = chopper(core, "in", "in", y_ptap + 3.5, 1, ["inp", "inn", "ina", "inb", "inph1", "inph1b", "inph2", "inph2b"])
    core.metal(M1, -rail_avdd, y_ntap - 0.45, rail_avdd, y_ntap + 0.45)
    taps.append(("avdd", y_ntap))
    core.link("top", "in", "ina", -link)
    core.link("top", "in", "inb", link)
    # supplies: Metal4 rails on both sides, joined to the taps and to the supply tracks
    rails = {"avdd": rail_avdd, "vss": rail_vss}
    for net, at in taps:
        for side in (-1, 1):
            core.via(side * rails[net], at, M1, M4)
    for channel, net in (("bottom", "avdd"), ("bottom", "vss"), ("top", "vss"), ("top", "avdd")):
        for side in (-1, 1):
            core.tracks[channel, net]["xs"].append(side * rails[net])
            core.via(side * rails[net], core.y(channel, net), M2, M4)
    core.finish_tracks()
    extent = y_ntap + 1.0
    for net, at in rails.items():
        for side in (-1, 1):
            core.metal(M4, side * at - 1.0, 0.0, side * at + 1.0, extent)
        core.label(M4, net, -at, extent / 2)
    # port labels on the tracks
    for channel, net in (("in", "inp"), ("in", "inn"), ("in", "inph1"), ("in", "inph1b"), ("in", "inph2"),
                         ("in", "inph2b"), ("bottom", "j1"), ("bottom", "j2"), ("fb", "outp"), ("fb", "outn"),
                         ("fb", "fbph1"), ("fb", "fbph1b"), ("fb", "fbph2"), ("fb", "fbph2b")):
        core.label(M2, net, min(core.tracks[channel, net]["xs"]), core.y(channel, net))
    library = gdstk.Library("wimshunt_core", unit=1e-6, precision=1e-9)
    library.add(core.top, *core.top.dependencies(True))
    out = OUT / "wimshunt_core.gds"
    library.write_gds(str(out))
    print(f"wrote {out}, {core.top.bounding_box()}")


if __name__ == "__main__":
    build()
