"""The kit's SPICE models trimmed to what a netlist uses: one flat file per corner and device set,
generated into build/models/ from the kit's own files (never committed) and shared by every
ngspice deck the project writes.

ngspice spends about 6 s reading the whole combined library (sky130.lib.spice) in every process;
the trimmed file loads in well under a tenth of a second and gives the same results, because it
holds the very statements the corner's section holds, in their order, less those no kept
statement refers to. Starting from the device subcircuits a netlist instantiates, it keeps:
  - each kept subcircuit or .model, and whatever it names (subcircuits, models, parameters);
  - each top-level .param statement that defines a name a kept statement uses (with its own
    references, so a parameter's parameters come too);
  - every .option, and any statement it does not know, whole (safe: never fewer than needed).
A device the corner's section does not define is an error naming it, not a silent fallback.
"""
from __future__ import annotations

import fcntl
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

from polysentry.signoff import kit
from polysentry.spec import ROOT
from polysentry.views import write_atomic

MODELS_DIR = ROOT / "build" / "models"
_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_INLINE_COMMENT = re.compile(r"\s[$;].*")


@dataclass
class Statement:
    """One SPICE statement (continuation lines joined) or a whole .subckt ... .ends block."""
    lines: list[str]                            # as written, continuation lines included
    kind: str                                   # param, subckt, model, option, other
    defines: set[str] = field(default_factory=set)
    uses: set[str] = field(default_factory=set)


def _logical_lines(path: Path) -> list[list[str]]:
    """Each statement's raw lines: '+' lines join the one before; comment lines drop out."""
    out: list[list[str]] = []
    for raw in path.read_text(errors="replace").splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1].append(raw)
        else:
            out.append([raw])
    return out


def _joined(lines: list[str]) -> str:
    text = " ".join(_INLINE_COMMENT.sub("", " " + line).strip().lstrip("+") for line in lines)
    return text.strip()


def _quoted_path(word: str) -> str:
    return word.strip().strip("\"'")


def _param_names(body: str) -> set[str]:
    """Names a .param statement assigns: `name =` at bracket depth 0 (values may hold spaces,
    comparisons and function calls)."""
    names, depth, quoted = set(), 0, False
    for k, ch in enumerate(body):
        if ch == "'":
            quoted = not quoted
        elif not quoted and ch in "({":
            depth += 1
        elif not quoted and ch in ")}":
            depth -= 1
        elif ch == "=" and depth == 0 and not quoted:
            if body[k + 1:k + 2] == "=" or body[k - 1:k] in ("=", "!", "<", ">"):
                continue
            end = len(body[:k].rstrip())
            start = end
            while start > 0 and (body[start - 1].isalnum() or body[start - 1] == "_"):
                start -= 1
            if start < end:
                names.add(body[start:end].lower())
    return names


def _model_key(name: str) -> str:
    """A binned model `nshort_model.3` answers to `nshort_model`."""
    return re.sub(r"\.\d+$", "", name.lower())


def _words(text: str) -> set[str]:
    return {w.lower() for w in _WORD.findall(text)}


class _Reader:
    """Expands one .lib section of the kit into statements, following .include and .lib."""

    def __init__(self) -> None:
        self.statements: list[Statement] = []

    def section(self, path: Path, name: str) -> None:
        inside, found = False, False
        for lines in _logical_lines(path):
            words = _joined(lines).split()
            head = words[0].lower()
            if head == ".lib" and len(words) == 2:
                inside = words[1].lower() == name.lower()
                found |= inside
            elif head == ".endl":
                inside = False
            elif inside:
                self._statement(path, lines)
        if not found:
            raise ValueError(f"{path}: no .lib section {name!r}")

    def file(self, path: Path) -> None:
        block: list[list[str]] | None = None
        for lines in _logical_lines(path):
            head = _joined(lines).split()[0].lower()
            if block is not None:
                block.append(lines)
                if head == ".ends":
                    self._subckt(block)
                    block = None
            elif head == ".subckt":
                block = [lines]
            else:
                self._statement(path, lines)
        if block is not None:
            raise ValueError(f"{path}: .subckt {_joined(block[0]).split()[1]} has no .ends")

    def _statement(self, path: Path, lines: list[str]) -> None:
        text = _joined(lines)
        words = text.split()
        head = words[0].lower()
        if head == ".include" or head == ".inc":
            self.file((path.parent / _quoted_path(text.split(None, 1)[1])).resolve())
        elif head == ".lib" and len(words) == 3:
            self.section((path.parent / _quoted_path(words[1])).resolve(), words[2])
        elif head == ".subckt":       # a block opened in a section; not in the kit, refused plainly
            raise ValueError(f"{path}: .subckt inside a .lib section is not supported")
        elif head == ".param":
            body = text[len(words[0]):]
            defined = _param_names(body)
            uses = _words(re.sub(r"([A-Za-z_]\w*)\s*=(?!=)", " ", body)) - defined
            self.statements.append(Statement(lines, "param", defined, uses))
        elif head == ".model":
            self.statements.append(Statement(lines, "model", {_model_key(words[1])}, _words(" ".join(words[3:]))))
        elif head in (".option", ".options"):
            self.statements.append(Statement(lines, "option", set(), set()))
        else:
            self.statements.append(Statement(lines, "other", set(), _words(text)))

    def _subckt(self, block: list[list[str]]) -> None:
        name = _joined(block[0]).split()[1].lower()
        body = " ".join(_joined(lines) for lines in block)
        self.statements.append(Statement([line for lines in block for line in lines], "subckt", {name},
                                         _words(body) - {name}))


def instantiated_devices(netlist: Path) -> set[str]:
    """Subcircuits a netlist's X lines instantiate and it does not define itself (the devices)."""
    defined, used = set(), set()
    for lines in _logical_lines(Path(netlist)):
        words = [w for w in _joined(lines).split() if "=" not in w]
        if not words:
            continue
        if words[0].lower() == ".subckt":
            defined.add(words[1].lower())
        elif words[0][0] in "xX" and len(words) >= 2:
            used.add(words[-1].lower())
    return used - defined


def trim(statements: list[Statement], devices: Iterable[str], where: str) -> list[Statement]:
    """The statements the devices need, in their original order."""
    by_name: dict[str, list[int]] = {}
    for k, s in enumerate(statements):
        for name in s.defines:
            by_name.setdefault(name, []).append(k)
    wanted = sorted(d.lower() for d in devices)
    missing = [d for d in wanted if not any(statements[k].kind in ("subckt", "model") for k in by_name.get(d, ()))]
    if missing:
        raise ValueError(f"{where} defines no model for {', '.join(missing)}")
    keep = {k for k, s in enumerate(statements) if s.kind in ("option", "other")}
    todo = [k for d in wanted for k in by_name[d]] + sorted(keep)
    while todo:
        k = todo.pop()
        keep.add(k)
        for name in statements[k].uses:
            todo += [j for j in by_name.get(name, ()) if j not in keep]
    return [s for k, s in enumerate(statements) if k in keep]


def corner_statements(process: str) -> list[Statement]:
    reader = _Reader()
    reader.section(kit.spice_lib(), process)
    return reader.statements


def trimmed_library(process: str, devices: Iterable[str]) -> Path:
    """build/models/<process>_<key>.spice: the corner's models for these devices, made once for
    each set of inputs (the kit's files, this generator, the device names)."""
    wanted = sorted({d.lower() for d in devices})
    key = hashlib.sha256("\n".join([str(kit.spice_lib()), process, *wanted]).encode())
    key.update(Path(__file__).read_bytes())
    path = MODELS_DIR / f"{process}_{key.hexdigest()[:16]}.spice"
    MODELS_DIR.mkdir(parents=True, exist_ok=True)
    with open(MODELS_DIR / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.is_file():
            kept = trim(corner_statements(process), wanted, f"{kit.spice_lib()} section {process}")
            head = [f"* {kit.spice_lib()} section {process}, trimmed to {', '.join(wanted)}",
                    "* generated by polysentry.signoff.models: do not edit, do not commit"]
            write_atomic(path, "\n".join(head + [line for s in kept for line in s.lines]) + "\n")
    return path
