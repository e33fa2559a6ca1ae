# ==============================================================================
# ngspice.py          batch ngspice runs and their printed figures
# ==============================================================================

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Lines ngspice prints for a run that must not be trusted. "Dynamic gmin stepping failed" is
# not among them: ngspice then goes on to true gmin stepping, and the run stands if that succeeds.
FATAL = (
    "error:",
    "no such vector",
    "is not available",
    "timestep too small",
    "singular matrix",
    "could not find a valid modelname",
    "unknown subckt",
    "simulation(s) aborted",
    "gmin stepping failed",
)
BENIGN = (
    "dynamic gmin stepping failed",
)


class SimulationError(RuntimeError):
    pass


# Runs that any bench may reuse, by the hash of their deck and included files
REUSE = Path(__file__).resolve().parent.parent / "build" / "reuse"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", re.IGNORECASE)


def run(deck, folder, name, minutes=40, reuse=None):
    """Run one deck in batch mode in its own folder; return the log text.

    reuse names a folder of earlier runs. A deck whose text and every included file are the same
    as an earlier run's takes that run's log and output files instead of running again, so two
    benches at one corner simulate the decoder's line once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    key = deck_key(deck, folder) if reuse else None
    if key and restore(Path(reuse) / key, folder, name):
        log = (folder / f"{name}.log").read_text()
        check(log, f"{name} (reused; see {folder / name}.log)")
        return log
    before = {entry.name: entry.stat().st_mtime_ns for entry in folder.iterdir() if entry.is_file()}
    env = dict(os.environ, HOME=str(folder))
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=minutes * 60,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; see {folder / name}.log")
    check(log, f"{name} (see {folder / name}.log)")
    if key:
        written = [entry for entry in folder.iterdir() if entry.is_file()
                   and before.get(entry.name) != entry.stat().st_mtime_ns and entry.name != path.name]
        store(Path(reuse) / key, written)
    return log


# ------------------------------------------------------------------------------
# Runs reused between benches
# ------------------------------------------------------------------------------

def deck_key(deck, folder):
    """Hash of a deck with each included file's content in place of its path, or None when an
    included file is missing, so that the run is made and nothing is reused."""
    digest = hashlib.sha256()
    digest.update(version().encode())
    digest.update(SPICEINIT.encode())
    try:
        digest.update(resolved(deck, Path(folder), {}).encode())
    except FileNotFoundError:
        return None
    return digest.hexdigest()


def resolved(text, base, seen):
    """text with every .include and .lib path replaced by the hash of that file, nested
    includes resolved against the including file's folder. Comment lines are left out, because
    signoff heads each bench's copy of the cells with the bench's name."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            target = target if target.is_absolute() else base / target
            line = line.replace(match.group(1), file_hash(target.resolve(), seen))
        lines.append(line)
    return "\n".join(lines)


def file_hash(path, seen):
    if path not in seen:
        if not path.is_file():
            raise FileNotFoundError(path)
        seen[path] = "in-progress"
        text = path.read_text(errors="replace")
        seen[path] = hashlib.sha256(resolved(text, path.parent, seen).encode()).hexdigest()
    return seen[path]


_VERSION = []


def version():
    """ngspice's version line, so that runs of another ngspice are never reused."""
    if not _VERSION:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        _VERSION.append(done.stdout.strip())
    return _VERSION[0]


def store(entry, files):
    """Keep a run's output files under entry; the marker is written last, so a half-written
    entry is never read."""
    partial = entry.with_name(f"{entry.name}.{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    for path in files:
        shutil.copy2(path, partial / path.name)
    (partial / "complete").write_text("\n".join(sorted(path.name for path in files)) + "\n")
    try:
        partial.rename(entry)
    except OSError:
        shutil.rmtree(partial, ignore_errors=True)     # another run stored the same deck first


def restore(entry, folder, name):
    """Copy a stored run's files into folder; False when there is no complete entry."""
    marker = entry / "complete"
    if not marker.is_file():
        return False
    names = marker.read_text().split()
    if f"{name}.log" not in names or not all((entry / item).is_file() for item in names):
        return False
    for item in names:
        shutil.copy2(entry / item, folder / item)
    return True


def check(log, where):
    """Raise on the first line of a log that says the run cannot be trusted."""
    for line in log.splitlines():
        lower = line.strip().lower()
        if any(word in lower for word in BENIGN):
            continue
        failed_measure = lower.startswith("meas") and lower.endswith("failed!")
        if failed_measure or any(word in lower for word in FATAL):
            raise SimulationError(f"{where}: {line.strip()}")


def figures(log):
    """The 'name = number' lines of a log, in order; later values replace earlier ones."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
