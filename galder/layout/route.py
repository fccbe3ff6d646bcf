import heapq
import itertools
import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from .fold import Infeasible
from .place import Shape
from ..template import load

ROUTING_LAYERS = ("li1", "mcon", "met1")
POWER = ("VGND", "VPWR")
BODIES = ("VNB", "VPB")
ROUNDS = 40
LAYERS = {"li": "li", "lih": "li", "liv": "li", "drop": "li", "m1": "m1", "m1h": "m1", "m1v": "m1", "via": "mcon"}
COST = {"li": 1.0, "lih": 1.0, "liv": 1.5, "drop": 1.0, "m1": 2.0, "m1h": 2.0, "m1v": 3.0, "via": 4.0}


@dataclass
class Routed:
    shapes: list
    pins: dict  # net: [(column, row)] where an mcon can land
    rounds: int
    used: dict = field(default_factory=dict)


def spacing():
    rules = load().rule
    return {"li1": rules["li1_space"], "met1": rules["met1_space"], "mcon": rules["mcon_space"]}


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and outer[2] >= inner[2] and outer[3] >= inner[3]


class Grid:
    def __init__(self, shapes, sites):
        self.template = template = load()
        rules = template.rule
        self.width = sites * template.site_width
        self.columns = range(1, 2 * sites)
        self.rows = template.routing_rows
        step = template["tracks.li1_step"]
        li, m1, via = rules["li1_width"] // 2, template["tracks.met1_width"] // 2, rules["mcon"] // 2
        m1_end = via + rules["met1_enclosure_end"]
        m1_wire = rules["met1_width"] // 2
        top, bottom = self.rows[-1], self.rows[0]
        self.resources, self.edges = {}, defaultdict(list)

        def x(i):
            return i * step

        def y(j):
            return template.track_y(j)

        for i in self.columns:
            for j in self.rows:
                self.resources[("li", i, j)] = [("li1", (x(i) - li, y(j) - li, x(i) + li, y(j) + li))]
                self.resources[("m1", i, j)] = [("met1", (x(i) - m1_end, y(j) - m1, x(i) + m1_end, y(j) + m1))]
                self.resources[("via", i, j)] = [("mcon", (x(i) - via, y(j) - via, x(i) + via, y(j) + via))]
                self._edge(("li", i, j), ("m1", i, j), ("via", i, j))
                if i + 1 in self.columns:
                    self.resources[("lih", i, j)] = [("li1", (x(i), y(j) - li, x(i + 1), y(j) + li))]
                    self.resources[("m1h", i, j)] = [("met1", (x(i), y(j) - m1, x(i + 1), y(j) + m1))]
                    self._edge(("li", i, j), ("li", i + 1, j), ("lih", i, j))
                    self._edge(("m1", i, j), ("m1", i + 1, j), ("m1h", i, j))
                if j + 1 in self.rows:
                    self.resources[("liv", i, j)] = [("li1", (x(i) - li, y(j), x(i) + li, y(j + 1)))]
                    self.resources[("m1v", i, j)] = [("met1", (x(i) - m1_wire, y(j), x(i) + m1_wire, y(j + 1)))]
                    self._edge(("li", i, j), ("li", i, j + 1), ("liv", i, j))
                    self._edge(("m1", i, j), ("m1", i, j + 1), ("m1v", i, j))
            self.resources[("drop", i, "VGND")] = [("li1", (x(i) - li, 0, x(i) + li, y(bottom)))]
            self.resources[("drop", i, "VPWR")] = [("li1", (x(i) - li, y(top), x(i) + li, template.height))]
            self._edge(("li", i, bottom), ("rail", "VGND"), ("drop", i, "VGND"))
            self._edge(("li", i, top), ("rail", "VPWR"), ("drop", i, "VPWR"))

        self.fixed = [shape for shape in shapes if shape.layer in ROUTING_LAYERS and shape.net]
        self._conflicts()
        self._unusable = {}

    def _edge(self, a, b, resource):
        self.edges[a].append((b, resource))
        self.edges[b].append((a, resource))

    def _conflicts(self):
        space = spacing()
        step = self.template["tracks.li1_step"]
        buckets = defaultdict(list)
        for key, rects in self.resources.items():
            for layer, rect in rects:
                for bucket in range(rect[0] // step - 1, rect[2] // step + 2):
                    buckets[bucket].append((key, layer, rect))
        self.near = defaultdict(set)
        for key, rects in self.resources.items():
            for layer, rect in rects:
                for bucket in range(rect[0] // step, rect[2] // step + 1):
                    for other, other_layer, other_rect in buckets[bucket]:
                        if other != key and other_layer == layer and distance(rect, other_rect) < space[layer]:
                            self.near[key].add(other)
        self.fixed_nets = defaultdict(set)
        self.owner = {}
        for key, rects in self.resources.items():
            for layer, rect in rects:
                for shape in self.fixed:
                    if shape.layer != layer:
                        continue
                    if distance(rect, shape.rect) < space[layer]:
                        self.fixed_nets[key].add(shape.net)
                    if contains(shape.rect, rect) and key[0] in ("li", "m1"):
                        self.owner.setdefault(key, shape.net)
                        if self.owner[key] != shape.net:
                            self.owner[key] = None

    def usable(self, key, net):
        return self.fixed_nets[key] <= {net}

    def unusable(self, net):
        """The resources that usable() rules out for net, gathered once for each net."""
        if net not in self._unusable:
            self._unusable[net] = {key for key, nets in self.fixed_nets.items() if not nets <= {net}}
        return self._unusable[net]

    def terminals(self, net):
        """Groups of vertices that are already joined: one per fixed shape of the net, and its rail."""
        groups, unreachable = [], []
        for shape in self.fixed:
            if shape.net != net or shape.layer != "li1":
                continue
            group = {key for key, rects in self.resources.items() if key[0] == "li" and self.owner.get(key) == net
                     and any(contains(shape.rect, rect) for _, rect in rects)}
            if shape.rect[1] < 0 or shape.rect[3] > self.template.height:
                group.add(("rail", net))
            if group:
                groups.append(group)
            else:
                unreachable.append(shape)
        if unreachable and len(groups) + len(unreachable) > 1:
            x0, y0, x1, y1 = unreachable[0].rect
            raise Infeasible(f"li1 of {net} at ({x0 / 1000:g}, {y0 / 1000:g}) covers no routing vertex")
        merged = []
        for group in groups:
            for other in merged:
                if other & group:
                    other |= group
                    break
            else:
                merged.append(set(group))
        return merged


class Router:
    def __init__(self, grid, nets):
        self.grid = grid
        self.nets = nets
        self.history = defaultdict(float)
        self.used = {}  # net: routed resources, ripped up and routed again each round
        self.pinned = defaultdict(set)  # net: pin resources that are drawn and never ripped up
        self.reserved = defaultdict(set)  # net: mcon and met1 landings kept free at its pins, not drawn
        self.joined = set()  # nets whose pin touches their own shapes
        self.present = 1.0
        self._beside = None

    def holders(self, key, net):
        return {other for other, keys in self.used.items() if other != net and (key in keys or keys & self.grid.near[key])}

    def hard(self, key, net):
        """Whether a pin of another net rules the resource out."""
        return any(other != net and (key in keys or keys & self.grid.near[key])
                   for table in (self.pinned, self.reserved) for other, keys in table.items())

    def _within(self):
        """Resource to the resources whose spacing it falls within: near read backwards, built once."""
        if self._beside is None:
            self._beside = defaultdict(set)
            for key, others in self.grid.near.items():
                for other in others:
                    self._beside[other].add(key)
        return self._beside

    def _hold(self, held, net, keys, step):
        """Count net in or out of held, resource to {net: count}, as holders() and hard() find nets one at a time:
        a net holds a resource that it uses or that lies within the spacing of one it uses."""
        beside = self._within()
        for key in keys:
            for spot in (key, *beside.get(key, ())):
                count = held[spot].get(net, 0) + step
                if count:
                    held[spot][net] = count
                else:
                    del held[spot][net]

    def _held_by_others(self, tables, net):
        held = defaultdict(dict)
        for table in tables:
            for other, keys in table.items():
                if other != net:
                    self._hold(held, other, keys, 1)
        return held

    def route_net(self, net, groups, held=None, barred=None):
        """The resources that join the groups of net, or None. held and barred, resource to {net: count}, are what
        the nets routed so far and the pins of every net hold; run() keeps them as it goes. A resource that another
        net's pin holds, or that lies within the spacing of another net's fixed shape, is barred."""
        grid = self.grid
        if held is None:
            held = self._held_by_others((self.used,), net)
        if barred is None:
            barred = self._held_by_others((self.pinned, self.reserved), net)
        barred = {key for key, nets in barred.items() if any(other != net for other in nets)} | grid.unusable(net)
        history, present = self.history, self.present

        def cost(key):
            return COST[key[0]] * (1.0 + history[key]) + 10.0 * present * len(held.get(key, ()))

        tree = set(groups[0])
        claimed = set(vertex for vertex in tree if vertex[0] != "rail") | self.pinned[net]
        remaining = [set(group) for group in groups[1:]]
        while remaining:
            targets = set().union(*remaining)
            queue = [(0.0, vertex) for vertex in sorted(tree)]
            heapq.heapify(queue)
            best, back = {vertex: 0.0 for vertex in tree}, {}
            reached = None
            while queue:
                spent, vertex = heapq.heappop(queue)
                if spent > best.get(vertex, math.inf):
                    continue
                if vertex in targets:
                    reached = vertex
                    break
                for after, resource in grid.edges.get(vertex, []):
                    if resource in barred:
                        continue
                    if after[0] != "rail" and after in barred:
                        continue
                    if after[0] == "rail" and after[1] != net:
                        continue
                    step = cost(resource)
                    if after[0] != "rail" and after not in claimed:
                        step += cost(after)
                    total = spent + step
                    if total < best.get(after, math.inf):
                        best[after] = total
                        back[after] = (vertex, resource)
                        heapq.heappush(queue, (total, after))
            if reached is None:
                return None
            vertex = reached
            while vertex not in tree:
                previous, resource = back[vertex]
                claimed.add(resource)
                if vertex[0] != "rail":
                    claimed.add(vertex)
                tree.add(vertex)
                vertex = previous
            for group in [group for group in remaining if reached in group]:
                tree |= group
                claimed |= {vertex for vertex in group if vertex[0] != "rail"}
                remaining.remove(group)
        return claimed

    def run(self, groups_of):
        held = self._held_by_others((self.used,), None)
        barred = self._held_by_others((self.pinned, self.reserved), None)
        for round_number in range(1, ROUNDS + 1):
            for net in sorted(groups_of):
                self._hold(held, net, self.used.pop(net, ()), -1)
                claimed = self.route_net(net, groups_of[net], held, barred)
                if claimed is None:
                    raise Infeasible(f"net {net} has no path on the free tracks",
                                     where=places(vertex for group in groups_of[net] for vertex in group))
                self.used[net] = claimed
                self._hold(held, net, claimed, 1)
            crossed = {key for net, keys in self.used.items() for key in keys
                       if any(other != net for other in held.get(key, ()))}
            if not crossed:
                return round_number
            for key in crossed:
                self.history[key] += 1.0
            self.present *= 1.6
        nets = ", ".join(sorted({net for net, keys in self.used.items() if keys & crossed}))
        raise Crossing(f"nets still cross after {ROUNDS} rounds of rip-up: {nets}", places(crossed),
                       crossings(self.grid, crossed, held))


class Crossing(Infeasible):
    """Nets that still cross when the rounds run out, with (nets, layer, x in nm, track) for each place in spots."""

    def __init__(self, message, where, spots):
        super().__init__(message, where)
        self.spots = spots


def crossings(grid, crossed, held):
    """The spots of the crossed resources. A segment takes the place of its left or lower end, and a drop to a
    rail that of the track it leaves."""
    step, rows = grid.template["tracks.li1_step"], grid.rows
    spots = set()
    for key in crossed:
        kind, column, track = key
        if kind == "drop":
            track = rows[0] if track == "VGND" else rows[-1]
        spots.add((tuple(sorted(held[key])), LAYERS[kind], column * step, track))
    return sorted(spots)


def lost(grid, net, taken):
    """Vertices that another net could have used, and that the taken resources rule out."""
    found = set()
    for key in taken:
        for other in grid.near[key] | {key}:
            if other[0] in ("li", "m1") and net not in grid.fixed_nets[other] and len(grid.fixed_nets[other]) <= 1:
                found.add(other)
    return found


def places(keys):
    """x of grid resources and vertices, leaving out the rails."""
    step = load()["tracks.li1_step"]
    return sorted(key[1] * step for key in keys if key[0] != "rail")


def reserve_pins(grid, router, ports):
    """Give each signal port two li1 vertices, one above the other, with room for an mcon and a met1 landing on each."""
    pins = {}
    for net in sorted(port for port in ports if port not in POWER and port not in BODIES):
        owned = {key for key, owner in grid.owner.items() if owner == net and key[0] == "li"}
        if not owned:
            raise Infeasible(f"port {net} has no shape to land a pin on")
        choices = []
        for i in grid.columns:
            for j in grid.rows:
                pair = [("li", i, j), ("li", i, j + 1)]
                if j + 1 not in grid.rows:
                    continue
                landings = [(kind, i, row) for row in (j, j + 1) for kind in ("via", "m1")]
                keys = pair + [("liv", i, j)] + landings
                if not all(grid.usable(key, net) and not router.hard(key, net) for key in keys):
                    continue
                added = sum(1 for key in pair if key not in owned)
                reach = min(abs(i - other[1]) + min(abs(j - other[2]), abs(j + 1 - other[2])) for other in owned)
                taken = [key for key in pair if key not in owned] + landings
                cost = added + 2 * reach + len(lost(grid, net, taken))
                choices.append(((cost, -abs(2 * j + 1 - 8), i, j), pair, landings))
        if not choices:
            raise PinRoom(net)
        _, pair, landings = min(choices)
        router.pinned[net] |= {key for key in pair if key not in owned}
        if router.pinned[net]:
            router.pinned[net].add(("liv", pair[0][1], pair[0][2]))
        if any(key in owned for key in pair):
            router.joined.add(net)
        router.reserved[net] |= set(landings)
        pins[net] = [(key[1], key[2]) for key in pair]
    return pins


def route(shapes, sites, ports):
    """Route the nets first and find room for the pins after. A pin that finds none has its room kept from the
    start of the next pass. Where the nets no longer route around the pins kept, every pin is kept from the
    start, as the last pass."""
    grid = Grid(shapes, sites)
    nets = sorted({shape.net for shape in grid.fixed if shape.layer == "li1"})
    kept = []
    while True:
        router = Router(grid, nets)
        pins = reserve_pins(grid, router, kept)
        try:
            groups_of = connections(grid, router, nets)
            rounds = router.run(groups_of) if groups_of else 0
            pins.update(place_pins(grid, router, [port for port in ports if port not in kept]))
            break
        except PinRoom as error:
            kept.append(error.net)
        except Infeasible:
            if not kept or set(kept) >= set(ports):
                raise
            kept = list(ports)
    for net in nets:
        router.used[net] = router.used.get(net, set()) | router.pinned[net]
    return Routed(closed(grid, router), pins, rounds, router.used)


class PinRoom(Infeasible):
    """A routed net whose port finds no room for its pin."""

    def __init__(self, net):
        super().__init__(f"pin {net} has no two met1 tracks free to reach it")
        self.net = net


def connections(grid, router, nets):
    """The groups of vertices that each net must join: its shapes, its rail and any pin kept for it."""
    groups_of = {}
    for net in nets:
        groups = grid.terminals(net)
        if net in POWER and not any(("rail", net) in group for group in groups):
            groups.append({("rail", net)})
        if router.pinned[net] and net not in router.joined:
            groups.append({key for key in router.pinned[net] if key[0] == "li"})
        if len(groups) > 1:
            groups_of[net] = groups
    return groups_of


def place_pins(grid, router, ports):
    """Give each signal port two li1 vertices, one above the other and joined to its routed net, with an mcon
    and a met1 landing free on each, beside the wiring already routed."""
    pins = {}
    for net in sorted(port for port in ports if port not in POWER and port not in BODIES):
        mine = ({key for key, owner in grid.owner.items() if owner == net and key[0] == "li"}
                | {key for key in router.used.get(net, ()) if key[0] == "li"})
        if not mine:
            raise Infeasible(f"port {net} has no shape to land a pin on")

        own_cuts = {key for key in router.used.get(net, ()) if key[0] == "via"}

        def free(key):
            if key[0] == "via" and own_cuts & grid.near[key]:
                return False
            return grid.usable(key, net) and not router.hard(key, net) and not router.holders(key, net)

        choices = []
        for i in grid.columns:
            for j in grid.rows:
                if j + 1 not in grid.rows:
                    continue
                pair = [("li", i, j), ("li", i, j + 1)]
                if not any(key in mine for key in pair):
                    continue
                landings = [(kind, i, row) for row in (j, j + 1) for kind in ("via", "m1")]
                added = [key for key in pair if key not in mine]
                if not all(free(key) for key in added + [("liv", i, j)] + landings):
                    continue
                choices.append(((len(added), len(lost(grid, net, added + landings)), i, j), pair, landings))
        if not choices:
            raise PinRoom(net)
        _, pair, landings = min(choices)
        router.pinned[net] |= {key for key in pair if key not in mine} | {("liv", pair[0][1], pair[0][2])}
        router.reserved[net] |= set(landings)
        pins[net] = [(key[1], key[2]) for key in pair]
    return pins


def too_close(first, second, space):
    """Whether two sets of polygons (nm) lie less than space apart anywhere, corner to corner included."""
    reach = space / 2 - 0.5
    grown = [gdstk.offset(polygons, reach, join="round", tolerance=0.5, precision=0.1) for polygons in (first, second)]
    return bool(gdstk.boolean(grown[0], grown[1], "and", precision=0.1))


def cuts_clash(cuts, space):
    """Whether two different cut rectangles lie less than space apart, whatever their nets."""
    return any(distance(first, second) < space for first, second in itertools.combinations(sorted(set(cuts)), 2))


def _outline(rect):
    x0, y0, x1, y1 = rect
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def filled(outlines, space):
    """The union of one net's outlines with every gap narrower than space filled. A gap of exactly the spacing
    rule is legal and stays open, since filling it across a short overlap would leave a neck narrower than the
    width rule."""
    half = space // 2 - 1
    union = gdstk.boolean([gdstk.Polygon(points) for points in outlines], [], "or", precision=1)
    grown = gdstk.offset(union, half, join="miter", use_union=True, precision=1)
    return gdstk.offset(grown, -half, join="miter", use_union=True, precision=1)


def corner_gaps(polygons, space):
    """Pairs of convex corners of one net's polygons that lie closer than space with no metal between them. The
    spacing rule counts such a gap as it counts one between two nets, and filled() does not close it: grown and
    shrunk again, two corners that only face each other on a diagonal part as they were."""
    corners = []
    for polygon in polygons:
        points = [(int(round(x)), int(round(y))) for x, y in polygon.points]
        turn = 1 if _signed_area(points) > 0 else -1
        for before, here, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
            cross = (here[0] - before[0]) * (after[1] - here[1]) - (here[1] - before[1]) * (after[0] - here[0])
            if cross * turn > 0:
                corners.append(here)
    grown = gdstk.offset(polygons, 1, join="miter", use_union=True, precision=0.1)
    found = []
    for first, second in itertools.combinations(sorted(set(corners)), 2):
        if 0 < math.dist(first, second) < space:
            middle = ((first[0] + second[0]) / 2, (first[1] + second[1]) / 2)
            if not gdstk.inside([middle], grown)[0]:
                found.append((first, second))
    return found


def _signed_area(points):
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))


def _li1_of(grid, net, keys):
    outlines = [shape.outline for shape in grid.fixed if shape.net == net and shape.layer == "li1"]
    return outlines + [_outline(rect) for key in keys for layer, rect in grid.resources[key] if layer == "li1"]


def bridge(grid, router, space):
    """Close the li1 gaps that a net's wiring leaves corner to corner with its own contact straps and gate pads,
    which lie off the track grid. A routed vertex diagonally beside a pad meets it corner to corner 0.11 um apart;
    the vertex beside it over the pad, joined to both, turns the two corners into one inside corner. Each gap
    takes the first free vertex next to a routed one, nearest the gap first, that leaves fewer gaps."""
    for net in sorted(router.used):
        keys = set(router.used[net])
        gaps = corner_gaps(filled(_li1_of(grid, net, keys), space), space)
        while gaps:
            (x0, y0), (x1, y1) = gaps[0]
            middle = ((x0 + x1) / 2, (y0 + y1) / 2)
            mine = sorted((key for key in keys if key[0] == "li"),
                          key=lambda key: (math.dist(_centre(grid, key), middle), key))
            for vertex in mine[:4]:
                trials = [(after, resource) for after, resource in grid.edges.get(vertex, [])
                          if after[0] == "li" and after not in keys]
                for after, resource in trials:
                    if not all(grid.usable(key, net) and not router.hard(key, net) and not router.holders(key, net)
                               for key in (after, resource)):
                        continue
                    left = corner_gaps(filled(_li1_of(grid, net, keys | {after, resource}), space), space)
                    if len(left) < len(gaps):
                        keys |= {after, resource}
                        router.used[net] = keys
                        gaps = left
                        break
                else:
                    continue
                break
            else:
                raise Infeasible(f"li1 of {net} meets itself corner to corner at ({x0 / 1000:g}, {y0 / 1000:g}) and "
                                 f"({x1 / 1000:g}, {y1 / 1000:g}), closer than {space} nm, and no free vertex joins them",
                                 where=[min(x0, x1)])


def _centre(grid, key):
    x0, y0, x1, y1 = grid.resources[key][0][1]
    return (x0 + x1) / 2, (y0 + y1) / 2


def closed(grid, router):
    """Each net's wiring with the gaps narrower than the spacing rule filled, since a notch is a violation too."""
    space = spacing()
    bridge(grid, router, space["li1"])
    pieces = defaultdict(list)
    for shape in grid.fixed:
        if shape.layer in ("li1", "met1"):
            pieces[(shape.net, shape.layer)].append(shape.outline)
    drawn = []
    for net, keys in sorted(router.used.items()):
        for key in sorted(keys, key=str):
            for layer, rect in grid.resources[key]:
                if layer == "mcon":
                    drawn.append(Shape(layer, rect, net))
                else:
                    pieces[(net, layer)].append(_outline(rect))
    cuts = [shape.rect for shape in grid.fixed if shape.layer == "mcon"] + [shape.rect for shape in drawn]
    cuts += [rect for keys in router.reserved.values() for key in keys if key[0] == "via" for _, rect in grid.resources[key]]
    if cuts_clash(cuts, space["mcon"]):
        raise Infeasible(f"two mcons, or an mcon and a pin landing, lie closer than {space['mcon']} nm")
    regions = {(net, layer): filled(outlines, space[layer]) for (net, layer), outlines in sorted(pieces.items())}
    for layer in ("li1", "met1"):
        nets = sorted(net for net, kind in regions if kind == layer)
        for first, second in itertools.combinations(nets, 2):
            if too_close(regions[(first, layer)], regions[(second, layer)], space[layer]):
                raise Infeasible(f"{layer} of {first} and {second} come closer than {space[layer]} nm")
    for (net, layer), polygons in sorted(regions.items()):
        gaps = corner_gaps(polygons, space[layer])
        if gaps:
            (x0, y0), (x1, y1) = gaps[0]
            raise Infeasible(f"{layer} of {net} meets itself corner to corner at ({x0 / 1000:g}, {y0 / 1000:g}) and "
                             f"({x1 / 1000:g}, {y1 / 1000:g}), closer than {space[layer]} nm")
    for (net, layer), polygons in sorted(regions.items()):
        for polygon in polygons:
            points = tuple((int(round(x)), int(round(y))) for x, y in polygon.points)
            xs, ys = [x for x, _ in points], [y for _, y in points]
            drawn.append(Shape(layer, (min(xs), min(ys), max(xs), max(ys)), net, points))
    return drawn
