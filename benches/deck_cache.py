"""Results of ngspice decks kept under a key over everything that can change them."""
import fcntl
import functools
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

import corner

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "cache" / "decks"

# Raise FORMAT whenever the key or the stored layout changes, so that no older entry is read.
FORMAT = 1
SWITCH = "NIAPLEX_DECK_CACHE"
MANIFEST = "manifest.json"
# written again from the deck's own text on every hit
OWN_FILES = ("run.sp", ".spiceinit")

INCLUDE = re.compile(r"""^\.(?:include|inc)\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.I)
LIB_CALL = re.compile(r"""^\.lib\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s+(\S+)\s*$""", re.I)
ABSOLUTE = re.compile(r"""(?<![\w.~-])(/[^\s"'(){},;=]+)""")


class KeyUnknown(RuntimeError):
    """A deck whose key can't be formed; it runs without the cache."""


def store_folder():
    """The cache folder, or None when the cache is switched off."""
    value = os.environ.get(SWITCH, "").strip()
    if value.lower() == "off":
        return None
    return pathlib.Path(value) if value else STORE


# key

@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as error:
        raise KeyUnknown(f"ngspice -v: {error}") from None
    if result.returncode != 0 or "ngspice" not in result.stdout:
        raise KeyUnknown(f"ngspice -v gave exit code {result.returncode}")
    return result.stdout


_digests = {}


def file_digest(path):
    path = pathlib.Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise KeyUnknown(f"{path}: {error}") from None
    mark = (str(path), stat.st_mtime_ns, stat.st_size)
    if mark not in _digests:
        _digests[mark] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[mark]


def logical_lines(text):
    """Lines with comments and blanks dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """Subcircuit named on an X line, or None when the line can't be read safely."""
    words = line.split()
    if "params:" in (word.lower() for word in words):
        words = words[:[word.lower() for word in words].index("params:")]
    while "=" in words:
        index = words.index("=")
        del words[max(index - 1, 0):index + 2]
    words = [word for word in words if "=" not in word]
    if len(words) < 2 or any(mark in words[-1] for mark in "{}'\""):
        return None
    return words[-1].lower()


class Netlist:
    """A deck read with its includes: every line in order (stream), and the top-level lines
    and subcircuit definitions apart, for the narrowed key. exact is cleared by anything
    that this reader does not follow, and the key then hashes the whole stream."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder).resolve()
        self.stream = []
        self.top = []
        self.cells = {}
        self.exact = True
        self.reasons = []

    def unparsed(self, reason):
        self.exact = False
        self.reasons.append(reason)

    def resolve(self, name, here):
        path = pathlib.Path(name)
        candidates = [path] if path.is_absolute() else [here / path, self.folder / path, ROOT / path]
        for candidate in candidates:
            if candidate.is_file():
                return candidate.resolve()
        raise KeyUnknown(f"included file {name} not found")

    def paths_as_content(self, line):
        """Absolute paths in a line: the deck's own folder by a mark, and files by their digest."""
        line = line.replace(str(self.folder), "<deck>")

        def swap(match):
            path = pathlib.Path(match.group(1))
            return f"<file {file_digest(path)}>" if path.is_file() else match.group(1)

        return ABSOLUTE.sub(swap, line)

    def read(self, text, here, depth=0, title=False):
        if depth > 20:
            raise KeyUnknown("includes nested more than 20 deep")
        lines = logical_lines(text)
        if title and text.strip():
            # ngspice takes the first line as the title whatever it holds
            first = text.splitlines()[0].strip()
            self.stream.append(first)
            self.top.append(first)
            if lines and lines[0] == first:
                lines = lines[1:]
        cell = None
        for line in lines:
            word = line.split()[0].lower()
            include, call = INCLUDE.match(line), LIB_CALL.match(line)
            if include or call:
                match = include or call
                path = self.resolve(next(group for group in match.groups()[:3] if group), here)
                if call:
                    self.unparsed(f".lib call {line}")
                    self.stream.append(f".lib <section {call.group(4)}>")
                if cell is not None:
                    self.unparsed(f"include inside subcircuit {cell}")
                self.read(path.read_text(errors="replace"), path.parent, depth + 1)
                continue
            line = self.paths_as_content(line)
            self.stream.append(line)
            if word == ".subckt":
                if cell is not None:
                    self.unparsed(f"subcircuit inside subcircuit {cell}")
                    continue
                if len(line.split()) < 2:
                    raise KeyUnknown(f"unnamed subcircuit: {line}")
                cell = line.split()[1].lower()
                self.cells.setdefault(cell, []).append([line])
                continue
            if word.startswith(".ends"):
                if cell is None:
                    self.unparsed(".ends outside a subcircuit")
                    continue
                self.cells[cell][-1].append(line)
                cell = None
                continue
            if word in (".lib", ".endl", ".if", ".elseif", ".else", ".endif"):
                self.unparsed(f"{word} line")
            if cell is not None:
                self.cells[cell][-1].append(line)
            else:
                self.top.append(line)
        if cell is not None:
            self.unparsed(f"subcircuit {cell} not closed")

    def used_cells(self):
        """Subcircuits reached from the top-level X lines, through every definition."""
        def called(lines, control_aware):
            names, control = [], False
            for line in lines:
                word = line.split()[0].lower()
                if word == ".control":
                    control = True
                elif word == ".endc":
                    control = False
                elif word.startswith("x") and not (control_aware and control):
                    name = instance_cell(line)
                    if name is None:
                        self.unparsed(f"unread instance line {line}")
                    else:
                        names.append(name)
            return names

        waiting = called(self.top, True)
        used = set()
        while waiting:
            name = waiting.pop()
            if name in used:
                continue
            if name not in self.cells:
                self.unparsed(f"no definition of subcircuit {name}")
                continue
            used.add(name)
            for definition in self.cells[name]:
                waiting += called(definition[1:-1], False)
        return sorted(used)

    def text(self):
        """The text that the key hashes: narrowed to the used subcircuits when exact."""
        used = self.used_cells()
        if not self.exact:
            return "whole\n" + "\n".join(self.stream)
        parts = ["narrowed"] + self.top
        for name in used:
            for definition in self.cells[name]:
                parts += definition
        return "\n".join(parts)


def deck_key(text, folder):
    """sha256 over the deck with its includes, the start-up file, ngspice and this format."""
    netlist = Netlist(folder)
    netlist.read(text, pathlib.Path(folder).resolve(), title=True)
    start = Netlist(folder)
    start.read(corner.spiceinit_text(), pathlib.Path(folder).resolve())
    variables = sorted((name, value) for name, value in os.environ.items()
                       if name.startswith(("SPICE_", "NGSPICE")) and name != "SPICE_USERINIT_DIR")
    material = {"format": FORMAT, "ngspice": ngspice_version(), "spiceinit": start.stream,
                "environment": variables, "deck": netlist.text()}
    return hashlib.sha256(json.dumps(material, sort_keys=True).encode()).hexdigest()


# store

def entry_files(entry):
    """File names and digests of a finished entry, or None for a missing or garbled one."""
    try:
        manifest = json.loads((entry / MANIFEST).read_text())
        files = manifest["files"]
        if manifest.get("format") != FORMAT or manifest.get("key") != entry.name or "run.log" not in files:
            return None
        for name, digest in files.items():
            if pathlib.Path(name).name != name or hashlib.sha256((entry / name).read_bytes()).hexdigest() != digest:
                return None
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return None
    return manifest


def snapshot(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        return {}
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size, path.stat().st_ino)
            for path in folder.iterdir() if path.is_file()}


def save(entry, folder, before, seconds, notes):
    """Files that the run wrote into folder, as entry; written aside, then renamed. Files
    left in folder by an earlier run are not taken."""
    folder = pathlib.Path(folder)
    after = snapshot(folder)
    files = sorted(folder / name for name, mark in after.items()
                   if name not in OWN_FILES and before.get(name) != mark)
    if "run.log" not in [path.name for path in files]:
        raise OSError(f"no run.log in {folder}")
    aside = pathlib.Path(tempfile.mkdtemp(prefix=f".{entry.name}.", dir=entry.parent))
    os.chmod(aside, 0o755)
    try:
        digests = {}
        for path in files:
            shutil.copyfile(path, aside / path.name)
            digests[path.name] = hashlib.sha256((aside / path.name).read_bytes()).hexdigest()
        manifest = {"format": FORMAT, "key": entry.name, "files": digests, "seconds": round(seconds, 1),
                    "notes": notes, "made_in": str(folder)}
        (aside / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
        if entry.exists():
            shutil.rmtree(entry)
        os.rename(aside, entry)
    finally:
        if aside.exists():
            shutil.rmtree(aside, ignore_errors=True)


def restore(entry, manifest, text, folder):
    folder = pathlib.Path(folder)
    corner.spiceinit(folder)
    (folder / "run.sp").write_text(text)
    for name in manifest["files"]:
        shutil.copyfile(entry / name, folder / name)
    return (folder / "run.log").read_text(errors="replace")


def run(text, folder, runner, store=None):
    """The result of a deck, from the store when a finished entry has its key, else from
    runner() -> (log, notes), which writes into folder and raises on a failed run.

    Returns dict(log, notes, seconds, key, cached); seconds is the wall time of the run
    that made the entry. The key's lock is held while the deck runs, so that a second
    caller waits and then reads the entry instead of running the deck again."""
    store = store_folder() if store is None else pathlib.Path(store)
    folder = pathlib.Path(folder).resolve()
    key, notes = None, []
    if store is not None:
        try:
            key = deck_key(text, folder)
            store.mkdir(parents=True, exist_ok=True)
        except (KeyUnknown, OSError) as error:
            key = None
            notes.append(f"{folder.name}: no deck cache ({error})")
            print(f"deck cache: {folder.name}: {error}, run without it", file=sys.stderr)

    if key is None:
        started = time.time()
        log, own_notes = runner()
        return dict(log=log, notes=notes + list(own_notes), seconds=time.time() - started, key=None, cached=False)

    entry = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            manifest = entry_files(entry)
            if manifest is not None:
                log = restore(entry, manifest, text, folder)
                return dict(log=log, notes=list(manifest.get("notes", [])), seconds=manifest.get("seconds", 0.0),
                            key=key, cached=True)
            notes.append(f"{folder.name}: garbled deck cache entry {key[:16]} run again")
            print(f"deck cache: garbled entry {entry}, run again", file=sys.stderr)
        started = time.time()
        before = snapshot(folder)
        log, own_notes = runner()
        seconds = time.time() - started
        try:
            save(entry, folder, before, seconds, list(own_notes))
        except OSError as error:
            notes.append(f"{folder.name}: not stored in the deck cache ({error})")
            print(f"deck cache: {folder.name} not stored: {error}", file=sys.stderr)
    return dict(log=log, notes=notes + list(own_notes), seconds=seconds, key=key, cached=False)
