import math
from dataclasses import dataclass, field

from .fold import Infeasible
from .template import load, snap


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
        return f"n {self.largest_n / 1000:g} um, p {self.largest_p / 1000:g} um, {self.extra} extra column(s)"


def row_span(kind, width):
    template = load()
    if kind == "n":
        bottom = template["diffusion.n_bottom"]
        return bottom, bottom + width
    top = template["diffusion.p_top"]
    return top - width, top


def gate_contact_y():
    template = load()
    return template.track_y(template["diffusion.gate_contact_row"])


def pad_span():
    """y extent of the li1 over a gate contact: licon plus the end enclosure above and below."""
    rules = load().rule
    reach = rules["licon"] // 2 + rules["li1_enclosure_end"]
    return gate_contact_y() - reach, gate_contact_y() + reach


def diagonal_space():
    """Vertical clearance between li1 lines on neighbouring columns, 0.24 um apart, for the li1 spacing rule."""
    template, rules = load(), load().rule
    across = template["tracks.li1_step"] - rules["li1_width"]
    grid = rules["grid"]
    return math.ceil(math.sqrt(rules["li1_space"] ** 2 - across ** 2) / grid) * grid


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


def contact_stack(kind, width):
    """y spans of the diffusion contacts in a finger of this width, centred in the room that is left."""
    rules = load().rule
    bottom, top = row_span(kind, width)
    low, high = strap_limits(kind)
    start = max(bottom + rules["diff_enclosure"], low + rules["li1_enclosure_end"])
    end = min(top - rules["diff_enclosure"], high - rules["li1_enclosure_end"])
    pitch = rules["licon"] + rules["licon_space"]
    count = (end - start + rules["licon_space"]) // pitch
    if count < 1:
        raise Infeasible(f"a {width / 1000:g} um {kind} finger has no room for a contact")
    used = count * pitch - rules["licon_space"]
    first = snap(start + (end - start - used) / 2)
    return [(first + index * pitch, first + index * pitch + rules["licon"]) for index in range(count)]


# templates, as shapes relative to their column

def finger_shapes(kind, width, left_reach, right_reach, model):
    rules = load().rule
    bottom, top = row_span(kind, width)
    half = rules["poly_width"] // 2
    pad = gate_contact_y()
    pad_half = rules["licon"] // 2 + rules["poly_enclosure_end"]
    if kind == "n":
        poly = (-half, bottom - rules["poly_endcap"], half, pad + pad_half)
    else:
        poly = (-half, pad - pad_half, half, top + rules["poly_endcap"])
    shapes = [Shape("diff", (-left_reach, bottom, right_reach, top)), Shape("poly", poly)]
    if model.endswith("_lvt") or model.endswith("_hvt"):
        raise Infeasible(f"{model} needs threshold-implant shapes, which this template does not draw yet")
    return shapes


def contact_shapes(kind, width, net):
    rules = load().rule
    half = rules["licon"] // 2
    stack = contact_stack(kind, width)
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


def frame_shapes(width, tap=False):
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
    if not tap:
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
    shapes = frame_shapes(width, tap=True)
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


def plan(name, columns, attempt, ports):
    """Instances for every finger, contact and gate contact of the columns. Column k of the list is gate column k + 1."""
    template, rules = load(), load().rule
    step = template["tracks.li1_step"]
    sites = len(columns) + 2 + attempt.extra
    instances, pads = [], {}
    gates = {slot.gate for column in columns for slot in (column.n, column.p) if slot}
    nets_at = {}
    for row in ("n", "p"):
        slots = [getattr(column, row) for column in columns]
        for index, slot in enumerate(slots):
            if not slot:
                continue
            gate_column = index + 1
            if index == 0 or not slots[index - 1]:
                nets_at[(row, gate_column)] = slot.left
            nets_at[(row, gate_column + 1)] = slot.right
    count = {}
    for net in nets_at.values():
        count[net] = count.get(net, 0) + 1

    for row in ("n", "p"):
        largest = attempt.largest_n if row == "n" else attempt.largest_p
        slots = [getattr(column, row) for column in columns]
        for index, slot in enumerate(slots):
            if not slot:
                continue
            if slot.finger.width > largest:
                raise Infeasible(f"{slot.finger.device} is wider than the {row} row")
            if slot.finger.length != rules["length_floor"]:
                raise Infeasible(f"{slot.finger.device} has L {slot.finger.length / 1000:g} um; long gates are not placed yet")
            width = slot.finger.width
            before = slots[index - 1] if index > 0 else None
            after = slots[index + 1] if index + 1 < len(slots) else None
            full = rules["licon"] // 2 + rules["diff_enclosure_end"]
            short = rules["diff_overhang"] - (template.site_width // 2 - rules["poly_width"] // 2)
            left = step + (full if not before or before.finger.width >= width else short)
            right = step + (full if not after or after.finger.width >= width else short)
            gate_column = index + 1
            instances.append(Instance(f"{row}fet", 2 * gate_column + 1,
                                      finger_shapes(row, width, left, right, slot.finger.model)))
        for (contact_row, contact_column), net in sorted(nets_at.items()):
            if contact_row != row or not needs_contact(net, count, ports, gates):
                continue
            beside = [slots[index].finger.width for index in (contact_column - 2, contact_column - 1)
                      if 0 <= index < len(slots) and slots[index]]
            instances.append(Instance(f"{row}contact", 2 * contact_column, contact_shapes(row, min(beside), net)))
    for index, column in enumerate(columns):
        gate = (column.n or column.p).gate if (column.n or column.p) else None
        if gate:
            instances.append(Instance("gatecontact", 2 * (index + 1) + 1, gate_contact_shapes(gate)))
            pads[index + 1] = gate
    width = sites * template.site_width
    frame = frame_shapes(width)
    if pads:
        frame.append(npc_shape([template.gate_x(column) for column in pads]))
    instances.append(Instance("frame", 0, frame))
    return Placement(name, sites, instances, pads)


def plan_tap(name):
    return Placement(name, load()["tap.width"] // load().site_width, [Instance("tap", 0, tap_shapes())])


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
