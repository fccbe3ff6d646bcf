import itertools
from dataclasses import dataclass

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


class Alignments:
    """What align() has found so far, shared by the alignments of one set of fingers. The best way on from a state
    depends only on the slots still to come, so row orders that end alike share it: each row is known by the ids of
    its suffixes, and a state by the ids and the busy and gap counts of both rows."""

    def __init__(self):
        self.suffixes = {}  # (slot profile, id of the suffix after it): id
        self.best = {}  # state key: (columns, -shared) to the end, or None where no way on exists

    def suffix_ids(self, profiles):
        ids = [self.suffixes.setdefault(((), None), 0)]
        for profile in reversed(profiles):
            ids.append(self.suffixes.setdefault((profile, ids[-1]), len(self.suffixes)))
        return ids[::-1]


def align(n_strips, p_strips, blocked=None, found=None):
    """Columns for two rows, fewest first, then most shared poly contacts.

    Slots keep at least the empty columns that junction() asks between them; over more, a diffusion that joins
    them runs on. A column holds one poly contact, so two slots whose contacts fall in one column share their
    gate, and blocked(slot) names the columns of a long slot over which the other row can have no contact.
    found, an Alignments, carries what earlier alignments of the same fingers and blocked() worked out. None
    where the rows cannot be aligned.
    """
    blocked = blocked or (lambda slot: ())
    found = found or Alignments()
    rows = [[slot for strip in strips for slot in strip] for strips in (n_strips, p_strips)]
    counts = [len(slots) for slots in rows]
    spans = [[slot.span for slot in slots] for slots in rows]
    needs = [[0] + [junction(a, b) for a, b in zip(slots, slots[1:])] for slots in rows]
    # per slot and offset into it: the gate whose poly contact lies there (or None), and whether the other row may
    # put a contact over it
    pads = [[tuple(slot.gate if offset == pad_offset(slot.span) else None for offset in range(slot.span))
             for slot in slots] for slots in rows]
    fenced = [[tuple(offset in set(blocked(slot)) for offset in range(slot.span)) for slot in slots] for slots in rows]
    ids = [found.suffix_ids(list(zip(spans[row], pads[row], fenced[row], needs[row]))) for row in (0, 1)]
    n_ids, p_ids = ids
    n_pads, p_pads, n_fenced, p_fenced = pads[0], pads[1], fenced[0], fenced[1]
    known = found.best

    def moves(row, position, busy, gap):
        """(part, next position, busy, gap) for this column of one row: a part is (slot index, offset) or None."""
        if busy:
            return (((position - 1, spans[row][position - 1] - busy), position, busy - 1, 0),)
        idle = (None, position, 0, gap + 1 if gap < 2 else 2)
        if position < counts[row] and (position == 0 or gap >= 2 or gap >= needs[row][position]):
            return (((position, 0), position + 1, spans[row][position] - 1, 0), idle)
        return (idle,)

    def steps(here):
        """(score, next state, n part, p part) of every way on from a state, in the order they are tried."""
        i, j, busy_n, busy_p, gap_n, gap_p = here
        p_moves = moves(1, j, busy_p, gap_p)
        for n_part, n_next, n_busy, n_gap in moves(0, i, busy_n, gap_n):
            n_gate = n_pads[n_part[0]][n_part[1]] if n_part else None
            for p_part, p_next, p_busy, p_gap in p_moves:
                state = (n_next, p_next, n_busy, p_busy, n_gap, p_gap)
                if state == here:
                    continue
                p_gate = p_pads[p_part[0]][p_part[1]] if p_part else None
                if n_gate and p_gate and n_gate != p_gate:
                    continue
                if n_gate and p_part and p_fenced[p_part[0]][p_part[1]]:
                    continue
                if p_gate and n_part and n_fenced[n_part[0]][n_part[1]]:
                    continue
                rest = best(state)
                if rest is None:
                    continue
                yield (1 + rest[0], (-1 if n_gate and p_gate else 0) + rest[1]), state, n_part, p_part

    def best(here):
        """(columns, -shared) from this state to the end, or None where the rows cannot be finished."""
        i, j, busy_n, busy_p, gap_n, gap_p = here
        key = (n_ids[i - 1] if busy_n else n_ids[i], busy_n, p_ids[j - 1] if busy_p else p_ids[j], busy_p,
               gap_n, gap_p)
        if key in known:
            return known[key]
        if i == counts[0] and j == counts[1] and not busy_n and not busy_p:
            score = (0, 0)
        else:
            score = min((step[0] for step in steps(here)), default=None)
        known[key] = score
        return score

    state = (0, 0, 0, 0, 2, 2)
    if best(state) is None:
        return None
    columns = []
    while best(state) != (0, 0):
        # the first way on that keeps the best score, as the search met them
        score = best(state)
        _, state, n_part, p_part = next(step for step in steps(state) if step[0] == score)
        columns.append(Column(n_part and rows[0][n_part[0]], p_part and rows[1][p_part[0]],
                              n_part[1] if n_part else 0, p_part[1] if p_part else 0))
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
    found = Alignments()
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
            columns = align(n_strips, p_strips, blocked, found)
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
