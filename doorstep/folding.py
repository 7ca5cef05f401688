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


def finger_counts(edges, fragments, folds):
    """{(device, source, drain): fingers} of a group, the units of each device taken together."""
    counts = Counter()
    for edge in edges:
        counts[(edge.device, edge.source, edge.drain)] += edge.count * fragments * folds
    return counts


def pattern_sequence(half, pattern):
    """The device order wanted in the left half of a stack, from the pattern's letters.

    The letters are taken in turn, each giving two fingers of its device while two are left, and the single
    fingers that remain go next to the centre.
    """
    order = list(half)
    letters = [order[ord(letter) - ord("A")] for letter in pattern if 0 <= ord(letter) - ord("A") < len(order)]
    letters = letters or order
    left = dict(half)
    wanted = []
    while any(left[device] >= 2 for device in letters):
        for device in letters:
            if left[device] >= 2:
                wanted += [device, device]
                left[device] -= 2
    for device in dict.fromkeys(letters + order):
        wanted += [device] * left[device]
    return wanted


def connected(counts, first, second):
    """True where the remaining fingers still join two nets."""
    graph = nx.MultiGraph()
    graph.add_nodes_from([first, second])
    graph.add_edges_from((key[1], key[2]) for key, number in counts.items() if number)
    return nx.has_path(graph, first, second)


def guided_trail(counts, start, wanted, order):
    """An Euler trail of counts from start (Fleury), taking the wanted device at each place where it can."""
    counts = Counter(counts)
    net, fingers = start, []
    while sum(counts.values()):
        place = len(fingers)
        choices = [key for key, number in counts.items() if number and net in key[1:]]
        choices.sort(key=lambda key: (place >= len(wanted) or key[0] != wanted[place], order.index(key[0]), key))
        chosen = choices[0]
        for key in choices:
            other = key[2] if net == key[1] else key[1]
            counts[key] -= 1
            bridge = other != net and counts[key] == 0 and not connected(counts, net, other)
            counts[key] += 1
            if not bridge:
                chosen = key
                break
        other = chosen[2] if net == chosen[1] else chosen[1]
        counts[chosen] -= 1
        fingers.append(Finger(chosen[0], net, other))
        net = other
    return fingers


def mirrored(fingers):
    """True where the finger at each place from one end is the mirror image of the one at that place from the other."""
    count = len(fingers)
    return count % 2 == 0 and all(
        fingers[index].device == fingers[count - 1 - index].device
        and (fingers[index].left, fingers[index].right) == (fingers[count - 1 - index].right, fingers[count - 1 - index].left)
        for index in range(count // 2))


SEARCH_STEPS = 200_000


def mirror_obstacle(per_device, odd):
    """Why no mirror-symmetric trail exists, given the odd vertices of the half graph, or None where one does."""
    uneven = [f"{device} has {number} finger{'s' if number > 1 else ''}"
              for device, number in per_device.items() if number % 2]
    if uneven:
        return f"{', '.join(uneven)}, and every device needs an even count, half on each side of the centre"
    if len(odd) > 2:
        shares = ", ".join(f"{device} {number // 2}" for device, number in per_device.items())
        return (f"half of every device's fingers ({shares}) leaves {len(odd)} odd vertices ({', '.join(odd)}), "
                f"and a path from the stack end to its centre allows two")
    return None


def balanced_centroid(fingers, sources):
    """True where every device has the same centroid and as many fingers with the source left as right."""
    devices = sorted({finger.device for finger in fingers})
    centroids = {round(centroid(fingers, device), 9) for device in devices}
    sides = [orientation_count(fingers, device, sources[device]) for device in devices]
    return len(centroids) == 1 and all(left == right for left, right in sides)


def centroid_trail(edges, fragments, folds, accept, budget, ends=lambda net: True):
    """(fingers, complete): the first closed trail in search order that is common-centroid and accepted.

    complete tells whether every closed trail was tried; the search stops after budget finger placements.
    """
    counts = Counter(finger_counts(edges, fragments, folds))
    sources = {edge.device: edge.source for edge in edges}
    total = sum(counts.values())
    keys = sorted(counts)
    steps = 0

    def walk(net, start, fingers):
        nonlocal steps
        if len(fingers) == total:
            return net == start and balanced_centroid(fingers, sources) and accept(fingers)
        for key in keys:
            if counts[key] and net in key[1:]:
                steps += 1
                if steps > budget:
                    return False
                other = key[2] if net == key[1] else key[1]
                counts[key] -= 1
                fingers.append(Finger(key[0], net, other))
                if walk(other, start, fingers):
                    return True
                fingers.pop()
                counts[key] += 1
        return False

    for start in sorted(net for net in {net for key in keys for net in key[1:]} if ends(net)):
        fingers = []
        if walk(start, start, fingers):
            return fingers, True
    return None, steps <= budget


def ordered_trail(order, pins, start):
    """(fingers, None) of devices in a given order from a stack end on start, or (None, place) of the first
    finger that shares no net with the one before it."""
    net, fingers = start, []
    for place, device in enumerate(order):
        source, drain = pins[device]
        if net not in (source, drain):
            return None, place
        other = drain if net == source else source
        fingers.append(Finger(device, net, other))
        net = other
    return fingers, None


def written_mirror(edges, written, ends=lambda net: True):
    """Mirror-symmetric stacks of a written finger order, one for each stack end that it can start on."""
    if not written or written != written[::-1] or len(written) % 2:
        return []
    pins = {edge.device: (edge.source, edge.drain) for edge in edges}
    half = written[:len(written) // 2]
    found = []
    for start in sorted(set(pins[half[0]])):
        left, _ = ordered_trail(half, pins, start)
        if left is not None and ends(start):
            found.append(left + [Finger(finger.device, finger.right, finger.left) for finger in reversed(left)])
    return found


def half_obstacle(edges, fragments, folds):
    """Why a group has no mirror-symmetric trail at this fragmentation and N_F, or None where it has one."""
    counts = finger_counts(edges, fragments, folds)
    per_device, degree = Counter(), Counter()
    for (device, source, drain), number in counts.items():
        per_device[device] += number
        degree[source] += number // 2
        degree[drain] += number // 2
    return mirror_obstacle(per_device, sorted(net for net, value in degree.items() if value % 2))


def symmetric_trail(edges, fragments, folds, pattern, accept=lambda fingers: True, admissible=(),
                    budget=SEARCH_STEPS, ends=lambda net: True, written=None):
    """A closed trail that is the mirror image of itself about the stack centre.

    Its left half runs from the stack end to the centre over half of every device's fingers, and its right half
    retraces that path. Such a trail therefore exists exactly when every device has an even number of fingers
    and the half graph has no more than two odd vertices (one at the end, one at the centre). Where it does not
    exist, the closed trails are searched for one with a common centroid and equal chirality that accept takes.
    Only nets that ends takes may lie at the stack ends. A written finger order (device names) is drawn where it
    is such a trail and balances the matched devices' diffusion no worse than the trail that follows the pattern.
    """
    names = ", ".join(sorted({edge.device for edge in edges}))
    counts = finger_counts(edges, fragments, folds)
    per_device = Counter()
    for (device, _, _), number in counts.items():
        per_device[device] += number
    half = {key: number // 2 for key, number in counts.items()}
    degree = Counter()
    for (_, source, drain), number in half.items():
        degree[source] += number
        degree[drain] += number
    odd = sorted(net for net, value in degree.items() if value % 2)
    obstacle = mirror_obstacle(per_device, odd)
    if obstacle:
        found, complete = centroid_trail(edges, fragments, folds, accept, budget, ends)
        if found:
            return found
        if complete:
            searched = "and no other closed trail gives every device the same centroid and chirality"
        else:
            searched = (f"and a search of {budget} finger placements found no other closed trail with the same "
                        f"centroid and chirality for every device")
        hint = (f"; N_F = {2 * folds} gives every device a mirror-symmetric trail" if 2 * folds in admissible
                else "; a pattern with twice the units of every device gives one")
        raise ValueError(f"devices {names}: no mirror-symmetric trail, because {obstacle}, {searched}{hint}")

    # Follow the pattern from every admissible stack end and keep the closest match
    order = list(dict.fromkeys(edge.device for edge in edges))
    halves = Counter()
    for (device, _, _), number in half.items():
        halves[device] += number
    wanted = pattern_sequence({device: halves[device] for device in order}, pattern)
    starts = [net for net in odd or sorted(degree, key=lambda net: (-degree[net], net)) if ends(net)]
    if not starts:
        raise ValueError(f"devices {names}: no mirror-symmetric trail ends on the nets asked for")
    best, score = None, None
    for start in starts:
        left = guided_trail(half, start, wanted, order)
        fingers = left + [Finger(finger.device, finger.right, finger.left) for finger in reversed(left)]
        matched = sum(finger.device == device for finger, device in zip(left, wanted))
        found = (imbalance(fingers, edges, per_device), -matched)
        if score is None or found < score:
            best, score = fingers, found

    # Draw the written order where it balances no worse
    written_stacks = sorted(written_mirror(edges, written, ends), key=lambda found: imbalance(found, edges, per_device))
    if written_stacks and imbalance(written_stacks[0], edges, per_device) <= score[0]:
        return written_stacks[0]
    return best


def imbalance(fingers, edges, per_device):
    """How unequally the own drain and source nets of devices with equal finger counts appear along a stack."""
    visits = Counter([fingers[0].left] + [finger.right for finger in fingers])
    pins = {edge.device: (edge.drain, edge.source) for edge in edges}
    names = list(pins)
    total = 0
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if per_device[first] != per_device[second]:
                continue
            for one, other in zip(pins[first], pins[second]):
                if one != other:
                    total += abs(visits[one] - visits[other])
    return total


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
