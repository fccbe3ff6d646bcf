import itertools
from dataclasses import dataclass
from functools import lru_cache

import networkx as nx

CIRCUITS_PER_PAIRING = 64
CANDIDATES_PER_ROW = 48
ARRANGEMENTS_PER_ROW = 20000


@dataclass(frozen=True)
class Slot:
    finger: object
    left: str
    right: str

    @property
    def gate(self):
        return self.finger.gate

    @property
    def span(self):
        return self.finger.span

    @property
    def vt(self):
        return self.finger.vt


@dataclass(frozen=True)
class Column:
    """One gate column: the slot of each row that covers it, and how far into that slot it lies."""
    n: Slot = None
    p: Slot = None
    n_offset: int = 0
    p_offset: int = 0

    def part(self, row):
        return (self.n, self.n_offset) if row == "n" else (self.p, self.p_offset)

    @property
    def pad(self):
        """The gate whose poly contact sits in this column, if any."""
        return contact_of(self, "n") or contact_of(self, "p")


def pad_offset(span):
    """Which column of a gate's span holds its poly contact: the middle, or left of the middle."""
    return (span - 1) // 2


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


def junction(before, after):
    """Empty columns needed between two slots of a row: none where they share a net and an implant, one where
    only the implant changes, and two for a diffusion break."""
    if before.right != after.left:
        return 2
    return 0 if before.vt == after.vt else 1


def row_candidates(fingers, limit=CANDIDATES_PER_ROW, budget=ARRANGEMENTS_PER_ROW, skip=()):
    """Orders of a row, as lists of strips, each a list of Slot: the networkx cover first, then the narrowest of
    the arrangements tried, and of those the least crowded (nets in skip left out). Each implant's fingers are
    covered apart, so that trails change implant only where they meet."""
    if not fingers:
        return [[]]
    by_vt = {}
    for finger in fingers:
        by_vt.setdefault(finger.vt or "", []).append(finger)
    first, per_component = [], []
    for vt in sorted(by_vt):
        graph = network(by_vt[vt])
        first += [[Slot(finger, a, b) for finger, a, b in trail] for trail in networkx_cover(graph)]
        per_component += [component_covers(graph, nodes)
                          for nodes in sorted(nx.connected_components(graph), key=lambda nodes: sorted(nodes))]
    ranked = {_signature(first): (row_width(first), row_density(first, skip), 0, first)}
    tried = 0
    for choice in itertools.product(*per_component):
        trails = [[Slot(*step) for step in trail] for cover in choice for trail in cover]
        turned = [[Slot(slot.finger, slot.right, slot.left) for slot in reversed(trail)] for trail in trails]
        for order in itertools.permutations(range(len(trails))):
            for flips in itertools.product((False, True), repeat=len(trails)):
                tried += 1
                if tried > budget:
                    break
                strips = [turned[index] if flip else trails[index] for index, flip in zip(order, flips)]
                signature = _signature(strips)
                if signature not in ranked:
                    ranked[signature] = (row_width(strips), row_density(strips, skip), tried, strips)
            if tried > budget:
                break
        if tried > budget:
            break
    best = sorted(ranked.values(), key=lambda entry: entry[:3])[:limit - 1]
    return [first] + [entry[-1] for entry in best if entry[-1] is not first]


def row_width(strips):
    slots = [slot for strip in strips for slot in strip]
    return sum(slot.span for slot in slots) + sum(junction(a, b) for a, b in zip(slots, slots[1:]))


def row_density(strips, skip=()):
    """density() of a row laid out alone, its slots as close as junction() allows."""
    slots = [slot for strip in strips for slot in strip]
    columns, before = [], None
    for slot in slots:
        if before:
            columns += [Column()] * junction(before, slot)
        columns += [Column(n=slot, n_offset=offset) for offset in range(slot.span)]
        before = slot
    return density(columns, "n", skip)


def _signature(strips):
    return tuple(tuple((slot.gate, slot.left, slot.right) for slot in strip) for strip in strips)


def align(n_strips, p_strips, blocked=None):
    """Columns for two rows, fewest first, then most shared poly contacts.

    Slots keep at least the empty columns that junction() asks between them; over more, a diffusion that joins
    them runs on. A column holds one poly contact, so two slots whose contacts fall in one column share their
    gate, and blocked(slot) names the columns of a long slot over which the other row can have no contact.
    """
    blocked = blocked or (lambda slot: ())
    rows = [[slot for strip in strips for slot in strip] for strips in (n_strips, p_strips)]
    spans = [[slot.span for slot in slots] for slots in rows]
    contacts = [[pad_offset(slot.span) for slot in slots] for slots in rows]
    fenced = [[set(blocked(slot)) for slot in slots] for slots in rows]
    needs = [[0] + [junction(a, b) for a, b in zip(slots, slots[1:])] for slots in rows]

    def moves(row, position, busy, gap):
        """(slot index, offset) or None for this column of one row, with the row's next state."""
        if busy:
            return [((position - 1, spans[row][position - 1] - busy), position, busy - 1, 0)]
        found = []
        if position < len(rows[row]) and (position == 0 or gap >= 2 or gap >= needs[row][position]):
            found.append(((position, 0), position + 1, spans[row][position] - 1, 0))
        found.append((None, position, 0, min(gap + 1, 2)))
        return found

    def contact(row, part):
        return part and part[1] == contacts[row][part[0]] and rows[row][part[0]].gate

    def blocks(row, part):
        return part and part[1] in fenced[row][part[0]]

    @lru_cache(maxsize=None)
    def best(i, j, busy_n, busy_p, gap_n, gap_p):
        """(columns, -shared) from this state to the end, and the first step: (next state, n part, p part)."""
        if i == len(rows[0]) and j == len(rows[1]) and not busy_n and not busy_p:
            return (0, 0), None
        found = None
        for n_part, *n_state in moves(0, i, busy_n, gap_n):
            for p_part, *p_state in moves(1, j, busy_p, gap_p):
                state = (n_state[0], p_state[0], n_state[1], p_state[1], n_state[2], p_state[2])
                if state == (i, j, busy_n, busy_p, gap_n, gap_p):
                    continue
                n_gate, p_gate = contact(0, n_part), contact(1, p_part)
                if n_gate and p_gate and n_gate != p_gate:
                    continue
                if (n_gate and blocks(1, p_part)) or (p_gate and blocks(0, n_part)):
                    continue
                rest, _ = best(*state)
                if rest is None:
                    continue
                score = (1 + rest[0], (-1 if n_gate and p_gate else 0) + rest[1])
                if found is None or score < found[0]:
                    found = (score, (state, n_part, p_part))
        return found or (None, None)

    state = (0, 0, 0, 0, 2, 2)
    score, step = best(*state)
    if score is None:
        best.cache_clear()
        return None
    columns = []
    while step:
        state, n_part, p_part = step
        columns.append(Column(n_part and rows[0][n_part[0]], p_part and rows[1][p_part[0]],
                              n_part[1] if n_part else 0, p_part[1] if p_part else 0))
        step = best(*state)[1]
    best.cache_clear()
    return columns


def shared(columns):
    """Columns whose poly contact serves both rows."""
    return sum(1 for column in columns
               if contact_of(column, "n") and contact_of(column, "n") == contact_of(column, "p"))


def contact_of(column, row):
    return gate_contact(*column.part(row))


def gate_contact(slot, offset):
    """The gate whose poly contact lies at this offset into a slot, if any."""
    return slot.gate if slot and offset == pad_offset(slot.span) else None


def spans(columns, row, skip=()):
    """(first, last) contact column of each net of one row that has contacts in two places, leaving out skip."""
    reach = {}
    for index, column in enumerate(columns):
        slot, offset = column.part(row)
        if slot and not offset:
            for net, at in ((slot.left, index + 1), (slot.right, index + 1 + slot.span)):
                low, high = reach.get(net, (at, at))
                reach[net] = (min(low, at), max(high, at))
    return [span for net, span in reach.items() if net not in skip and span[0] < span[1]]


def gate_spans(columns):
    """(first, last) contact column of each gate net whose poly contacts are not all side by side."""
    reach = {}
    for index, column in enumerate(columns):
        if column.pad:
            reach.setdefault(column.pad, []).append(index + 1)
    return [(at[0], at[-1] + 1) for at in reach.values() if at[-1] - at[0] >= len(at)]


def crowding(found, width):
    """The most spans that cover one contact column."""
    return max((sum(1 for low, high in found if low <= at <= high) for at in range(width + 2)), default=0)


def density(columns, row, skip=()):
    """The most nets of one row whose contacts lie on both sides of one contact column, which is how many
    tracks over the row its own wiring needs there. Nets in skip (the rails) need none."""
    return crowding(spans(columns, row, skip), len(columns))


def order(fingers, blocked=None, tracks=None, skip=()):
    """The placement with the fewest columns, then the most columns that share a gate, then the fewest breaks."""
    found = orders(fingers, blocked, tracks, skip)
    return found[0] if found else None


def orders(fingers, blocked=None, tracks=None, skip=()):
    """Placements to try in turn: the one with the fewest columns (then the most columns that share a gate), and,
    where it differs, the one that asks the fewest nets more than the tracks over each row (tracks, by row) can
    carry, then the fewest nets side by side. Nets in skip, the rails, need no tracks."""
    n_fingers = [finger for finger in fingers if finger.kind == "n"]
    p_fingers = [finger for finger in fingers if finger.kind == "p"]
    tracks = tracks or {}
    narrowest = roomiest = None
    rows = [[(strips, row_width(strips), row_density(strips, skip)) for strips in row_candidates(fingers, skip=skip)]
            for fingers in (n_fingers, p_fingers)]
    for n_strips, n_width, n_crowd in rows[0]:
        for p_strips, p_width, p_crowd in rows[1]:
            # a row laid out alone is as narrow and as uncrowded as it can be, so some pairs cannot win
            least = max(n_width, p_width)
            fewest = sum(max(0, crowd - tracks[row]) for row, crowd in (("n", n_crowd), ("p", p_crowd))
                         if row in tracks)
            if narrowest and least > narrowest[0][0] and roomiest and (fewest, least) > roomiest[0][:2]:
                continue
            columns = align(n_strips, p_strips, blocked)
            if columns is None:
                continue
            crowd = {row: density(columns, row, skip) for row in ("n", "p")}
            every = crowding(spans(columns, "n", skip) + spans(columns, "p", skip) + gate_spans(columns), len(columns))
            over = sum(max(0, crowd[row] - tracks[row]) for row in tracks)
            over += max(0, every - sum(tracks.values())) if tracks else 0
            # between placements of equal width and sharing, fewer breaks and implant changes in the rows
            key = (len(columns), -shared(columns), n_width + p_width)
            if narrowest is None or key < narrowest[0]:
                narrowest = (key, columns)
            if roomiest is None or (over,) + key + (every,) < roomiest[0]:
                roomiest = ((over,) + key + (every,), columns)
    if narrowest is None:
        return []
    return [narrowest[1]] + ([roomiest[1]] if roomiest[1] != narrowest[1] else [])


def separate_order(fingers):
    """The networkx cover of each row, aligned without searching: the baseline that the joint search improves on."""
    n_strips = row_candidates([finger for finger in fingers if finger.kind == "n"], limit=1)[0]
    p_strips = row_candidates([finger for finger in fingers if finger.kind == "p"], limit=1)[0]
    return align(n_strips, p_strips)
