"""Raw ngspice output, keyed by the deck, the model files it includes, ngspice's version,
the init commands and the commands sent."""

import hashlib
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\s\"]+)\"?|^\s*\.lib\s+\"?([^\s\"]+)\"?\s+\w+",
                     re.IGNORECASE | re.MULTILINE)


def _included(text: str) -> list[str]:
    """Files named by .include and by .lib FILE SECTION; a lone .lib SECTION opens a section."""
    return [a or b for a, b in INCLUDE.findall(text)]


@lru_cache(maxsize=None)
def _own_digest(path: str, mtime_ns: int, size: int) -> tuple[str, tuple[str, ...]]:
    """Hash of one file's bytes, and the files it names."""
    text = Path(path).read_bytes()
    return hashlib.sha256(text).hexdigest(), tuple(_included(text.decode("utf-8", errors="replace")))


def file_digest(path: Path) -> str:
    """Hash of a file and of every file it includes, followed down the tree.

    Only each file's own hash is kept between calls, so a change deep in the tree
    shows even when the files above it are untouched.
    """
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"deck includes a missing file: {path}")
    stat = path.stat()
    own, names = _own_digest(str(path), stat.st_mtime_ns, stat.st_size)
    digest = hashlib.sha256(own.encode())
    for name in names:
        child = Path(os.path.expandvars(name))
        if not child.is_absolute():
            child = path.parent / child
        digest.update(file_digest(child).encode())
    return digest.hexdigest()


def deck_digest(deck_text: str, folder: Path) -> str:
    digest = hashlib.sha256(deck_text.encode())
    for name in _included(deck_text):
        child = Path(os.path.expandvars(name))
        if not child.is_absolute():
            child = Path(folder) / child
        digest.update(file_digest(child).encode())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"cannot run ngspice -v: {error}") from None
    match = re.search(r"\bngspice-\S+", done.stdout)
    if done.returncode != 0 or not match:
        raise RuntimeError(f"ngspice -v printed no version: {done.stdout[-500:]}{done.stderr[-500:]}")
    return match.group(0)


def session_digest(deck_text: str, folder: Path, init: list[str], version: str) -> str:
    """Hash of everything a session's results depend on before its first command."""
    digest = hashlib.sha256(deck_digest(deck_text, folder).encode())
    digest.update(version.encode())
    for line in init:
        digest.update(b"\n" + line.encode())
    return digest.hexdigest()


class Cache:
    """A folder of raw batch outputs. Nothing derived is ever stored here."""

    def __init__(self, folder: Path | None):
        self.folder = Path(folder) if folder else None
        if self.folder:
            self.folder.mkdir(parents=True, exist_ok=True)

    def key(self, deck_key: str, commands: list[str]) -> str:
        digest = hashlib.sha256(deck_key.encode())
        digest.update("\n".join(commands).encode())
        return digest.hexdigest()

    def get(self, key: str) -> str | None:
        if not self.folder:
            return None
        path = self.folder / key[:2] / key
        return path.read_text() if path.is_file() else None

    def put(self, key: str, text: str):
        if not self.folder:
            return
        path = self.folder / key[:2] / key
        path.parent.mkdir(exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
