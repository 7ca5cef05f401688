"""Layout drawing tests"""

import hashlib

import klayout.db as kdb
import pytest

from doorstep import netlist, rules, sizing
from doorstep.draw import draw_cell, ring_reach, write_gds
from doorstep.layers import LAYERS
from doorstep.mos import contact_height, region_lengths

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"


# Test cells

def chain(device, gate, nets, width, length):
    """Return the fingers of one device over a sequence of region nets."""
    return [{"device": device, "gate": gate, "left": a, "right": b, "width": width, "length": length}
            for a, b in zip(nets, nets[1:])]


def stack(name, group, fingers, dummies=True, end_columns=1):
    return {"name": name, "group": group, "dummies": dummies, "end_columns": end_columns,
            "fingers": fingers}


def pair_cell():
    """Return the input pair: four stacks A B B A, each s-G-d-G-s."""
    units = {"A": ("M1", "inp", "s1", "outn"), "B": ("M2", "inn", "s2", "outp")}
    stacks = []
    for i, unit in enumerate("ABBA"):
        device, gate, source, drain = units[unit]
        stacks.append(stack(f"pair.{i}", "pair",
                            chain(device, gate, [source, drain, source], 25.0, 0.35)))
    return {"ports": ["inp", "inn", "outp", "outn", "s1", "s2", "vss"],
            "rows": [{"device": NMOS, "body": "vss", "stacks": stacks}]}


def tail_cell():
    """Return the cascoded tail sinks: one mirror stack under four cascode stacks."""
    drains = {"A": ("M5", "t1"), "B": ("M6", "t2"), "C": ("M9", "ibias")}
    blocks = "ABBA" * 6 + "C" + "ABBA" * 6
    fingers = []
    for unit in blocks:
        device, drain = drains[unit]
        fingers += chain(device, "ibias", ["vss", drain, "vss"], 6.0, 1.0)
    mirror = stack("sink.0", "sink", fingers)
    cascodes = {"A": ("M7", "t1", "s1"), "B": ("M8", "t2", "s2")}
    upper = []
    for i, unit in enumerate("ABBA"):
        device, source, drain = cascodes[unit]
        nets = [source, drain] * 12 + [source]
        upper.append(stack(f"cascode.{i}", "cascode", chain(device, "vcas", nets, 6.0, 0.5)))
    return {"ports": ["s1", "s2", "vcas", "ibias", "vss"],
            "rows": [{"device": NMOS, "body": "vss", "stacks": [mirror]},
                     {"device": NMOS, "body": "vss", "stacks": upper}]}


def pmos_cell():
    """Return one PMOS stack of two 2 um fingers in its n-well."""
    fingers = chain("M1", "g", ["s", "d", "s"], 2.0, 0.35)
    return {"ports": ["d", "g", "s", "vdd"],
            "rows": [{"device": PMOS, "body": "vdd", "stacks": [stack("p.0", "p", fingers)]}]}


def ends_cell():
    """Return one NMOS stack with two contact columns at its ends and no dummies."""
    fingers = chain("M1", "g", ["s", "d", "s", "d", "s"], 2.0, 0.35)
    return {"ports": ["d", "g", "s", "vss"],
            "rows": [{"device": NMOS, "body": "vss",
                      "stacks": [stack("n.0", "n", fingers, dummies=False, end_columns=2)]}]}


CELLS = {"pair": pair_cell, "tail": tail_cell, "pstack": pmos_cell, "nends": ends_cell}


# Stacks with more than one gate net

def trail(sequence, gates, width, length):
    """Return the fingers of a trail written as net, device, net, device, ..., net."""
    words = sequence.split()
    return [{"device": words[i], "gate": gates[words[i]], "left": words[i - 1],
             "right": words[i + 1], "width": width, "length": length}
            for i in range(1, len(words), 2)]


def one_row(device, body, stacks, ports):
    return {"ports": ports, "rows": [{"device": device, "body": body, "stacks": stacks}]}


def island_pair_cell():
    """Return a common-source pair in one ABBA island, one unit per half."""
    fingers = trail("d1 M1 s M2 d2 M2 s M1 d1", {"M1": "inp", "M2": "inn"}, 4.0, 0.35)
    return one_row(NMOS, "vss", [stack("pair.0", "pair", fingers)],
                   ["inp", "inn", "d1", "d2", "s", "vss"])


def nand2_stack_cell():
    """Return the series stack of a two-input NAND gate, two contact columns at the ends."""
    fingers = trail("out M1 x M2 vss M2 x M1 out", {"M1": "a", "M2": "b"}, 1.0, 0.35)
    return one_row(NMOS, "vss", [stack("nand.0", "nand", fingers, dummies=False, end_columns=2)],
                   ["a", "b", "out", "vss"])


def stacked_cell():
    """Return the twelve-finger stack of M1 to M4 with two gate nets."""
    gates = {"M1": "g12", "M2": "g12", "M3": "g34", "M4": "g34"}
    sequence = "d1 M3 d3 M3 d1 M1 s M2 d2 M4 d4 M4 d2 M4 d4 M4 d2 M2 s M1 d1 M3 d3 M3 d1"
    fingers = trail(sequence, gates, 2.0, 0.5)
    return one_row(NMOS, "vss", [stack("quad.0", "quad", fingers, end_columns=2)],
                   ["g12", "g34", "d1", "d2", "d3", "d4", "s", "vss"])


def series3_cell():
    """Return the PMOS pull-up of a three-input NOR gate, one series stack."""
    fingers = trail("vdd M1 x1 M2 x2 M3 out", {"M1": "a", "M2": "b", "M3": "c"}, 2.0, 0.35)
    return one_row(PMOS, "vdd", [stack("pull.0", "pull", fingers)],
                   ["a", "b", "c", "out", "vdd"])


def nand2_cell():
    """Return a whole NAND gate, its parallel PMOS pull-up in the mirrored upper row."""
    lower = trail("out M1 x M2 vss", {"M1": "a", "M2": "b"}, 1.0, 0.35)
    upper = trail("vdd M3 out M4 vdd", {"M3": "a", "M4": "b"}, 1.0, 0.35)
    return {"ports": ["a", "b", "out", "vdd", "vss"],
            "rows": [{"device": NMOS, "body": "vss", "stacks": [stack("down.0", "down", lower)]},
                     {"device": PMOS, "body": "vdd",
                      "stacks": [stack("up.0", "up", upper, dummies=False, end_columns=2)]}]}


def diode_mirror_cell():
    """Return a diode-connected mirror with an enable switch in series with its output."""
    fingers = trail("out M3 x M2 vss M1 d1", {"M1": "d1", "M2": "d1", "M3": "en"}, 2.0, 0.5)
    return one_row(NMOS, "vss", [stack("mirror.0", "mirror", fingers)],
                   ["d1", "en", "out", "vss"])


def sized_nand2_cell():
    """Return the sizer's own cell for the series stack of a two-input NAND gate."""
    return sizing.size(sizing.read_plan("tests/cases/layouts/nand2_sized.toml"))["cells"]["nand2_sized"]


HAND_CELLS = {"island_pair": island_pair_cell, "nand2_stack": nand2_stack_cell,
              "stacked": stacked_cell, "series3": series3_cell, "nand2": nand2_cell,
              "diode_mirror": diode_mirror_cell}
GATE_CELLS = {**HAND_CELLS, "nand2_sized": sized_nand2_cell}
ALL_CELLS = {**CELLS, **GATE_CELLS}


# Helpers

def region_of(layout, layer):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def um_box(values):
    return kdb.Box(*(rules.nm(v) for v in values))


def stacks_of(drawn):
    return [s for row in drawn["rows"] for s in row["stacks"]]


def pieces_along(region):
    """Return the boxes of a region sorted left to right."""
    return sorted((p.bbox() for p in region.each()), key=lambda b: b.left)


@pytest.fixture(scope="module", params=sorted(ALL_CELLS))
def drawn_cell(request):
    name = request.param
    layout, drawn = draw_cell(name, ALL_CELLS[name]())
    print(f"drew {name}: {drawn['area_um2']} um2")
    return name, layout, drawn


# Drawing checks

def test_top_cell_and_layers(drawn_cell, tmp_path):
    name, layout, drawn = drawn_cell
    path = write_gds(layout, tmp_path / f"{name}.gds")
    written = kdb.Layout()
    written.read(str(path))
    assert [cell.name for cell in written.top_cells()] == [name]
    present = set()
    for index in written.layer_indexes():
        info = written.get_info(index)
        if not written.top_cell().shapes(index).is_empty():
            present.add((info.layer, info.datatype))
    needed = ["diff", "tap", "poly", "licon", "npc", "li", "mcon", "met1", "via", "met2",
              "met2_label", "lvtn", "nsdm", "psdm", "boundary"]
    if any(row["device"] == PMOS for row in drawn["rows"]):
        needed.append("nwell")
    missing = [layer for layer in needed if LAYERS[layer] not in present]
    print(f"{name}: layers {sorted(present)}")
    assert not missing


def test_ports_labelled_on_met2(drawn_cell):
    name, layout, drawn = drawn_cell
    top = layout.top_cell()
    met2 = region_of(layout, "met2")
    labels = {}
    for shape in top.shapes(layout.layer(*LAYERS["met2_label"])).each():
        point = shape.text.trans.disp
        labels[shape.text.string] = met2.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count()
    print(f"{name}: labels {sorted(labels)}")
    assert sorted(labels) == sorted(ALL_CELLS[name]()["ports"])
    assert all(count == 1 for count in labels.values())


def test_everything_on_grid(drawn_cell):
    name, layout, drawn = drawn_cell
    grid = rules.nm(rules.GRID)
    top = layout.top_cell()
    off = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            off += sum(1 for p in points if p.x % grid or p.y % grid)
    print(f"{name}: {off} vertices off the {grid} nm grid")
    assert off == 0


def test_region_lengths_as_reported(drawn_cell):
    name, layout, drawn = drawn_cell
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    for entry in stacks_of(drawn):
        window = kdb.Region(um_box(entry["diffusion_bbox"]))
        measured = [b.width() / 1000 for b in pieces_along((diff & window) - poly)]
        reported = [r["length_um"] for r in entry["regions"]]
        print(f"{name} {entry['name']}: {len(measured)} regions, first {measured[:3]}")
        assert measured == pytest.approx(reported, abs=1e-9)


def test_dummy_pitch_equals_gate_pitch(drawn_cell):
    name, layout, drawn = drawn_cell
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    for entry in stacks_of(drawn):
        window = kdb.Region(um_box(entry["diffusion_bbox"]))
        gates = [b.left for b in pieces_along(diff & window & poly)]
        pitches = {(b - a) / 1000 for a, b in zip(gates, gates[1:])}
        expected = entry["fingers"] + (2 if entry["dummies"] else 0)
        print(f"{name} {entry['name']}: {len(gates)} gates at pitches {sorted(pitches)}")
        assert len(gates) == expected
        assert pitches == {entry["gate_pitch_um"]}
        if entry["dummies"]:
            assert entry["dummy_pitch_um"] == entry["gate_pitch_um"]


def test_dummies_short_to_their_diffusion():
    layout, drawn = draw_cell("pair", pair_cell())
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    licon = region_of(layout, "licon")
    li = region_of(layout, "li")
    for entry in stacks_of(drawn):
        window = kdb.Region(um_box(entry["diffusion_bbox"]))
        gates = pieces_along(diff & window & poly)
        outer = [r for r in entry["regions"] if r["kind"] == "dummy_outer"]
        assert [r["net"] for r in outer] == [entry["regions"][1]["net"], entry["regions"][-2]["net"]]
        for gate in (gates[0], gates[-1]):
            dummy_poly = poly.interacting(kdb.Region(gate))
            gate_contacts = licon.inside(dummy_poly)
            strap = li.interacting(gate_contacts)
            diff_contacts = licon.interacting(diff) & window
            shorted = not (strap.interacting(diff_contacts)).is_empty()
            print(f"pair {entry['name']}: dummy at x = {gate.left / 1000} um shorted to "
                  f"{outer[0]['net']}: {shorted}")
            assert gate_contacts.count() == 1
            assert shorted


def test_region_lengths_follow_the_rules():
    # Hand calculation: inner = 2 x licon.11 + licon.1, an end column adds licon.5a on
    # its outer side, and a second column sits one licon.1 + ct.2 further out.
    inner = 2 * 0.055 + 0.17
    end_one = 0.055 + 0.17 + 0.04
    end_two = end_one + 0.17 + 0.19
    for length in (0.35, 0.5, 1.0):
        for end_columns, end in ((1, end_one), (2, end_two)):
            fingers = chain("M1", "g", ["s", "d", "s"], 2.0, length)
            cell = {"ports": [], "rows": [{"device": NMOS, "body": "vss", "stacks": [
                stack("n.0", "n", fingers, dummies=False, end_columns=end_columns)]}]}
            _, drawn = draw_cell("ends", cell)
            entry = stacks_of(drawn)[0]
            lengths = [r["length_um"] for r in entry["regions"]]
            print(f"L = {length}, {end_columns} end columns: {lengths}, "
                  f"pitch {entry['gate_pitch_um']}")
            assert lengths == pytest.approx([end, inner, end])
            assert entry["gate_pitch_um"] == pytest.approx(length + inner)
            assert region_lengths(NMOS, length, end_columns) == pytest.approx(
                {"inner": inner, "end": end, "gate_pitch": length + inner})
    assert end_two / inner > 1.5


# Gate straps

CONDUCTORS = ("sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2")
JOINS = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
STRAP_LAYERS = ("poly", "licon", "li", "mcon", "met1")


def gate_nets_of(entry):
    """Return the gate nets of a stack entry in the order they first occur."""
    return list(dict.fromkeys(f["gate"] for f in entry["fingers"]))


def expected_pieces(entry):
    """Return the nets of a stack's regions and gates, left to right, dummies included."""
    fingers = entry["fingers"]
    regions = [fingers[0]["left"]] + [f["right"] for f in fingers]
    gates = [f["gate"] for f in fingers]
    if entry.get("dummies", True):
        gates = [regions[0]] + gates + [regions[-1]]
        regions = [regions[0]] + regions + [regions[-1]]
    return regions, gates


def stack_entries(cell):
    """Yield (row index, row, stack entry) of a cell dict."""
    for index, row in enumerate(cell["rows"]):
        for entry in row["stacks"]:
            yield index, row, entry


def extract(layout, names=CONDUCTORS):
    """Return a klayout net extraction over the given layers and its layer regions."""
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {"diff": l2n.make_layer(layout.layer(*LAYERS["diff"]), "diff")}
    for name in names:
        if name != "sd":
            layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    if "sd" in names:
        layers["sd"] = layers["diff"] - layers["poly"]
        l2n.register(layers["sd"], "sd")
    for name in names:
        l2n.connect(layers[name])
    for a, b in JOINS:
        if a in names and b in names:
            l2n.connect(layers[a], layers[b])
    if "met2" in names:
        labels = l2n.make_text_layer(layout.layer(*LAYERS["met2_label"]), "labels")
        l2n.connect(layers["met2"], labels)
    l2n.extract_netlist()
    return l2n, layers


def probe(l2n, region, box):
    """Return the extracted net under the centre of a box, which must lie on one."""
    net = l2n.probe_net(region, box.center())
    assert net is not None, f"no net under {box}"
    return net


def stack_pieces(layout, drawn_stack):
    """Return the region and gate boxes of a drawn stack, left to right."""
    diff = region_of(layout, "diff")
    poly = region_of(layout, "poly")
    window = kdb.Region(um_box(drawn_stack["diffusion_bbox"]))
    return pieces_along((diff & window) - poly), pieces_along(diff & window & poly)


def track_band(drawn, row, net):
    track = next(t for t in drawn["tracks"] if t["row"] == row and t["net"] == net)
    return kdb.Region(um_box(track["box_um"]))


@pytest.fixture(scope="module", params=sorted(GATE_CELLS))
def gate_cell(request):
    name = request.param
    cell = GATE_CELLS[name]()
    layout, drawn = draw_cell(name, cell)
    print(f"drew {name}: {drawn['width_um']:g} x {drawn['height_um']:g} um")
    return name, cell, layout, drawn


def test_each_gate_net_strapped_to_its_own_riser(gate_cell):
    name, cell, layout, drawn = gate_cell
    l2n, layers = extract(layout, STRAP_LAYERS)
    via = region_of(layout, "via")
    drawn_stacks = {s["name"]: s for s in stacks_of(drawn)}
    for row, _, entry in stack_entries(cell):
        _, gates = stack_pieces(layout, drawn_stacks[entry["name"]])
        _, expected = expected_pieces(entry)
        assert len(gates) == len(expected)
        offset = 1 if entry.get("dummies", True) else 0
        active = list(zip(gates, expected))[offset:len(gates) - offset]
        clusters = {}
        for box, net in active:
            clusters.setdefault(net, set()).add(probe(l2n, layers["poly"], box).cluster_id)
        print(f"{name} {entry['name']}: gate nets {list(clusters)} on li clusters {clusters}")
        assert list(clusters) == gate_nets_of(entry)
        assert all(len(ids) == 1 for ids in clusters.values())
        assert len({ids.pop() for ids in clusters.values()}) == len(clusters)
        for box, net in active:
            strap = probe(l2n, layers["poly"], box)
            risers = l2n.shapes_of_net(strap, layers["met1"], True).merged()
            assert risers.count() == 1, f"{net} strap meets {risers.count()} risers"
            cuts = via & risers
            assert not cuts.is_empty()
            assert (cuts - track_band(drawn, row, net)).is_empty(), f"{net} riser lands off its track"


def test_every_net_whole_and_apart(gate_cell):
    name, cell, layout, drawn = gate_cell
    l2n, layers = extract(layout)
    tap = region_of(layout, "tap")
    met2 = region_of(layout, "met2")
    seen = []
    drawn_stacks = {s["name"]: s for s in stacks_of(drawn)}
    for _, _, entry in stack_entries(cell):
        regions, gates = stack_pieces(layout, drawn_stacks[entry["name"]])
        region_nets, gate_nets = expected_pieces(entry)
        assert (len(regions), len(gates)) == (len(region_nets), len(gate_nets))
        seen += [(net, probe(l2n, layers["sd"], box)) for box, net in zip(regions, region_nets)]
        seen += [(net, probe(l2n, layers["poly"], box)) for box, net in zip(gates, gate_nets)]
    for index, row in enumerate(drawn["rows"]):
        ring = tap & kdb.Region(um_box(row["bbox"]))
        for piece in ring.each():
            corner = piece.bbox().p1
            seen.append((row["body"], probe(l2n, layers["tap"], kdb.Box(corner, corner + kdb.Vector(2, 2)))))
    for track in drawn["tracks"]:
        band = met2 & track_band(drawn, track["row"], track["net"])
        seen.append((track["net"], probe(l2n, layers["met2"], band.bbox())))

    # Check one extracted net per schematic net and back
    names, ids = {}, {}
    for net, found in seen:
        names.setdefault(net, set()).add(found.cluster_id)
        ids.setdefault(found.cluster_id, set()).add(net)
    print(f"{name}: {len(seen)} probes, nets {sorted(names)}")
    assert all(len(found) == 1 for found in names.values()), names
    assert all(len(found) == 1 for found in ids.values()), ids
    labelled = {net: found.name for net, found in seen if net in cell["ports"]}
    assert labelled == {net: net for net in cell["ports"]}


def test_tracks_and_facts_hold_every_gate_net(gate_cell):
    name, cell, layout, drawn = gate_cell
    drawn_stacks = {s["name"]: s for s in stacks_of(drawn)}
    for index, row in enumerate(cell["rows"]):
        needed = {row["body"]}
        for entry in row["stacks"]:
            needed |= set(gate_nets_of(entry))
            needed |= {f[side] for f in entry["fingers"] for side in ("left", "right")}
            assert drawn_stacks[entry["name"]]["gate"] == gate_nets_of(entry)
        tracks = {t["net"] for t in drawn["tracks"] if t["row"] == index}
        print(f"{name} row {index}: tracks {sorted(tracks)}")
        assert tracks == needed


def shape_digest(layout):
    """Return a SHA-256 over every shape and label of a flat cell."""
    top = layout.top_cell()
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                lines.append(f"{info.layer}/{info.datatype} text {shape.text.string} {point.x} {point.y}")
            elif shape.is_box():
                box = shape.box
                lines.append(f"{info.layer}/{info.datatype} box {box.left} {box.bottom} {box.right} {box.top}")
            else:
                points = " ".join(sorted(f"{p.x},{p.y}" for p in shape.polygon.each_point_hull()))
                lines.append(f"{info.layer}/{info.datatype} polygon {points}")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


# Digests of the cells as drawn once matched cells were given equal wiring (port tracks that take a via2,
# bands of like neighbours, tap columns between the stacks of a matched row) and the nets of other cells
# shared rows of track segments; a change that moves any shape of them must renew these on purpose
DRAWN_DIGESTS = {
    "nends": "fb63028ede79c9b421ea3ddf5dc189ff53503131c4070d0f2b4b77c035b9b212",
    "pair": "2ca10a5af1055af30e7d19047d86de5c4c5f4d2d8bcf2d9bd8b8cf6d49dff71a",
    "pstack": "c6fcfe1aa385aefebbd95566d17b58c325896ac2f5906387e78e8bf4994c785f",
    "tail": "07dc2fbff5e2ee2ba9a2e56ce940ca4f540807906d12bfcfa0fa753b9b508e0a",
    "vga_pair": "ba861f8dd871065097fd6780b1a871e5b697e83c74ddcf81a66048a6862330bb",
    "vga_tail": "6fef3bf58247343026701b8c4802f1e2ef4b6962bea127a2458da9dc31d4749b",
}


def test_drawn_cells_unchanged():
    sized = sizing.size(sizing.read_plan("tests/cases/layouts/vga_cells.toml"))
    cells = {name: make() for name, make in CELLS.items()}
    cells.update(sized["cells"])
    for name, cell in sorted(cells.items()):
        layout, _ = draw_cell(name, cell)
        found = shape_digest(layout)
        print(f"{name}: {found[:16]}")
        assert found == DRAWN_DIGESTS[name]


def series_stack(gates, width=2.0, dummies=True):
    fingers = trail("s M1 x1 M2 x2 M3 d", dict(zip(("M1", "M2", "M3"), gates)), width, 0.35)
    return one_row(NMOS, "vss", [stack("n.0", "n", fingers, dummies=dummies)], [])


def test_strap_level_cost():
    # Hand calculation: a level is licon.1 + li.3 = 0.34 um higher, and a gate riser is
    # ct.1 + 2 x 0.045 (via.4a over a 0.15 um via) + m1.2 = 0.40 um further right.
    rows = {}
    for gates in (("g", "g", "g"), ("a", "b", "b"), ("a", "b", "c")):
        _, drawn = draw_cell("series", series_stack(gates))
        left, bottom, right, top = drawn["rows"][0]["bbox"]
        rows[len(set(gates))] = (right - left, top - bottom)
        print(f"{len(set(gates))} gate nets: row {right - left:g} x {top - bottom:g} um, "
              f"cell {drawn['area_um2']} um2")
    for levels in (2, 3):
        assert rows[levels][0] - rows[1][0] == pytest.approx(0.40 * (levels - 1), abs=1e-9)
        assert rows[levels][1] - rows[1][1] == pytest.approx(0.34 * (levels - 1), abs=1e-9)


def series_row(gates, width, copies=15):
    """Return a row of copies of the series stack, wide enough that the ring's top and bottom set the reach."""
    stacks = []
    for index in range(copies):
        fingers = trail("s M1 x1 M2 x2 M3 d", dict(zip(("M1", "M2", "M3"), gates)), width, 0.35)
        stacks.append(stack(f"n.{index}", "n", fingers))
    return one_row(NMOS, "vss", stacks, [])


def test_latchup_reach_counts_strap_levels():
    # Hand calculation for nfet with dummies: the ring's near edge sits 0.19 + 0.17 + 0.235
    # = 0.595 um above the diffusion for one level and 0.34 um more for each further one,
    # its far edge 0.595 um below, so the reach is (W + 1.19 + 0.08 + 0.34 (levels - 1)) / 2
    # in a row wide enough that the ring's sides lie farther.
    cases = [(28.7, ("g", "g", "g"), 14.985), (28.7, ("a", "b", "b"), 15.155),
             (28.36, ("a", "b", "b"), 14.985), (28.36, ("a", "b", "c"), 15.155),
             (28.02, ("a", "b", "c"), 14.985)]
    for width, gates, reach in cases:
        cell = series_row(gates, width)
        if reach <= rules.LATCHUP_REACH:
            _, drawn = draw_cell("series", cell)
            print(f"W = {width} um, {len(set(gates))} gate nets: reach {reach} um, drawn")
        else:
            with pytest.raises(ValueError, match=rf"diffusion lies {reach:g} um from the tap ring"):
                draw_cell("series", cell)
            print(f"W = {width} um, {len(set(gates))} gate nets: reach {reach} um, refused")


def test_narrow_tall_stack_is_reached_from_the_sides():
    print("one series stack 40 um tall: its centre lies about 1.7 um from the ring's sides, so it is drawn")
    _, drawn = draw_cell("series", series_stack(("a", "b", "c"), 40.0))
    left, _, right, _ = drawn["rows"][0]["bbox"]
    assert right - left < 6.0
    print("fifteen of them side by side: (40 + 1.19 + 0.08 + 2 x 0.34) / 2 = 20.975 um from the top and bottom")
    with pytest.raises(ValueError, match="diffusion lies 20.975 um from the tap ring"):
        draw_cell("series", series_row(("a", "b", "c"), 40.0))


def test_ring_reach_takes_the_nearer_side():
    box = kdb.Box(0, 0, 2000, 40000)
    print("2 um x 40 um diffusion, ring 1 um to each side and 0.6 um above and below")
    assert ring_reach(box, -1000, 3000, -600, 40600) == 2000
    print("the same ring turned: the top and bottom are nearer")
    turned = kdb.Box(0, 0, 40000, 2000)
    assert ring_reach(turned, -600, 40600, -1000, 3000) == 2000
    print("a box off the ring's centre line is measured at its point nearest that line")
    assert ring_reach(kdb.Box(0, 0, 1000, 1000), -500, 9500, -500, 9500) == 1500


def test_contact_height_refuses_no_levels():
    assert contact_height("n", 1) == rules.nm(0.19 + 0.17)
    assert contact_height("p", 3) == rules.nm(0.235 + 2 * 0.34 + 0.17)
    with pytest.raises(ValueError, match="0 gate strap levels"):
        contact_height("n", 0)


def test_gate_schematics_match_cells():
    path = "tests/cases/gates/gate_cells.spice"
    for name, make in sorted(HAND_CELLS.items()):
        cell = make()
        circuit = netlist.read_cell(path, name)
        assert circuit.ports == cell["ports"]
        devices = {}
        for _, row, entry in stack_entries(cell):
            for finger in entry["fingers"]:
                devices.setdefault(finger["device"], []).append((row, finger))
        assert sorted(circuit.devices) == sorted(f"XM{d[1:]}" for d in devices)
        for device, fingers in devices.items():
            found = circuit.devices[f"XM{device[1:]}"]
            row = fingers[0][0]
            assert found.model.endswith(row["device"])
            assert found.pins["b"] == row["body"]
            assert {found.pins["g"]} == {f["gate"] for _, f in fingers}
            assert {found.pins["d"], found.pins["s"]} == {f[side] for _, f in fingers
                                                          for side in ("left", "right")}
            assert found.width == pytest.approx(sum(f["width"] for _, f in fingers))
            assert found.params["nf"] == len(fingers)
            assert found.length == fingers[0][1]["length"]
        print(f"{name}: {len(devices)} devices agree with {path}")


def test_sized_series_stack_keeps_both_gate_nets():
    _, drawn = draw_cell("nand2_sized", sized_nand2_cell())
    stacks = stacks_of(drawn)
    print(f"nand2_sized: gate nets {[s['gate'] for s in stacks]}, {drawn['area_um2']} um2")
    assert [sorted(s["gate"]) for s in stacks] == [["a", "b"]]


# Refusals

def refused(cell, pattern):
    with pytest.raises(ValueError, match=pattern) as caught:
        draw_cell("bad", cell)
    print(f"refused: {caught.value}")


def one_stack(fingers, device=NMOS):
    return {"ports": [], "rows": [{"device": device, "body": "vss",
                                   "stacks": [stack("bad.0", "bad", fingers)]}]}


def test_refuses_short_gate():
    refused(one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.345)), r"M1 has L = 0\.345 um")


def test_refuses_narrow_finger():
    refused(one_stack(chain("M1", "g", ["s", "d"], 0.415, 0.35)), r"M1 has a finger 0\.415 um wide")


def test_refuses_finger_off_grid():
    refused(one_stack(chain("M1", "g", ["s", "d"], 1.002, 0.35)), r"M1 .* off the 5 nm grid")


def test_refuses_unchained_fingers():
    fingers = chain("M1", "g", ["s", "d"], 2.0, 0.35) + chain("M2", "g", ["x", "s"], 2.0, 0.35)
    refused(one_stack(fingers), r"M1 ends on net d .*\(M2\) starts on net x")


def test_refuses_two_lengths():
    fingers = chain("M1", "a", ["s", "d"], 2.0, 0.35) + chain("M2", "b", ["d", "s"], 2.0, 0.5)
    refused(one_stack(fingers), r"fingers of different L share one diffusion")


def test_refuses_two_widths():
    fingers = chain("M1", "a", ["s", "d"], 2.0, 0.35) + chain("M2", "b", ["d", "s"], 1.0, 0.35)
    refused(one_stack(fingers), r"fingers of different width share one diffusion")


def test_refuses_unknown_device():
    refused(one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.35), device="nokit_fet"),
            r"unknown device 'nokit_fet'")


def test_refuses_three_end_columns():
    cell = one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.35))
    cell["rows"][0]["stacks"][0]["end_columns"] = 3
    refused(cell, r"end_columns is 3")


def test_refuses_unknown_port():
    cell = one_stack(chain("M1", "g", ["s", "d"], 2.0, 0.35))
    cell["ports"] = ["q"]
    refused(cell, r"port q is on no net")
