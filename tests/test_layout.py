"""Placement and route checks of the drawn core, read from the GDS that layout/abotemp_core.tcl draws."""
import os
import pathlib
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "abotemp_core.tcl"
PLANTED = ROOT / "tests" / "cases" / "quad_aabb.patch"

LAYERS = {"metal1": (68, 20), "via1": (68, 44), "metal2": (69, 20), "via2": (69, 44), "metal3": (70, 20)}
TEXT_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5)]
METALS = ("metal1", "metal2", "metal3")
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3")}
ROUTE_WIDTH = 0.4  # um, every force and sense line

# the branches as the schematic has them
BRANCHES = {"A": ("xq1", "xq2"), "B": ("xq3", "xq4")}
SWITCHES = {"A": ("xla", "xha"), "B": ("xlb", "xhb")}
PINS = {"A": "EA", "B": "EB"}
MAGIC_PROPERTY_NAME = 61  # Magic keeps each instance's name as this GDS property


def bitrev4(k):
    return int(f"{k:04b}"[::-1], 2)


def draw(script, folder):
    """Runs Magic on a layout script in folder and returns the GDS it writes."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so Magic cannot draw the core"
    assert shutil.which("magic"), "magic is not on PATH"
    rc = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    gds = folder / "abotemp_core.gds"
    assert run.returncode == 0 and gds.is_file(), f"Magic did not draw the core:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    return gds


class Core:
    """The drawn core: named instances, the top cell's own routing shapes and its labels."""

    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell("abotemp_core")
        assert self.top is not None, f"no cell abotemp_core in {gds}"
        self.dbu = self.layout.dbu
        self.instances = {}
        for inst in self.top.each_inst():
            name = inst.property(MAGIC_PROPERTY_NAME)
            if name is not None:
                assert name not in self.instances, f"instance name {name} appears twice"
                self.instances[name] = inst
        self.shapes = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(self.top.shapes(index))
            self.shapes[name] = list(region.each_merged()) if name in METALS else list(region.each())
        self.texts = []
        for layer, datatype in TEXT_LAYERS:
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                for shape in self.top.shapes(index).each():
                    if shape.is_text():
                        self.texts.append((shape.text.string, shape.text.trans.disp))

    def box(self, name):
        assert name in self.instances, f"no instance named {name} in the GDS"
        return self.instances[name].bbox()

    def centre(self, name):
        return self.box(name).center()

    def plate(self, name):
        """The emitter's metal1 plate of a kit PNP instance, in the top cell's coordinates."""
        inst = self.instances[name]
        index = self.layout.find_layer(*LAYERS["metal1"])
        plate = db.Region(inst.cell.begin_shapes_rec(index)).merged().bbox()
        assert not plate.empty(), f"{name} has no metal1"
        return plate.transformed(inst.cplx_trans)

    def um(self, value):
        return round(value * self.dbu, 4)


def check_centroids(core):
    centroids = {}
    for branch, devices in BRANCHES.items():
        points = [core.centre(device) for device in devices]
        centroids[branch] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    (ax, ay), (bx, by) = centroids["A"], centroids["B"]
    assert (ax, ay) == (bx, by), (f"common centroid broken: A (Q1, Q2) at ({core.um(ax)}, {core.um(ay)}) um, "
                                  f"B (Q3, Q4) at ({core.um(bx)}, {core.um(by)}) um")


def check_dummy_ring(core):
    pnps = {name: core.centre(name) for name, inst in core.instances.items() if "pnp" in inst.cell.name}
    assert len(pnps) == 16, f"the quad has {len(pnps)} PNP cells, not 16: {sorted(pnps)}"
    xs = sorted({p.x for p in pnps.values()})
    ys = sorted({p.y for p in pnps.values()})
    assert len(xs) == 4 and len(ys) == 4, f"the PNP cells are not on a 4 x 4 grid: columns {xs}, rows {ys}"
    steps = {b - a for a, b in zip(xs, xs[1:])} | {b - a for a, b in zip(ys, ys[1:])}
    assert len(steps) == 1, f"the PNP grid's pitch is not one: {sorted(core.um(s) for s in steps)} um"
    place = {name: (xs.index(p.x), ys.index(p.y)) for name, p in pnps.items()}
    active = [device for devices in BRANCHES.values() for device in devices]
    inner = {(1, 1), (1, 2), (2, 1), (2, 2)}
    for device in active:
        assert device in place, f"active device {device} is missing from the quad"
        assert place[device] in inner, f"active device {device} sits at {place[device]}, outside the inner four"
    dummies = {name: at for name, at in place.items() if name not in active}
    outer = {(i, j) for i in range(4) for j in range(4)} - inner
    assert set(dummies.values()) == outer and len(dummies) == 12, (
        f"the twelve outer places hold {sorted(dummies.items(), key=lambda item: item[1])}, not one dummy each")
    named = [name for name in dummies if not name.startswith("xqd")]
    assert not named, f"outer PNP cells not named as dummies: {named}"


class Routes:
    """Connected pieces of the top cell's metal1 to metal3 and the vias between them. The kit
    cells' shapes are left out, so a force line and a sense line that meet only at an emitter's
    plate are two pieces."""

    def __init__(self, core):
        self.core = core
        self.nodes = [(layer, poly) for layer in METALS for poly in core.shapes[layer]]
        self.parent = list(range(len(self.nodes)))
        self.index = {layer: [k for k, (l, _) in enumerate(self.nodes) if l == layer] for layer in METALS}
        self.vias = []  # (via layer, centre, lower node, upper node)
        for via_layer, (lower, upper) in VIAS.items():
            for via in core.shapes[via_layer]:
                centre = via.bbox().center()
                below = self.containing(lower, centre)
                above = self.containing(upper, centre)
                assert below is not None and above is not None, (
                    f"{via_layer} at ({core.um(centre.x)}, {core.um(centre.y)}) um lacks {lower} or {upper} in the top cell")
                self.vias.append((via_layer, centre, below, above))
                self.join(below, above)

    def containing(self, layer, point):
        for k in self.index[layer]:
            if self.nodes[k][1].bbox().contains(point) and self.nodes[k][1].inside(point):
                return k
        return None

    def root(self, k):
        while self.parent[k] != k:
            self.parent[k] = self.parent[self.parent[k]]
            k = self.parent[k]
        return k

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def vias_in(self, box):
        return [via for via in self.vias if via[0] == "via1" and box.contains(via[1])]

    def measure(self, piece):
        """Length of a piece on each metal (area over the route width) and its count of each via."""
        figures = {}
        for layer in METALS:
            area = sum(poly.area() for k, (l, poly) in enumerate(self.nodes) if l == layer and self.root(k) == piece)
            figures[layer] = round(area * self.core.dbu ** 2 / ROUTE_WIDTH, 4)
        for via_layer in VIAS:
            figures[via_layer] = sum(1 for via in self.vias if via[0] == via_layer and self.root(via[2]) == piece)
        return figures

    def has_text(self, piece, text):
        points = [at for string, at in self.core.texts if string == text]
        return any(self.root(k) == piece for k, (layer, poly) in enumerate(self.nodes)
                   for point in points if poly.bbox().contains(point) and poly.inside(point))


def branch_lines(core, routes, branch):
    """The force and the sense piece of a branch, each reaching both of its emitters."""
    pieces = {}
    for device in BRANCHES[branch]:
        vias = routes.vias_in(core.plate(device))
        assert len(vias) == 2, f"{device}'s emitter has {len(vias)} via1 cuts, not a force and a sense one"
        found = {routes.root(via[3]) for via in vias}
        assert len(found) == 2, f"{device}'s force and sense lines are joined outside its emitter"
        for piece in found:
            pieces.setdefault(piece, set()).add(device)
    assert len(pieces) == 2 and all(devices == set(BRANCHES[branch]) for devices in pieces.values()), (
        f"branch {branch}'s emitters are not joined by exactly one force and one sense route")
    sense = [piece for piece in pieces if routes.has_text(piece, PINS[branch])]
    assert len(sense) == 1, f"branch {branch}: {len(sense)} of its two routes carry the pin {PINS[branch]}"
    force = [piece for piece in pieces if piece != sense[0]][0]
    for switch in SWITCHES[branch]:
        reached = [via for via in routes.vias_in(core.box(switch)) if routes.root(via[3]) == force]
        assert reached, f"branch {branch}'s force route does not reach the crossbar switch {switch}"
    return force, sense[0]


def check_routes(core):
    routes = Routes(core)
    lines = {branch: branch_lines(core, routes, branch) for branch in BRANCHES}
    for k, kind in enumerate(("force", "sense")):
        a = routes.measure(lines["A"][k])
        b = routes.measure(lines["B"][k])
        assert all(a[layer] > 0 for layer in ("metal1", "metal2")), f"A's {kind} route is not on metal1 and metal2: {a}"
        assert a == b, f"{kind} routes differ: A {a}, B {b} (um of {ROUTE_WIDTH} um wire, vias counted)"


def check_unit_order(core):
    rows = sorted((core.centre(name).y, name[len("xm1_"):]) for name in core.instances if name.startswith("xm1_"))
    expected = ["d0"] + [str(bitrev4(row)) for row in range(16)] + ["d17"]
    found = [tag for _, tag in rows]
    assert found == expected, f"unit rows from the bottom: {found}, intended {expected}"
    pitch = rows[1][0] - rows[0][0]
    assert all(b[0] - a[0] == pitch for a, b in zip(rows, rows[1:])), "the unit rows are not evenly spaced"
    labels = {string: at for string, at in core.texts}
    for y, tag in rows[1:-1]:
        for gate, side in (("GL", 1), ("GH", -1)):
            at = labels.get(f"{gate}{tag}")
            assert at is not None, f"no pin {gate}{tag}"
            assert 0 < side * (at.y - y) < pitch / 2, (
                f"pin {gate}{tag} at y = {core.um(at.y)} um is not on unit {tag}'s row (y = {core.um(y)} um)")


CHECKS = [check_centroids, check_dummy_ring, check_routes, check_unit_order]


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    return Core(draw(SCRIPT, tmp_path_factory.mktemp("layout")))


def test_centroids_of_a_and_b_are_equal(core):
    check_centroids(core)


def test_twelve_dummies_ring_the_four(core):
    check_dummy_ring(core)


def test_force_and_sense_routes_alike_for_a_and_b(core):
    check_routes(core)


def test_units_in_bit_reversed_order(core):
    check_unit_order(core)


def test_planted_quad_aabb_breaks_the_centroid_alone(tmp_path):
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, copy / "layout" / SCRIPT.name)
    run = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PLANTED)], capture_output=True, text=True)
    assert run.returncode == 0, f"the planted patch does not apply:\n{run.stdout}{run.stderr}"
    planted = Core(draw(copy / "layout" / SCRIPT.name, tmp_path / "draw"))
    failed = []
    for check in CHECKS:
        try:
            check(planted)
        except AssertionError:
            failed.append(check.__name__)
    assert failed == ["check_centroids"], f"with the quad drawn A A over B B, these checks failed: {failed}"
