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
