import itertools
import math
from dataclasses import dataclass, field

from .fold import Infeasible
from .order import Column, pad_offset
from ..template import diagonal_space, gate_contact_y, implant_inset, load, snap


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: tuple
    net: str = None
    points: tuple = None

    def moved(self, dx):
        x0, y0, x1, y1 = self.rect
        points = tuple((x + dx, y) for x, y in self.points) if self.points else None
        return Shape(self.layer, (x0 + dx, y0, x1 + dx, y1), self.net, points)

    @property
    def outline(self):
        if self.points:
            return list(self.points)
        x0, y0, x1, y1 = self.rect
        return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


@dataclass
class Instance:
    """One template placed at a li1 grid column; its shapes are relative to that column's x."""
    template: str
    column: int
    shapes: list


@dataclass
class Placement:
    name: str
    sites: int
    instances: list
    pads: dict = field(default_factory=dict)  # gate column: net

    @property
    def width(self):
        return self.sites * load().site_width


@dataclass(frozen=True)
class Attempt:
    largest_n: int
    largest_p: int
    extra: int

    def describe(self):
        n_tracks, p_tracks = tracks_over("n", self.largest_n), tracks_over("p", self.largest_p)
        channel = [row for row in load().routing_rows if row not in n_tracks + p_tracks]
        return (f"n {self.largest_n / 1000:g} um over {_rows(n_tracks)}, p {self.largest_p / 1000:g} um over "
                f"{_rows(p_tracks)}, channel {_rows(channel)}, {self.extra} extra column(s)")


def tracks_over(kind, width):
    """Routing tracks that the contact strap of the tallest finger of a row covers."""
    template, rules = load(), load().rule
    stack = contact_stack(kind, *row_span(kind, width))
    low, high = stack[0][0] - rules["li1_enclosure_end"], stack[-1][1] + rules["li1_enclosure_end"]
    return [row for row in template.routing_rows if low <= template.track_y(row) <= high]


def _rows(rows):
    if not rows:
        return "no track"
    return f"tracks {rows[0]}-{rows[-1]}" if len(rows) > 1 else f"track {rows[0]}"


def row_span(kind, width, vt=None):
    template = load()
    inset = implant_inset(kind) if vt else 0
    if kind == "n":
        bottom = template["diffusion.n_bottom"] + inset
        return bottom, bottom + width
    top = template["diffusion.p_top"] - inset
    return top - width, top


def pad_span():
    """y extent of the li1 over a gate contact: licon plus the end enclosure above and below."""
    rules = load().rule
    reach = rules["licon"] // 2 + rules["li1_enclosure_end"]
    return gate_contact_y() - reach, gate_contact_y() + reach


def strap_limits(kind):
    """The li1 strap of a diffusion contact stays this far inside: off the rail and off the channel's li1."""
    template, rules = load(), load().rule
    low, high = pad_span()
    if kind == "n":
        rail_top = template["rails.li1_width"] // 2
        return rail_top + rules["li1_space"], low - diagonal_space()
    next_row = template.track_y(template["diffusion.gate_contact_row"] + 1)
    rail_bottom = template.height - template["rails.li1_width"] // 2
    return max(next_row + rules["licon"] // 2 + rules["li1_space"], high + diagonal_space()), rail_bottom - rules["li1_space"]


def finger_span(finger):
    return row_span(finger.kind, finger.width, finger.vt)


def contact_stack(kind, bottom, top):
    """y spans of the diffusion contacts over diffusion from bottom to top: centred in the room that is left,
    or moved as little as will let their strap take in a routing vertex."""
    template, rules = load(), load().rule
    low, high = strap_limits(kind)
    start = max(bottom + rules["diff_enclosure"], low + rules["li1_enclosure_end"])
    end = min(top - rules["diff_enclosure"], high - rules["li1_enclosure_end"])
    pitch = rules["licon"] + rules["licon_space"]
    count = (end - start + rules["licon_space"]) // pitch
    if count < 1:
        raise Infeasible(f"a {(top - bottom) / 1000:g} um {kind} diffusion has no room for a contact")
    used = count * pitch - rules["licon_space"]
    centred = snap(start + (end - start - used) / 2)

    # the strap must take in at least one routing vertex, or the router cannot reach it
    def covered(first):
        low, high = first - rules["li1_enclosure_end"], first + used + rules["li1_enclosure_end"]
        half = rules["li1_width"] // 2
        return sum(1 for row in template.routing_rows if low <= template.track_y(row) - half
                   and template.track_y(row) + half <= high)

    firsts = range(start, end - used + 1, rules["grid"])
    first = max(firsts, key=lambda first: (covered(first), -abs(first - centred)), default=centred)
    return [(first + index * pitch, first + index * pitch + rules["licon"]) for index in range(count)]


# templates, as shapes relative to their column

def gate_left(span, length):
    """x of a gate's left edge from its left contact column: centred, or moved just far enough to cover the
    column of its poly contact, and never nearer a contact than a 0.15 gate is."""
    template, rules = load(), load().rule
    half = rules["poly_width"] // 2
    clearance = (template.site_width - rules["poly_width"]) // 2
    pad = template.gate_x(pad_offset(span))
    left = snap((span * template.site_width - length) / 2)
    left = max(min(left, pad - half), pad + half - length)
    return max(clearance, min(left, span * template.site_width - clearance - length))


def gate_poly(kind, bottom, top, span, length):
    """Poly of one finger: the gate with its end caps and, where the gate is long, the strip up to its contact."""
    template, rules = load(), load().rule
    half = rules["poly_width"] // 2
    pad = gate_contact_y()
    pad_half = rules["licon"] // 2 + rules["poly_enclosure_end"]
    x = template.gate_x(pad_offset(span))
    if kind == "n":
        strip = (x - half, bottom - rules["poly_endcap"], x + half, pad + pad_half)
    else:
        strip = (x - half, pad - pad_half, x + half, top + rules["poly_endcap"])
    if span == 1:
        return [strip]
    left = gate_left(span, length)
    return [(left, bottom - rules["poly_endcap"], left + length, top + rules["poly_endcap"]), strip]


def blocked_offsets(finger):
    """Columns of a long finger's span, by offset, where the other row cannot have a poly contact."""
    if finger.span == 1:
        return ()
    template, rules = load(), load().rule
    wide = gate_poly(finger.kind, *finger_span(finger), finger.span, finger.length)[0]
    reach_x = rules["licon"] // 2 + rules["poly_enclosure"]
    reach_y = rules["licon"] // 2 + rules["poly_enclosure_end"]
    y = gate_contact_y()
    found = []
    for offset in range(finger.span):
        x = template.gate_x(offset)
        pad = (x - reach_x, y - reach_y, x + reach_x, y + reach_y)
        if offset != pad_offset(finger.span) and rect_distance(wide, pad) < rules["poly_space"]:
            found.append(offset)
    return tuple(found)


def rect_distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def finger_shapes(finger, left_reach, right_reach):
    """Diffusion and poly of one finger, from its left contact column."""
    bottom, top = finger_span(finger)
    right = finger.span * load().site_width
    shapes = [Shape("diff", (-left_reach, bottom, right + right_reach, top))]
    return shapes + [Shape("poly", rect) for rect in gate_poly(finger.kind, bottom, top, finger.span, finger.length)]


def implant_shape(run):
    """A threshold implant over a run of (x of the left contact, finger), enclosing each gate by the kit's margin."""
    margin = load().rule["implant_gate_enclosure"]
    spans = [finger_span(finger) for _, finger in run]
    (first_x, first), (last_x, last) = run[0], run[-1]
    x0 = first_x + gate_left(first.span, first.length) - margin
    x1 = last_x + gate_left(last.span, last.length) + last.length + margin
    return Shape(first.vt, (x0, min(low for low, _ in spans) - margin, x1, max(high for _, high in spans) + margin))


def contact_shapes(kind, bottom, top, net):
    rules = load().rule
    half = rules["licon"] // 2
    stack = contact_stack(kind, bottom, top)
    shapes = [Shape("licon", (-half, low, half, high)) for low, high in stack]
    shapes.append(Shape("li1", (-half, stack[0][0] - rules["li1_enclosure_end"],
                                half, stack[-1][1] + rules["li1_enclosure_end"]), net))
    return shapes


def gate_contact_shapes(net):
    rules = load().rule
    y = gate_contact_y()
    half = rules["licon"] // 2
    poly_x = half + rules["poly_enclosure"]
    poly_y = half + rules["poly_enclosure_end"]
    low, high = pad_span()
    return [Shape("poly", (-poly_x, y - poly_y, poly_x, y + poly_y)),
            Shape("licon", (-half, y - half, half, y + half)),
            Shape("li1", (-half, low, half, high), net)]


def frame_shapes(width, implants=True):
    template, rules = load(), load().rule
    height, edge = template.height, template["wells.edge"]
    well, implant = template["wells.nwell_overhang"], template["wells.implant_overhang"]
    rail, li_rail = template["rails.met1_width"] // 2, template["rails.li1_width"] // 2
    shapes = [Shape("nwell", (-well, edge, width + well, height + well)),
              Shape("boundary", (0, 0, width, height)),
              Shape("li1", (0, -li_rail, width, li_rail), "VGND"),
              Shape("li1", (0, height - li_rail, width, height + li_rail), "VPWR"),
              Shape("met1", (0, -rail, width, rail), "VGND"),
              Shape("met1", (0, height - rail, width, height + rail), "VPWR")]
    if implants:
        shapes += [Shape("nsdm", (0, -implant, width, edge)), Shape("psdm", (0, edge, width, height + implant))]
    half = rules["mcon"] // 2
    for x in range(template["rails.mcon_pitch"] // 2, width, template["rails.mcon_pitch"]):
        shapes += [Shape("mcon", (x - half, -half, x + half, half), "VGND"),
                   Shape("mcon", (x - half, height - half, x + half, height + half), "VPWR")]
    return shapes


def npc_shape(columns_x):
    rules = load().rule
    y = gate_contact_y()
    reach = rules["licon"] // 2 + rules["npc_enclosure"]
    return Shape("npc", (min(columns_x) - reach, y - reach, max(columns_x) + reach, y + reach))


def tap_shapes():
    template, rules = load(), load().rule
    width, height, edge = template["tap.width"], template.height, template["wells.edge"]
    implant, half = template["wells.implant_overhang"], rules["licon"] // 2
    x = width // 2
    shapes = frame_shapes(width, implants=False)
    psdm_low, psdm_high = template["tap.psdm"]
    nsdm_low, nsdm_high = template["tap.nsdm"]
    shapes += [Shape("nsdm", (0, -implant, width, psdm_low)), Shape("psdm", (0, psdm_low, width, psdm_high)),
               Shape("nsdm", (0, nsdm_low, width, nsdm_high)), Shape("psdm", (0, nsdm_high, width, height + implant))]
    for name, net in (("ptap", "VGND"), ("ntap", "VPWR")):
        x0, y0, x1, y1 = template[f"tap.{name}"]
        shapes.append(Shape("tap", (x0, y0, x1, y1)))
        start, end = y0 + rules["tap_enclosure_end"], y1 - rules["tap_enclosure_end"]
        pitch = rules["licon"] + rules["licon_space"]
        count = (end - start + rules["licon_space"]) // pitch
        first = snap(start + (end - start - (count * pitch - rules["licon_space"])) / 2)
        stack = [(first + index * pitch, first + index * pitch + rules["licon"]) for index in range(count)]
        shapes += [Shape("licon", (x - half, low, x + half, high)) for low, high in stack]
        if net == "VGND":
            strap = (x - half, 0, x + half, stack[-1][1] + rules["li1_enclosure_end"])
        else:
            strap = (x - half, stack[0][0] - rules["li1_enclosure_end"], x + half, height)
        shapes.append(Shape("li1", strap, net))
    return shapes


# placement

def needs_contact(net, count, ports, gates):
    """A source or drain net needs a contact unless it only joins two fingers of one strip."""
    return net in ports or net in gates or count[net] > 1


def segments(columns, row):
    """Runs of fingers on one unbroken diffusion: lists of (first gate column, slot)."""
    found = []
    for index, column in enumerate(columns):
        slot, offset = column.part(row)
        if not slot or offset:
            continue
        if found and found[-1][-1][1].right == slot.left:
            found[-1].append((index + 1, slot))
        else:
            found.append([(index + 1, slot)])
    return found


def overlap(*fingers):
    """The y range that the diffusion of every finger covers."""
    spans = [finger_span(finger) for finger in fingers]
    return max(low for low, _ in spans), min(high for _, high in spans)


def widen(columns, spots):
    """The columns with one empty column added for each x in spots (None for the middle), at the nearest edge
    that no long gate spans."""
    template = load()
    columns = list(columns)
    for x in spots:
        if x is None:
            x = (len(columns) + 2) * template.site_width // 2
        edges = [index for index in range(len(columns) + 1)
                 if index == len(columns) or (not columns[index].n_offset and not columns[index].p_offset)]
        # the edge before list index k lies at the contact column k + 1
        index = min(edges, key=lambda index: (abs((index + 1) * template.site_width - x), index))
        columns.insert(index, Column())
    return columns


def plan(name, columns, ports):
    """Instances for every finger, contact and gate contact of the columns. Column k of the list is gate column k + 1."""
    template, rules = load(), load().rule
    sites = len(columns) + 2
    pads = {index + 1: column.pad for index, column in enumerate(columns) if column.pad}
    gates = set(pads.values())
    runs = {row: segments(columns, row) for row in ("n", "p")}

    # diffusion nodes: (row, net, contact columns, the fingers beside)
    nodes = []
    for row, found in runs.items():
        for segment in found:
            first_column, first = segment[0]
            nodes.append((row, first.left, [first_column], [first.finger]))
            for (column, slot), (after_column, after) in zip(segment, segment[1:]):
                nodes.append((row, slot.right, list(range(column + slot.span, after_column + 1)),
                              [slot.finger, after.finger]))
            last_column, last = segment[-1]
            nodes.append((row, last.right, [last_column + last.span], [last.finger]))
    count = {}
    for _, net, _, _ in nodes:
        count[net] = count.get(net, 0) + 1

    instances = []
    full = rules["licon"] // 2 + rules["diff_enclosure_end"]
    short = rules["diff_overhang"] - (template.site_width // 2 - rules["poly_width"] // 2)
    for row, found in runs.items():
        for segment in found:
            for index, (column, slot) in enumerate(segment):
                finger = slot.finger
                reach = []
                for neighbour in (index - 1, index + 1):
                    if not 0 <= neighbour < len(segment):
                        reach.append(full)
                        continue
                    other_column, other = segment[neighbour]
                    touching = other_column + other.span == column or column + slot.span == other_column
                    narrower = other.finger.width < finger.width
                    reach.append(short if touching and narrower else full)
                instances.append(Instance(f"{row}fet", 2 * column, finger_shapes(finger, *reach)))
            for (column, slot), (after_column, after) in zip(segment, segment[1:]):
                gap = after_column - column - slot.span
                if gap:
                    bottom, top = overlap(slot.finger, after.finger)
                    instances.append(Instance("diffusion", 2 * (column + slot.span),
                                              [Shape("diff", (0, bottom, gap * template.site_width, top))]))
            for vt, group in itertools.groupby(segment, key=lambda placed: placed[1].vt):
                if vt:
                    group = list(group)
                    run = [(column * template.site_width, slot.finger) for column, slot in group]
                    instances.append(Instance(vt, 0, [implant_shape(run)]))
    for row, net, contact_columns, beside in nodes:
        if needs_contact(net, count, ports, gates):
            instances.append(Instance(f"{row}contact", 2 * contact_columns[0], contact_shapes(row, *overlap(*beside), net)))
    for column, gate in sorted(pads.items()):
        instances.append(Instance("gatecontact", 2 * column + 1, gate_contact_shapes(gate)))
    width = sites * template.site_width
    frame = frame_shapes(width)
    if pads:
        frame.append(npc_shape([template.gate_x(column) for column in pads]))
    instances.append(Instance("frame", 0, frame))
    return Placement(name, sites, instances, pads)


def plan_tap(name):
    return Placement(name, load()["tap.width"] // load().site_width, [Instance("tap", 0, tap_shapes())])


def plan_filler(name, sites=1):
    """Rails and wells only; the neighbours' implants end at their own edges."""
    width = sites * load().site_width
    return Placement(name, sites, [Instance("filler", 0, frame_shapes(width, implants=False))])


# backends

def draw_gdstk(placement):
    step = load()["tracks.li1_step"]
    return [shape.moved(instance.column * step) for instance in placement.instances for shape in instance.shapes]


def draw_laygo2(placement):
    """The same instances as laygo2 templates, placed on a laygo2 placement grid of li1 columns."""
    import numpy as np
    import laygo2

    step = load()["tracks.li1_step"]
    grid = laygo2.object.grid.PlacementGrid(
        name="galder_columns",
        vgrid=laygo2.object.grid.OneDimGrid(name="x", scope=[0, step], elements=[0]),
        hgrid=laygo2.object.grid.OneDimGrid(name="y", scope=[0, load().height], elements=[0]))
    design = laygo2.object.database.Design(name=placement.name, libname="galder")
    nets = {}
    for number, instance in enumerate(placement.instances):
        elements = {}
        for index, shape in enumerate(instance.shapes):
            x0, y0, x1, y1 = shape.rect
            key = f"{shape.layer}_{index}"
            elements[key] = laygo2.object.physical.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[shape.layer, "drawing"])
            nets[(number, key)] = shape.net
        template = laygo2.object.template.UserDefinedTemplate(
            name=instance.template,
            bbox_func=lambda params: np.array([[0, 0], [step, load().height]]),
            pins_func=lambda params: {},
            generate_func=lambda name=None, shape=None, pitch=None, transform="R0", params=None, elements=elements:
                laygo2.object.physical.VirtualInstance(name=name, libname="galder", cellname=params["template"],
                                                      xy=np.array([0, 0]), native_elements=elements,
                                                      transform=transform, unit_size=[step, load().height]))
        placed = template.generate(name=f"I{number}", params={"template": instance.template})
        design.place(inst=placed, grid=grid, mn=[instance.column, 0])
    shapes = []
    for number, placed in enumerate(design.virtual_instances.values()):
        origin = np.asarray(placed.xy)
        for key, element in placed.native_elements.items():
            (x0, y0), (x1, y1) = np.sort(np.asarray(element.xy), axis=0) + origin
            shapes.append(Shape(element.layer[0], (int(x0), int(y0), int(x1), int(y1)), nets[(number, key)]))
    return shapes


def draw(placement, backend="auto"):
    """laygo2 where it is installed, or where asked for; plain gdstk otherwise."""
    if backend == "auto":
        try:
            import laygo2  # noqa: F401
            backend = "laygo2"
        except ImportError:
            backend = "gdstk"
    return draw_laygo2(placement) if backend == "laygo2" else draw_gdstk(placement)
