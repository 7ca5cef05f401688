"""Junction capacitance of a named node and the fold count"""

from collections import Counter
from dataclasses import dataclass

from doorstep import predict

POSITIONS = ("inner", "closed_end", "open_end")
SCENARIOS = {1: (True, False), 2: (True, True), 3: (False, False), 4: (False, True)}


@dataclass(frozen=True)
class Regions:
    """Area (um2) and perimeter (um) of one internal and one external region, and of a dummy's outer region.

    The gate-edge lengths are the parts of each perimeter that run along a gate.
    """

    inner_area: float
    inner_perimeter: float
    end_area: float
    end_perimeter: float
    outer_area: float = 0.0
    outer_perimeter: float = 0.0
    inner_gate: float = 0.0
    end_gate: float = 0.0
    outer_gate: float = 0.0

    def capacitances(self, per_area, per_perimeter, per_gate=None):
        """(C_i, C_e, C_outer) in fF by Eq. 4."""
        return (region_capacitance(self.inner_area, self.inner_perimeter, per_area, per_perimeter, self.inner_gate,
                                   per_gate),
                region_capacitance(self.end_area, self.end_perimeter, per_area, per_perimeter, self.end_gate,
                                   per_gate),
                region_capacitance(self.outer_area, self.outer_perimeter, per_area, per_perimeter, self.outer_gate,
                                   per_gate))


def scenario_regions(scenario, width, inner, end):
    """The regions of the scenario table (Eq. 4 inputs) for finger width W_d, K_i and K_e in um.

    With dummies the region beside the last active gate is internal, and the dummy's outer region, on the same
    net, is given apart. The fringe perimeter leaves the gate edges out, the full perimeter takes every edge.
    """
    if scenario not in SCENARIOS:
        raise ValueError(f"scenario {scenario!r} is not 1, 2, 3 or 4")
    dummies, full = SCENARIOS[scenario]
    edge = width if full else 0.0
    inner_perimeter = 2 * edge + 2 * inner
    if dummies:
        return Regions(width * inner, inner_perimeter, width * inner, inner_perimeter, width * end,
                       width + edge + 2 * end, 2 * edge, 2 * edge, edge)
    return Regions(width * inner, inner_perimeter, width * end, width + edge + 2 * end, inner_gate=2 * edge,
                   end_gate=edge)


def region_capacitance(area, perimeter, per_area, per_perimeter, gate=0.0, per_gate=None):
    """C = A C_A + P C_P (Eq. 4), in fF for um2, um, fF/um2 and fF/um.

    Where per_gate is given, the gate-edge part of the perimeter takes it instead of C_P, as the kit's models
    do with the gate edge that pd and ps include.
    """
    if per_gate is None:
        return area * per_area + perimeter * per_perimeter
    return area * per_area + (perimeter - gate) * per_perimeter + gate * per_gate


def region_counts(position, degree, fragments, folds, dummies):
    """(internal, external, dummy outer) regions of a vertex of degree D at its place in the trail (Eqs. 7 to 9)."""
    ends = degree * fragments * folds
    if position == "inner":
        if ends % 2:
            raise ValueError(f"a vertex with {ends} finger ends cannot lie inside the trail only")
        return ends / 2, 0, 0
    if position == "closed_end":
        if ends % 2 or ends < 2:
            raise ValueError(f"a vertex with {ends} finger ends cannot start and end a closed trail")
        return ends / 2 - 1, 2, 2 if dummies else 0
    if position == "open_end":
        if ends % 2 == 0:
            raise ValueError(f"a vertex with {ends} finger ends cannot end an open trail")
        return ends / 2 - 0.5, 1, 1 if dummies else 0
    raise ValueError(f"position {position!r} is not one of {', '.join(POSITIONS)}")


def node_capacitance(position, degree, fragments, folds, regions, per_area, per_perimeter, dummies, per_gate=None):
    """The junction capacitance in fF of one island's vertex (Eqs. 7 to 9, dummies' outer regions added)."""
    internal, external, outer = region_counts(position, degree, fragments, folds, dummies)
    c_inner, c_end, c_outer = regions.capacitances(per_area, per_perimeter, per_gate)
    return internal * c_inner + external * c_end + outer * c_outer


def degree_of(island, node):
    """D(v): the finger ends of a vertex at M = N_F = 1, each edge counted with its multiplicity."""
    degree = Counter()
    for edge in island:
        degree[edge.source] += edge.count
        degree[edge.drain] += edge.count
    return degree[node]


def positions(island, node, closed):
    """The places that a vertex can take in an island's trail."""
    degree = degree_of(island, node)
    if not degree:
        return ()
    if not closed:
        return ("open_end",) if degree % 2 else ("inner",)
    if {net for edge in island for net in (edge.source, edge.drain)} == {node}:
        return ("closed_end",)
    return ("inner", "closed_end")


@dataclass(frozen=True)
class Choice:
    folds: int
    position: str
    capacitance: float
    area: float


def choices(islands, closed, node, fragments, unit_width, admissible, length, scenario, inner, end,
            per_area, per_perimeter, per_gate=None):
    """Every (N_F, position) of a named node with its capacitance and stack area, least capacitance first.

    islands are lists of edges, closed tells for each whether its trail is closed. The named node takes one
    position in every island that holds it, so that matched islands are drawn alike. Ties in capacitance go to
    the smaller diffusion area (Eqs. 25, 26).
    """
    dummies = SCENARIOS[scenario][0]
    held = [(island, shut) for island, shut in zip(islands, closed) if degree_of(island, node)]
    if not held:
        raise ValueError(f"the node {node} is no drain or source of the group")
    places = set.intersection(*(set(positions(island, node, shut)) for island, shut in held))
    if not places:
        places = {"mixed"}
    found = []
    for folds in admissible:
        width = unit_width / (fragments * folds)
        regions = scenario_regions(scenario, width, inner, end)
        area = sum(predict.stack_area(width, [length] * (sum(edge.count for edge in island) * fragments * folds),
                                      inner, end, dummies) for island in islands)
        for place in sorted(places):
            total = 0.0
            for island, shut in held:
                where = place if place != "mixed" else positions(island, node, shut)[0]
                total += node_capacitance(where, degree_of(island, node), fragments, folds, regions, per_area,
                                          per_perimeter, dummies, per_gate)
            found.append(Choice(folds, place, total, area))
    return ranked(found)


def ranked(found):
    """Choices by least capacitance, then by smaller diffusion area, fewer folds and position."""
    return sorted(found, key=lambda choice: (round(choice.capacitance, 9), round(choice.area, 9), choice.folds,
                                             POSITIONS.index(choice.position) if choice.position in POSITIONS
                                             else 9))


def counted_capacitance(chains, node, dummies, regions, per_area, per_perimeter, per_gate=None):
    """The capacitance in fF of a node, counted region by region on stacks given as (device, left, right) chains.

    Without dummies the first and last regions of a stack are external. With dummies they are the dummies' outer
    regions, and every other region is internal.
    """
    c_inner, c_end, c_outer = regions.capacitances(per_area, per_perimeter, per_gate)
    total = 0.0
    for chain in chains:
        nets = [chain[0][1]] + [right for _, _, right in chain]
        for left, right in zip(chain, chain[1:]):
            if left[2] != right[1]:
                raise ValueError(f"fingers of {left[0]} and {right[0]} share no diffusion")
        for index, net in enumerate(nets):
            if net != node:
                continue
            at_end = index in (0, len(nets) - 1)
            total += (c_inner + c_outer if dummies else c_end) if at_end else c_inner
    return total
