import math
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_FILE = ROOT / "tech" / "template.toml"

# gds layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "boundary": (235, 4),
}


@dataclass(frozen=True)
class Template:
    values: dict

    def __getitem__(self, key):
        section, name = key.split(".")
        return self.values[section][name]

    @property
    def rule(self):
        return self.values["rules"]

    @property
    def site_width(self):
        return self["site.width"]

    @property
    def height(self):
        return self["site.height"]

    def track_y(self, row):
        return self["tracks.met1_first"] + row * self["tracks.met1_pitch"]

    @property
    def rows(self):
        return range(self["tracks.met1_count"])

    @property
    def routing_rows(self):
        return range(1, self["tracks.met1_count"] - 1)

    def column_x(self, index):
        return index * self["tracks.li1_step"]

    def gate_x(self, gate_column):
        return self.site_width * gate_column + self.site_width // 2

    def contact_x(self, contact_column):
        return self.site_width * contact_column


@cache
def load(path=None):
    return Template(tomllib.loads(Path(path or TEMPLATE_FILE).read_text()))


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def diagonal_space():
    """Vertical clearance between li1 lines on neighbouring columns, 0.24 um apart, for the li1 spacing rule."""
    template, rules = load(), load().rule
    across = template["tracks.li1_step"] - rules["li1_width"]
    grid = rules["grid"]
    return math.ceil(math.sqrt(rules["li1_space"] ** 2 - across ** 2) / grid) * grid


def gate_contact_y():
    """The poly contacts sit just far enough above their track that li1 on the track below can pass beside them."""
    template, rules = load(), load().rule
    row = template["diffusion.gate_contact_row"]
    below = template.track_y(row - 1) + rules["li1_width"] // 2 + diagonal_space()
    return max(template.track_y(row), below + rules["li1_enclosure_end"] + rules["licon"] // 2)


@cache
def threshold(model):
    """The threshold flavour of a device: its implant layer, or None for the standard device."""
    if model.endswith("_lvt"):
        return "lvtn"
    if model.endswith("_hvt"):
        return "hvtp"
    return None


def implant_inset(kind):
    """How far a finger under a threshold implant keeps back from the rail side of its row.

    The implant encloses the gate by its margin and stays half its spacing inside the row edge, so that
    rows flipped against each other keep their implants apart.
    """
    template, rules = load(), load().rule
    reach = rules["implant_gate_enclosure"] + rules["lvtn_space"] // 2
    if kind == "n":
        return max(0, reach - template["diffusion.n_bottom"])
    return max(0, template["diffusion.p_top"] - (template.height - reach))


def implant_headroom(kind):
    """How far an implanted n finger may reach past the tallest finger of its row, on the channel side.

    The gate stops 0.19 below the poly licons (licon.14) and 0.09 below their npc band (npc.4). The p row takes
    none, because its implanted fingers already fold every pfet width.
    """
    if kind != "n":
        return 0
    template, rules = load(), load().rule
    licon_bottom = gate_contact_y() - rules["licon"] // 2
    ceiling = min(licon_bottom - rules["poly_licon_to_diff"],
                  licon_bottom - rules["npc_enclosure"] - rules["npc_gate_space"])
    return max(0, ceiling - template["diffusion.n_bottom"] - template["diffusion.n_max"])


def largest_finger(kind, implanted, largest=None):
    """The largest finger of a device in a row whose tallest finger is largest (the template's row by default)."""
    largest = load()[f"diffusion.{kind}_max"] if largest is None else largest
    return largest - implant_inset(kind) + implant_headroom(kind) if implanted else largest


def drawable_widths(kind, implanted):
    """The widths that fold into equal fingers between the floor and the largest finger of the template's row,
    as (low, high) ranges; the last range has no upper end (high is None)."""
    floor, limit = load().rule["width_floor"], largest_finger(kind, implanted)
    if limit < floor:
        return []
    # fingers of the floor alone fold only its whole multiples, a list of ranges without end, so the one finger
    # is given and a wider device is refused
    if limit == floor:
        return [(floor, floor)]
    ranges, count = [(floor, limit)], 2
    while count * floor > ranges[-1][1]:
        ranges.append((count * floor, count * limit))
        count += 1
    return ranges[:-1] + [(ranges[-1][0], None)]
