"""Process kit access: device names, GDS layers and the drawing rules."""

from __future__ import annotations

import json
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

SUPPORTED_KITS = ("ihp-sg13g2",)

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

# Rule keys of the kit's technology table, each with its section of
# "SG13G2 layout rules". Values are read at run time from the kit.
RULE_KEYS = {
    "nwell_width": ("NW_a", "5.1 NWell"),
    "nwell_enclose_pdiff": ("NW_c", "5.1 NWell"),
    "nwell_enclose_tie": ("NW_e", "5.1 NWell"),
    "activ_width": ("Act_a", "5.5 Activ"),
    "activ_space": ("Act_b", "5.5 Activ"),
    "gate_length_min": ("Gat_a", "5.8 GatPoly"),
    "poly_space": ("Gat_b", "5.8 GatPoly"),
    "poly_endcap": ("Gat_c", "5.8 GatPoly"),
    "poly_space_activ": ("Gat_d", "5.8 GatPoly"),
    "psd_width": ("pSD_a", "5.10 pSD"),
    "psd_enclose_pdiff": ("pSD_c", "5.10 pSD"),
    "psd_space_ndiff_in_nwell": ("pSD_d1", "5.10 pSD"),
    "psd_enclose_pgate": ("pSD_i", "5.10 pSD"),
    "cont_size": ("Cnt_a", "5.14 Cont"),
    "cont_space": ("Cnt_b", "5.14 Cont"),
    "activ_enclose_cont": ("Cnt_c", "5.14 Cont"),
    "poly_enclose_cont": ("Cnt_d", "5.14 Cont"),
    "poly_cont_space_activ": ("Cnt_e", "5.14 Cont"),
    "cont_space_gate": ("Cnt_f", "5.14 Cont"),
    "psd_space_ncont": ("Cnt_g1", "5.14 Cont"),
    "psd_overlap_pcont": ("Cnt_g2", "5.14 Cont"),
    "metal1_width": ("M1_a", "5.16 Metal1"),
    "metal1_space": ("M1_b", "5.16 Metal1"),
    "metal1_enclose_cont": ("M1_c", "5.16 Metal1"),
    "metal1_endcap_cont": ("M1_c1", "5.16 Metal1"),
    "metal1_space_wide": ("M1_e", "5.16 Metal1"),
    "metal1_area": ("M1_d", "5.16 Metal1"),
    "metaln_width": ("Mn_a", "5.17 Metal2"),
    "metaln_space": ("Mn_b", "5.17 Metal2"),
    "metaln_enclose_via": ("Mn_c", "5.17 Metal2"),
    "metaln_endcap_via": ("Mn_c1", "5.17 Metal2"),
    "metaln_space_wide": ("Mn_e", "5.17 Metal2"),
    "metaln_area": ("Mn_d", "5.17 Metal2"),
    "via1_size": ("V1_a", "5.19 Via1"),
    "via1_space": ("V1_b", "5.19 Via1"),
    "metal1_enclose_via1": ("V1_c", "5.19 Via1"),
    "metal1_endcap_via1": ("V1_c1", "5.19 Via1"),
    "viax_size": ("Vn_a", "5.20 Via2"),
    "viax_space": ("Vn_b", "5.20 Via2"),
    "tie_distance_max": ("LU_a", "7.2 Latch-up"),
    "tie_activ_beyond_cont_max": ("LU_d", "7.2 Latch-up"),
    "grid": ("grid", "OffGrid rules"),
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    values: dict

    def __getattr__(self, name: str) -> float:
        values = self.__dict__["values"]
        if name not in values:
            raise AttributeError(name)
        return values[name]


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    rules: Rules
    layers: dict

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the kit's layer properties")
        return self.layers[key]

    @property
    def models(self) -> Path:
        return self.root / "libs.tech/ngspice/models"


def kit_root(name: str) -> Path:
    if name not in SUPPORTED_KITS:
        raise KitError(f"kit {name!r} is not supported (supported: {', '.join(SUPPORTED_KITS)})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed under {pdk_root}")
    return root


def read_rules(path: Path) -> Rules:
    try:
        table = json.loads(path.read_text())["techParams"]
    except FileNotFoundError:
        raise KitError(f"rule table {path} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"rule table {path} cannot be read: {error}") from None
    values = {}
    for attribute, (key, section) in RULE_KEYS.items():
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise KitError(f"rule {key} (SG13G2 layout rules, {section}) is missing or not a number in {path}")
        values[attribute] = float(value)
    return Rules(values)


def read_layers(path: Path) -> dict:
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise KitError(f"layer properties {path} are missing") from None
    except ElementTree.ParseError as error:
        raise KitError(f"layer properties {path} cannot be read: {error}") from None
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].strip().split("/")
        layers[name.strip()] = (int(number), int(datatype))
    if "Activ.drawing" not in layers:
        raise KitError(f"layer properties {path} hold no Activ layer")
    return layers


@lru_cache(maxsize=None)
def load_kit(name: str = "ihp-sg13g2") -> Kit:
    root = kit_root(name)
    rules = read_rules(root / TECH_JSON)
    layers = read_layers(root / LAYER_PROPERTIES)
    return Kit(name=name, root=root, rules=rules, layers=layers)


MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


@dataclass(frozen=True)
class Pelgrom:
    """Per-device mismatch: sigma(VT) = a_vt / sqrt(W L) in V and
    sigma(beta) / beta = a_beta / sqrt(W L), with W and L in um."""

    a_vt: float
    a_beta: float


def read_pelgrom(path: Path) -> dict:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise KitError(f"mismatch library {path} is missing") from None
    params = {}
    for line in text.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 4 and fields[0].lower() == ".param" and fields[2] == "=":
            try:
                params[fields[1].lower()] = float(fields[3])
            except ValueError:
                raise KitError(f"mismatch library {path}: cannot read {line.strip()!r}") from None
    coefficients = {}
    for device in (NMOS, PMOS):
        stem = device.replace("sg13_", "sg13g2_")
        try:
            a_vt, a_beta = params[f"{stem}_delvto_mm"], params[f"{stem}_factuo_mm"]
        except KeyError as error:
            raise KitError(f"mismatch library {path} has no parameter {error.args[0]}") from None
        if a_vt <= 0 or a_beta <= 0:
            raise KitError(f"mismatch library {path} gives {device} a coefficient that is not positive")
        coefficients[device] = Pelgrom(a_vt=a_vt, a_beta=a_beta)
    return coefficients


def load_pelgrom(kit: Kit) -> dict:
    return read_pelgrom(kit.root / MISMATCH_LIBRARY)
