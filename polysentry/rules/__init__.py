"""The rule table: one TOML file of layer roles, per-layer and in-device rules, and MOS devices.

Every length comes back in integer dbu (nm) so that the generators never add floats; every
entry carries the SKY130 rule it was taken from, and load() refuses a table that lacks one.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import InputError

# What the PCells and cells draw from: a missing one is an error at load time, not mid-drawing.
LAYER_ROLES = ("diffusion", "tap", "poly", "nwell", "pwell", "nimplant", "pimplant", "diff_contact",
               "poly_contact", "npc", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
               "via4", "met5", "hvtp", "lvtn", "areaid_sc", "boundary")
MARKER_ROLES = ("pwell", "areaid_sc", "boundary")      # drawn as markers: no width or spacing rule
LABEL_ONLY_ROLES = ("pwell",)                           # no drawing layer, only a label and a pin
IN_DEVICE_RULES = ("gate_contact_space", "poly_endcap", "sd_extension", "implant_enc", "tap_implant_enc",
                   "nwell_enc", "nwell_tap_enc", "diff_nwell_space", "tap_nwell_space", "marker_enc",
                   "diff_contact_enc", "diff_contact_enc_end", "tap_contact_enc_end", "poly_contact_enc",
                   "poly_contact_enc_end", "poly_contact_diff_space", "poly_contact_psdm_space", "npc_contact_enc",
                   "npc_diff_contact_space", "poly_diff_space",
                   "li_contact_enc_end", "met1_contact_enc", "met1_contact_enc_end",
                   "li1_mcon_enc", "met1_via_enc", "met1_via_enc_end", "met2_via_enc", "met2_via_enc_end",
                   "met2_via2_enc", "met2_via2_enc_end", "met3_via2_enc", "met3_via3_enc", "met3_via3_enc_end",
                   "met4_via3_enc", "met4_via4_enc", "met5_via4_enc")
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")


class RuleError(InputError):
    """The rule table is missing or malforms an entry."""


@dataclass(frozen=True)
class Rule:
    value: int          # dbu
    rule: str           # SKY130 rule name, e.g. "poly.1a"
    what: str = ""      # words for error messages, e.g. "diff width"


@dataclass(frozen=True)
class Layer:
    role: str
    gds: tuple[int, int] | None
    name: str
    label: tuple[int, int] | None
    pin: tuple[int, int] | None
    min_width: Rule | None
    min_spacing: Rule | None
    min_area: float | None      # um^2 (an area is not a length: kept in um^2)
    min_area_rule: str | None


@dataclass(frozen=True)
class Device:
    name: str           # nfet_01v8
    model: str          # sky130_fd_pr__nfet_01v8
    polarity: str       # "n" or "p"
    markers: tuple[str, ...]
    min_w: Rule
    min_l: Rule


@dataclass(frozen=True)
class Rules:
    path: Path
    process: str
    grid: int           # dbu
    dbu: float          # um per dbu
    layers: dict[str, Layer]
    rules: dict[str, Rule]
    devices: dict[str, Device]

    @classmethod
    def load(cls, path: str | Path) -> "Rules":
        path = Path(path)
        try:
            with open(path, "rb") as f:
                data = tomllib.load(f)
        except FileNotFoundError:
            raise RuleError(f"{path}: no such rule table") from None
        except tomllib.TOMLDecodeError as e:
            raise RuleError(f"{path}: not TOML: {e}") from None
        return _parse(path, data)

    def __getitem__(self, name: str) -> int:
        """An in-device rule in dbu: r["poly_endcap"]."""
        return self.rules[name].value

    def layer(self, role: str) -> Layer:
        return self.layers[role]

    def device(self, name: str) -> Device:
        return self.devices[name]

    def snap(self, um: float) -> int:
        """um -> dbu on the grid (nearest grid point)."""
        return round(um * 1000 / self.grid) * self.grid

    def snap_up(self, dbu: float) -> int:
        return math.ceil(dbu / self.grid - 1e-9) * self.grid


def _entry(path: Path, where: str, raw, dbu: float, grid: int | None = None) -> Rule:
    if not isinstance(raw, dict) or "value" not in raw or "rule" not in raw:
        raise RuleError(f"{path}: {where}: expected {{ value = <um>, rule = \"<SKY130 rule>\" }}")
    value, rule = raw["value"], raw["rule"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise RuleError(f"{path}: {where}: value {value!r} is not a non-negative number")
    if not isinstance(rule, str) or not rule.strip():
        raise RuleError(f"{path}: {where}: no SKY130 rule name cited")
    n = round(value / dbu)
    if abs(n * dbu - value) > 1e-9 or (grid and n % grid):
        raise RuleError(f"{path}: {where}: {value} is off the {grid or 1} dbu grid")
    return Rule(n, rule, str(raw.get("what", "")))


def _table(path: Path, data: dict, key: str) -> dict:
    value = data.get(key)
    if not isinstance(value, dict):
        raise RuleError(f"{path}: [{key}] is missing")
    return value


def _gds_pair(path: Path, where: str, raw) -> tuple[int, int]:
    if not (isinstance(raw, list) and len(raw) == 2 and all(isinstance(v, int) and 0 <= v < 65536 for v in raw)):
        raise RuleError(f"{path}: {where}: expected [layer, datatype], got {raw!r}")
    return raw[0], raw[1]


def _parse(path: Path, data: dict) -> Rules:
    process = _table(path, data, "process")
    for key in ("name", "grid", "dbu"):
        if key not in process:
            raise RuleError(f"{path}: process.{key} is missing")
    raw_dbu = process["dbu"]
    if not isinstance(raw_dbu, dict) or not isinstance(raw_dbu.get("value"), (int, float)) or raw_dbu["value"] <= 0:
        raise RuleError(f"{path}: process.dbu: expected {{ value = <um>, rule = ... }}")
    dbu = float(raw_dbu["value"])
    grid = _entry(path, "process.grid", process["grid"], dbu).value
    if grid <= 0:
        raise RuleError(f"{path}: process.grid must be positive")

    layers: dict[str, Layer] = {}
    table = _table(path, data, "layers")
    for role in LAYER_ROLES:
        raw = table.get(role)
        if not isinstance(raw, dict):
            raise RuleError(f"{path}: layers.{role} is missing")
        where = f"layers.{role}"
        if "gds" not in raw and role not in LABEL_ONLY_ROLES:
            raise RuleError(f"{path}: {where}.gds is missing")
        rules = {}
        for key in ("min_width", "min_spacing"):
            if key in raw:
                rules[key] = _entry(path, f"{where}.{key}", raw[key], dbu, grid)
            elif role not in MARKER_ROLES:
                raise RuleError(f"{path}: {where}.{key} is missing")
        area, area_rule = None, None
        if "min_area" in raw:
            a = raw["min_area"]
            if not isinstance(a, dict) or not isinstance(a.get("value"), (int, float)) or not a.get("rule"):
                raise RuleError(f"{path}: {where}.min_area: expected {{ value = <um2>, rule = ... }}")
            area, area_rule = float(a["value"]), str(a["rule"])
        layers[role] = Layer(
            role=role, gds=_gds_pair(path, f"{where}.gds", raw["gds"]) if "gds" in raw else None,
            name=str(raw.get("name", role)),
            label=_gds_pair(path, f"{where}.label", raw["label"]) if "label" in raw else None,
            pin=_gds_pair(path, f"{where}.pin", raw["pin"]) if "pin" in raw else None,
            min_width=rules.get("min_width"), min_spacing=rules.get("min_spacing"),
            min_area=area, min_area_rule=area_rule)

    in_device = _table(path, data, "rules")
    rules = {}
    for name in IN_DEVICE_RULES:
        if name not in in_device:
            raise RuleError(f"{path}: rules.{name} is missing")
        rules[name] = _entry(path, f"rules.{name}", in_device[name], dbu, grid)

    devices: dict[str, Device] = {}
    table = _table(path, data, "devices")
    for name in DEVICES:
        raw = table.get(name)
        where = f"devices.{name}"
        if not isinstance(raw, dict):
            raise RuleError(f"{path}: {where} is missing")
        for key in ("model", "polarity", "markers", "min_w", "min_l"):
            if key not in raw:
                raise RuleError(f"{path}: {where}.{key} is missing")
        if raw["polarity"] not in ("n", "p"):
            raise RuleError(f"{path}: {where}.polarity must be \"n\" or \"p\"")
        for marker in raw["markers"]:
            if marker not in layers:
                raise RuleError(f"{path}: {where}.markers: unknown layer role {marker!r}")
        devices[name] = Device(name, str(raw["model"]), raw["polarity"], tuple(raw["markers"]),
                               _entry(path, f"{where}.min_w", raw["min_w"], dbu, grid),
                               _entry(path, f"{where}.min_l", raw["min_l"], dbu, grid))
    return Rules(path, str(process["name"]), grid, dbu, layers, rules, devices)
