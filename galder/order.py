import itertools
from dataclasses import dataclass
from functools import lru_cache

import networkx as nx

CIRCUITS_PER_PAIRING = 64
CANDIDATES_PER_ROW = 48


@dataclass(frozen=True)
class Slot:
    finger: object
    left: str
    right: str

    @property
    def gate(self):
        return self.finger.gate


@dataclass(frozen=True)
class Column:
    n: Slot = None
    p: Slot = None


def network(fingers):
    graph = nx.MultiGraph()
    for finger in fingers:
        graph.add_edge(finger.drain, finger.source, key=finger.name, finger=finger)
    return graph


def trail_count(graph):
    """Fewest trails that cover every edge: k for 2k odd vertices, one per even component."""
    total = 0
    for component in nx.connected_components(graph):
        odd = sum(1 for vertex in component if graph.degree(vertex) % 2)
        total += max(1, odd // 2)
    return total


def fewest_breaks(graph):
    return max(0, trail_count(graph) - 1) if graph.number_of_edges() else 0


def _pairings(vertices):
    if not vertices:
        yield []
        return
    first, rest = vertices[0], vertices[1:]
    for index, other in enumerate(rest):
        for more in _pairings(rest[:index] + rest[index + 1:]):
            yield [(first, other)] + more


def _augmented(component, pairs):
    graph = nx.MultiGraph(component)
    for number, (a, b) in enumerate(pairs):
        graph.add_edge(a, b, key=f"virtual{number}", finger=None)
    return graph


def _cut(circuit):
    """Open an Euler circuit at its virtual edges: a list of trails of (finger, from, to)."""
    steps = list(circuit)
    virtual = [index for index, step in enumerate(steps) if step[3] is None]
    if not virtual:
        return [[(finger, a, b) for a, b, _, finger in steps]]
    start = virtual[0] + 1
    steps = steps[start:] + steps[:start]
    trails, current = [], []
    for a, b, _, finger in steps:
        if finger is None:
            if current:
                trails.append(current)
            current = []
        else:
            current.append((finger, a, b))
    if current:
        trails.append(current)
    return trails


def networkx_cover(graph):
    """One trail cover from networkx: odd vertices paired in order, each circuit opened at a virtual edge."""
    trails = []
    for nodes in sorted(nx.connected_components(graph), key=lambda nodes: sorted(nodes)):
        component = graph.subgraph(nodes)
        odd = sorted(vertex for vertex in nodes if graph.degree(vertex) % 2)
        pairs = list(zip(odd[::2], odd[1::2]))
        augmented = _augmented(component, pairs)
        source = odd[0] if odd else min(nodes)
        circuit = [(a, b, key, augmented.edges[a, b, key]["finger"])
                   for a, b, key in nx.eulerian_circuit(augmented, source=source, keys=True)]
        trails.extend(_cut(circuit))
    return trails


def _circuits(graph, source, limit):
    """Euler circuits of a small multigraph by depth-first search, at most limit of them."""
    edges = {(a, b, key): data["finger"] for a, b, key, data in graph.edges(keys=True, data=True)}
    around = {vertex: [] for vertex in graph.nodes}
    for (a, b, key) in edges:
        around[a].append((a, b, key))
        around[b].append((a, b, key))
    found, used, path = [], set(), []

    def walk(vertex):
        if len(found) >= limit:
            return
        if len(used) == len(edges):
            if vertex == source:
                found.append(list(path))
            return
        for edge in sorted(around[vertex], key=str):
            if edge in used:
                continue
            a, b, key = edge
            other = b if vertex == a else a
            used.add(edge)
            path.append((vertex, other, key, edges[edge]))
            walk(other)
            path.pop()
            used.discard(edge)

    walk(source)
    return found


def component_covers(graph, nodes):
    component = graph.subgraph(nodes)
    odd = sorted(vertex for vertex in nodes if graph.degree(vertex) % 2)
    covers, seen = [], set()
    for pairs in _pairings(odd):
        augmented = _augmented(component, pairs)
        sources = [odd[0]] if odd else sorted(nodes)
        for source in sources:
            for circuit in _circuits(augmented, source, CIRCUITS_PER_PAIRING):
                trails = _cut(circuit)
                key = tuple(tuple((finger.name, a, b) for finger, a, b in trail) for trail in trails)
                if key not in seen:
                    seen.add(key)
                    covers.append(trails)
    return covers


def _reversed(trail):
    return [(finger, b, a) for finger, a, b in reversed(trail)]


def row_candidates(fingers, limit=CANDIDATES_PER_ROW):
    """Orders of a row: lists of strips, each a list of Slot. The networkx cover comes first."""
    if not fingers:
        return [[]]
    graph = network(fingers)
    first = [[Slot(finger, a, b) for finger, a, b in trail] for trail in networkx_cover(graph)]
    per_component = [component_covers(graph, nodes)
                     for nodes in sorted(nx.connected_components(graph), key=lambda nodes: sorted(nodes))]
    found, seen = [first], {_signature(first)}
    for choice in itertools.product(*per_component):
        trails = [trail for cover in choice for trail in cover]
        for order in itertools.permutations(range(len(trails))):
            for flips in itertools.product((False, True), repeat=len(trails)):
                strips = [[Slot(*step) for step in (_reversed(trails[index]) if flip else trails[index])]
                          for index, flip in zip(order, flips)]
                signature = _signature(strips)
                if signature not in seen:
                    seen.add(signature)
                    found.append(strips)
                if len(found) >= limit:
                    return found
    return found


def _signature(strips):
    return tuple(tuple((slot.gate, slot.left, slot.right) for slot in strip) for strip in strips)


def align(n_strips, p_strips):
    """Columns for two rows. Shared columns carry one gate signal; each row keeps two empty columns at a break."""
    rows = []
    for strips in (n_strips, p_strips):
        slots = [slot for strip in strips for slot in strip]
        starts = set(itertools.accumulate([0] + [len(strip) for strip in strips[:-1]]))
        rows.append((slots, starts))
    (n_slots, n_starts), (p_slots, p_starts) = rows

    def placeable(slots, starts, index, gap):
        if index >= len(slots):
            return False
        if index in starts:
            return index == 0 or gap >= 2
        return gap == 0

    def skippable(slots, starts, index):
        return index == 0 or index == len(slots) or index in starts

    @lru_cache(maxsize=None)
    def best(i, j, gap_n, gap_p):
        if i == len(n_slots) and j == len(p_slots):
            return (0, 0), ()
        options = []
        put_n = placeable(n_slots, n_starts, i, gap_n)
        put_p = placeable(p_slots, p_starts, j, gap_p)
        skip_n = skippable(n_slots, n_starts, i)
        skip_p = skippable(p_slots, p_starts, j)
        if put_n and put_p and n_slots[i].gate == p_slots[j].gate:
            options.append(((1, -1), Column(n_slots[i], p_slots[j]), (i + 1, j + 1, 0, 0)))
        if put_n and skip_p:
            options.append(((1, 0), Column(n_slots[i], None), (i + 1, j, 0, min(gap_p + 1, 2))))
        if put_p and skip_n:
            options.append(((1, 0), Column(None, p_slots[j]), (i, j + 1, min(gap_n + 1, 2), 0)))
        if skip_n and skip_p and (gap_n < 2 or gap_p < 2):
            options.append(((1, 0), Column(None, None), (i, j, min(gap_n + 1, 2), min(gap_p + 1, 2))))
        choices = []
        for cost, column, state in options:
            rest, columns = best(*state)
            if rest is None:
                continue
            choices.append(((cost[0] + rest[0], cost[1] + rest[1]), (column,) + columns))
        if not choices:
            return None, ()
        return min(choices, key=lambda choice: choice[0])

    score, columns = best(0, 0, 2, 2)
    best.cache_clear()
    if score is None:
        return None
    return list(columns)


def shared(columns):
    return sum(1 for column in columns if column.n and column.p)


def order(fingers):
    """The placement with the fewest columns, then the most columns that share a gate."""
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    best = None
    for n_strips in row_candidates(n_fingers):
        for p_strips in row_candidates(p_fingers):
            columns = align(n_strips, p_strips)
            if columns is None:
                continue
            key = (len(columns), -shared(columns))
            if best is None or key < best[0]:
                best = (key, columns)
    return best[1] if best else None


def separate_order(fingers):
    """The networkx cover of each row, aligned without searching: the baseline that the joint search improves on."""
    n_strips = row_candidates([finger for finger in fingers if finger.kind == "n"], limit=1)[0]
    p_strips = row_candidates([finger for finger in fingers if finger.kind == "p"], limit=1)[0]
    return align(n_strips, p_strips)
