"""The block-run store: the result of a block run kept under a digest of everything the run reads,
so that each corner's block runs are made once in a sign-off run however many benches ask for them.
The store lives in the run's own spec folder, which sign-off empties at the start of every run, so no
later run or fault copy reads it.

The digest covers the deck (its title aside), every file it includes outside the kit, each with its
comment lines dropped, ngspice's start-up file and binary, and the sources that write the decks and
measure the runs. The kit's files are named by path. A run that another bench is making is waited
for under a lock; a run that failed leaves nothing, so the next bench makes it again.
"""

import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil

import pumpbench as bench
from pumpbench import BenchError

ROOT = bench.ROOT
STORE_NAME = ".block_runs"
SOURCES = [ROOT / "benches" / name for name in ("blockstore.py", "modelruns.py", "pumpbench.py", "slice.py")]
SOURCES += [ROOT / "measure" / name for name in ("rawfile.py", "waves.py")]
INCLUDE = re.compile(r"^\s*\.(include|lib)\s+(\S+)", re.I)


def expanded(path, kit=None, depth=0):
    """The text that a deck reads: its includes outside KIT in place, comment lines dropped."""
    kit = pathlib.Path(kit or os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    path = pathlib.Path(path)
    if depth > 8:
        raise BenchError(f"{path}: includes nest more than eight deep")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"the block run reads {path}, which cannot be read: {error}") from error
    text = []
    for line in lines[1:] if depth == 0 else lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match and match.group(1).lower() == "include":
            target = (path.parent / match.group(2).strip("'\"")).resolve()
            if kit in target.parents:
                text.append(f".include {target}")
            else:
                text.append(expanded(target, kit, depth + 1))
            continue
        text.append(line)
    return "\n".join(text)


def digest(deck, kit=None):
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on the PATH")
    stat = pathlib.Path(ngspice).resolve().stat()
    parts = [expanded(deck, kit), bench.SPICEINIT, f"{ngspice} {stat.st_size} {stat.st_mtime_ns}"]
    parts += [source.read_text() for source in SOURCES]
    return hashlib.sha256("\n\f\n".join(parts).encode()).hexdigest()


def run_store(env):
    """The store of this sign-off run: beside the benches' folders, SPEC/BENCH/POINT."""
    spec = pathlib.Path(env["folder"]).resolve().parents[1]
    if spec.name != "spec":
        raise BenchError(f"{env['folder']} is not a point's folder of a sign-off run")
    return spec / STORE_NAME


def made_once(env, deck, make, store=None):
    """MAKE(deck)'s result, from the store if a bench of this run has made it for the same inputs. The
    result must be plain numbers, strings, lists and dicts."""
    store = pathlib.Path(store or run_store(env))
    store.mkdir(parents=True, exist_ok=True)
    key = digest(deck)
    entry = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            try:
                kept = json.loads(entry.read_text())
                value, made = kept["value"], kept["made"]
            except (ValueError, KeyError) as error:
                raise BenchError(f"the block-run store entry {entry} is garbled ({error}); delete it") from error
            bench.log(env, f"{pathlib.Path(deck).stem}: read from the block-run store ({key[:12]}), made by {made}")
            return value
        value = make(deck)
        made = f"the run in {env['folder']}"
        partial = entry.with_suffix(f".{os.getpid()}.partial")
        partial.write_text(json.dumps({"value": value, "made": made}))
        os.replace(partial, entry)
        return value
