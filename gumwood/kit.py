import json
import os
import xml.etree.ElementTree as ElementTree
from functools import cached_property
from pathlib import Path

NAME = "ihp-sg13g2"

# rule values the generators use, by the kit's rule name; values are read from the kit
RULES = (
    "Act.a", "Act.b", "Gat.a", "Gat.b",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.g2", "CntB.h1",
    "pSD.b", "pSD.c", "pSD.d",
    "NW.a", "NW.b", "NW.c", "NW.e",
    "Rppd.a", "Rppd.e",
    "M1.a", "M1.b",
    "Mn.a", "Mn.b", "Mn.c", "Mn.c1", "Mn.d", "Mn.e",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "Vn.a", "Vn.b", "Vn.c1",
    "Mim.a", "Mim.b", "Mim.c", "Mim.d", "Mim.e", "Mim.f",
    "TV1.a", "TV1.c", "TV1.d",
    "TM1.a", "TM1.b",
)

# rules that bound an area, in um2; every other rule is a length
AREA_RULES = ("Mn.d", "Mim.f")

# layers the library draws, reads or checks, by the kit's layer names
LAYERS = (
    "Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing",
    "EmWind.drawing", "MIM.drawing", "PolyRes.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "Via2.drawing", "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "Via3.drawing", "Metal4.drawing", "Metal4.pin", "Metal4.text",
    "Via4.drawing", "Metal5.drawing", "Metal5.pin", "Metal5.text",
    "Vmim.drawing", "TopVia1.drawing", "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text",
)


class KitError(RuntimeError):
    pass


class Kit:
    def __init__(self, name=NAME, pdk_root=None):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(pdk_root) / name
        if not (self.root / "libs.tech").is_dir():
            raise KitError(f"kit {name} is not installed under {pdk_root}")

    @property
    def klayout(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @cached_property
    def layers(self):
        """{name: (layer, datatype)} from the kit's KLayout layer properties."""
        path = self.klayout / "tech" / "sg13g2.lyp"
        if not path.is_file():
            raise KitError(f"{path} is missing")
        found = {}
        for entry in ElementTree.parse(path).getroot().iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if name and source and "/" in source:
                layer, datatype = source.split("@")[0].split("/")
                found[name.strip()] = (int(layer), int(datatype))
        missing = [name for name in LAYERS if name not in found]
        if missing:
            raise KitError(f"{path} has no layer {', '.join(missing)}")
        return found

    def layer(self, name):
        return self.layers[name]

    @cached_property
    def rules(self):
        """{rule name: value in um} of the rules in RULES, from the kit's PCell technology file."""
        path = self.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        if not path.is_file():
            raise KitError(f"{path} is missing")
        params = json.loads(path.read_text())["techParams"]
        found = {}
        for name in RULES:
            key = name.replace(".", "_")
            if key not in params:
                raise KitError(f"{path} has no rule {name}")
            found[name] = float(params[key])
        return found

    def rule(self, name):
        """A rule value in nm (um2 for an area rule)."""
        value = self.rules[name]
        return value if name in AREA_RULES else round(value * 1000)
