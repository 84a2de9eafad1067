"""Raw ngspice output, keyed by the deck, the model files it includes and the commands sent."""

import hashlib
import os
import re
from functools import lru_cache
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\s\"]+)\"?|^\s*\.lib\s+\"?([^\s\"]+)\"?\s+\w+",
                     re.IGNORECASE | re.MULTILINE)


def _included(text: str) -> list[str]:
    """Files named by .include and by .lib FILE SECTION; a lone .lib SECTION opens a section."""
    return [a or b for a, b in INCLUDE.findall(text)]


@lru_cache(maxsize=None)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    digest = hashlib.sha256()
    text = Path(path).read_bytes()
    digest.update(text)
    base = Path(path).parent
    for name in _included(text.decode("utf-8", errors="replace")):
        child = Path(os.path.expandvars(name))
        if not child.is_absolute():
            child = base / child
        digest.update(file_digest(child).encode())
    return digest.hexdigest()


def file_digest(path: Path) -> str:
    """Hash of a file and of every file it includes, followed down the tree."""
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"deck includes a missing file: {path}")
    stat = path.stat()
    return _file_digest(str(path), stat.st_mtime_ns, stat.st_size)


def deck_digest(deck_text: str, folder: Path) -> str:
    digest = hashlib.sha256(deck_text.encode())
    for name in _included(deck_text):
        child = Path(os.path.expandvars(name))
        if not child.is_absolute():
            child = Path(folder) / child
        digest.update(file_digest(child).encode())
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
