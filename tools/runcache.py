#!/usr/bin/env python3
"""One ngspice run for every bench that simulates the same deck: runs are kept by the text they simulate."""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "sequencer-runs"
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
DONE = "complete"


class RunError(Exception):
    pass


def circuit_text(text):
    """The lines that make a circuit: comments, blank lines and includes dropped (an include counts by its content)."""
    return "\n".join(line.rstrip() for line in text.split("\n")
                     if line.strip() and not line.lstrip().startswith("*") and not INCLUDE.match(line))


def key(deck, folder, binaries=()):
    """Hash of the deck with the content of every file it includes, nested, and of the binaries the run loads.

    signoff titles each bench's files with a comment and places them in the bench's own folder, so two benches that
    simulate the same circuit give the same key. An include is read relative to the run folder, as ngspice reads it,
    so a missing file fails here and not later.
    """
    digest = hashlib.sha256()
    seen = set()

    def add(text, base):
        digest.update(circuit_text(text).encode())
        for line in text.split("\n"):
            found = INCLUDE.match(line)
            if not found:
                continue
            path = (base / found.group(1)).resolve()
            if not path.is_file():
                raise RunError(f"{path}: included by the deck and missing")
            if path not in seen:
                seen.add(path)
                add(path.read_text(), path.parent)

    add(deck, folder)
    for binary in binaries:
        path = pathlib.Path(binary)
        if not path.is_file():
            raise RunError(f"{path}: loaded by the run and missing")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def settings():
    """The .spiceinit that signoff gives every ngspice it starts, as deck lines for the key."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return ""
    path = pathlib.Path(folder) / ".spiceinit"
    return "\n" + path.read_text() if path.is_file() else ""


def simulate(deck, folder, outputs, binaries=(), run=None, cache=CACHE):
    """Run ngspice on deck in folder unless the same circuit already ran; the log's text either way.

    outputs are the files the run writes and the bench reads. A run that ran before has them copied into folder from
    the cache, beside a note naming the folder it came from. A lock makes a second bench wait for a run in progress.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    name = key(deck + settings(), folder, [*binaries, shutil.which("ngspice") or "ngspice"])
    cache.mkdir(parents=True, exist_ok=True)
    stored = cache / name
    with open(cache / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (stored / DONE).is_file():
            for output in outputs + ["run.log"]:
                shutil.copyfile(stored / output, folder / output)
            (folder / "cached_run.txt").write_text(f"{(stored / DONE).read_text().strip()}\n")
            return (folder / "run.log").read_text()
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        log = (run or ngspice)(folder)
        (folder / "run.log").write_text(log)
        missing = [output for output in outputs if not (folder / output).is_file()]
        if missing:
            raise RunError(f"ngspice wrote no {', '.join(missing)} in {folder}")
        shutil.rmtree(stored, ignore_errors=True)
        stored.mkdir()
        for output in outputs + ["run.log"]:
            shutil.copyfile(folder / output, stored / output)
        (stored / DONE).write_text(f"{folder}\n")
    return log


def ngspice(folder):
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        (folder / "run.log").write_text(log)
        raise RunError(f"ngspice failed in {folder}, see {folder / 'run.log'}")
    return log
