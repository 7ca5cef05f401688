"""Folding and stacking of matched groups."""

import math
from collections import Counter
from dataclasses import dataclass

import networkx as nx

GRID = 0.005


@dataclass(frozen=True)
class Edge:
    """A transistor (or a unit of one) as an edge of the diffusion graph, counted n times."""
    device: str
    source: str
    drain: str
    count: int = 1
    unit: int = 0


@dataclass(frozen=True)
class Finger:
    device: str
    left: str
    right: str
    unit: int = 0

    def source_left(self, source):
        return self.left == source


def grid_units(width, what="width"):
    """A width in um as a whole number of 5 nm grid steps."""
    units = round(width / GRID)
    if units <= 0 or abs(units * GRID - width) > 1e-9:
        raise ValueError(f"{what} {width:g} um is not on the 5 nm grid")
    return units


def from_units(units):
    return round(units * GRID, 6)


def group_width(widths):
    """W_g, the greatest common divisor of the widths on the 5 nm grid (Eq. 2)."""
    if not widths:
        raise ValueError("a group needs at least one width")
    return from_units(math.gcd(*[grid_units(width) for width in widths]))


def multiplicities(widths, unit_width):
    """n_i = W_i / W_g for every width."""
    base = grid_units(unit_width)
    counts = []
    for width in widths:
        units = grid_units(width)
        if units % base:
            raise ValueError(f"width {width:g} um is not a multiple of W_g = {unit_width:g} um")
        counts.append(units // base)
    return counts


def degrees(edges):
    """Degree of every vertex, each edge counted with its multiplicity."""
    found = Counter()
    for edge in edges:
        found[edge.source] += edge.count
        found[edge.drain] += edge.count
    return dict(found)


def odd_vertices(edges):
    return sorted(net for net, degree in degrees(edges).items() if degree % 2)


def fragmentation(edges, unit_width, min_width):
    """(M, open): the least M that makes every degree even, or an open trail where M = 2 cannot be drawn."""
    odd = odd_vertices(edges)
    if not odd:
        return 1, False
    half = grid_units(unit_width) / 2
    on_grid = half == int(half)
    if on_grid and from_units(half) >= min_width - 1e-9:
        return 2, False
    if len(odd) == 2:
        return 1, True

    # Name the cause that rules out M = 2
    names = sorted({edge.device for edge in edges})
    if on_grid:
        cause = f"W_g / 2 = {unit_width / 2:g} um is under the smallest width {min_width:g} um"
    else:
        cause = f"W_g / 2 = {unit_width / 2:g} um is off the 5 nm grid (W_g = {unit_width:g} um is an odd number of steps)"
    raise ValueError(f"devices {', '.join(names)}: {len(odd)} odd vertices ({', '.join(odd)}) need M = 2, "
                     f"but {cause}")


def admissible_folds(unit_width, fragments, min_width, limit=64):
    """Every N_F up to limit that keeps W_d = W_g / (M N_F) on the grid and at or above the smallest width (Eq. 3)."""
    units = grid_units(unit_width)
    folds = []
    for count in range(1, limit + 1):
        if units % (fragments * count):
            continue
        if from_units(units // (fragments * count)) >= min_width - 1e-9:
            folds.append(count)
    return folds


def finger_width(unit_width, fragments, folds):
    units = grid_units(unit_width)
    if units % (fragments * folds):
        raise ValueError(f"W_g = {unit_width:g} um does not divide into {fragments * folds} fingers on the 5 nm grid")
    return from_units(units // (fragments * folds))


def components(edges):
    """The connected parts of the diffusion graph, each a list of edges, in the order of first appearance."""
    graph = nx.MultiGraph()
    for edge in edges:
        graph.add_edge(edge.source, edge.drain)
    parts = []
    for nets in nx.connected_components(graph):
        part = [edge for edge in edges if edge.source in nets]
        parts.append(part)
    parts.sort(key=lambda part: edges.index(part[0]))
    return parts


def expanded_graph(edges, fragments, folds):
    graph = nx.MultiGraph()
    for edge in edges:
        for _ in range(edge.count * fragments * folds):
            graph.add_edge(edge.source, edge.drain, device=edge.device, unit=edge.unit)
    return graph


def euler_trail(edges, fragments, folds, start=None, closed=True):
    """Fingers in gate order along a closed (or open) Euler trail, from start where given."""
    graph = expanded_graph(edges, fragments, folds)
    if closed:
        if not nx.is_eulerian(graph):
            raise ValueError(f"devices {', '.join(sorted({e.device for e in edges}))}: no closed Euler trail")
        if start is not None and start not in graph:
            raise ValueError(f"start vertex {start} is not in the group")
        steps = nx.eulerian_circuit(graph, source=start, keys=True)
    else:
        odd = [net for net, degree in graph.degree() if degree % 2]
        if len(odd) != 2:
            raise ValueError(f"devices {', '.join(sorted({e.device for e in edges}))}: an open trail needs two odd vertices")
        if start is not None and start not in odd:
            raise ValueError(f"an open trail must start at {' or '.join(sorted(odd))}, not {start}")
        steps = nx.eulerian_path(graph, source=start if start is not None else sorted(odd)[0], keys=True)
    fingers = []
    for left, right, key in steps:
        data = graph.edges[left, right, key]
        fingers.append(Finger(data["device"], left, right, data["unit"]))
    return fingers


def hub(edges):
    """The vertex every edge touches while each other vertex belongs to one device, or None."""
    common = set.intersection(*[{edge.source, edge.drain} for edge in edges])
    for net in sorted(common):
        others = {}
        for edge in edges:
            if edge.source == edge.drain:
                return None
            other = edge.drain if edge.source == net else edge.source
            others.setdefault(other, set()).add(edge.device)
        if all(len(devices) == 1 for devices in others.values()):
            return net
    return None


def symmetric_trail(edges, fragments, folds, pattern):
    """A closed trail of two-finger petals around the group's hub, mirror-symmetric about the stack centre.

    Each device keeps half of its petals on either side; a device with an odd petal count sits in the centre.
    The left half follows the pattern's letters (A for the first device, B for the second ...).
    """
    centre_net = hub(edges)
    if centre_net is None:
        raise ValueError(f"devices {', '.join(sorted({e.device for e in edges}))}: no symmetric trail "
                         "(the group has no common net with one device on every other net)")
    order = list(dict.fromkeys(edge.device for edge in edges))
    petals, outer = Counter(), {}
    for edge in edges:
        fingers = edge.count * fragments * folds
        if fingers % 2:
            raise ValueError(f"{edge.device}: {fingers} fingers cannot form two-finger petals")
        petals[edge.device] += fingers // 2
        outer[edge.device] = edge.drain if edge.source == centre_net else edge.source
    centre = [device for device in order if petals[device] % 2]
    if len(centre) > 1:
        raise ValueError(f"devices {', '.join(centre)} all have an odd number of petals; only one can sit in the centre")
    remaining = {device: petals[device] // 2 for device in order}
    letters = [order[ord(letter) - ord("A")] for letter in pattern if 0 <= ord(letter) - ord("A") < len(order)]
    left = []
    while any(remaining.values()):
        placed = False
        for device in letters or order:
            if remaining[device]:
                left.append(device)
                remaining[device] -= 1
                placed = True
        if not placed:
            for device in order:
                while remaining[device]:
                    left.append(device)
                    remaining[device] -= 1
    sequence = left + centre + left[::-1]
    fingers = []
    for device in sequence:
        fingers.append(Finger(device, centre_net, outer[device]))
        fingers.append(Finger(device, outer[device], centre_net))
    return fingers


def centroid(fingers, device):
    """Mean finger position of a device, in finger pitches from the first finger."""
    places = [index for index, finger in enumerate(fingers) if finger.device == device]
    if not places:
        raise ValueError(f"{device} has no finger in the stack")
    return sum(places) / len(places)


def orientation_count(fingers, device, source):
    """(fingers with the source on the left, fingers with it on the right) of one device."""
    left = sum(1 for finger in fingers if finger.device == device and finger.left == source)
    right = sum(1 for finger in fingers if finger.device == device and finger.right == source)
    return left, right
