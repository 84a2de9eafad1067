"""One deck in one worker's run folder: batches go to the cache first, then to ngspice."""

from functools import partial
from pathlib import Path

from .cache import Cache, ngspice_version, session_digest
from .session import Session, SpiceError, parse_values


class Runner:
    def __init__(self, deck_text: str, folder: Path, name: str, cache: Cache, init: list[str] = ()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.init = list(init)
        self.deck_key = session_digest(deck_text, self.folder, self.init, ngspice_version())
        self.cache = cache
        self.session = None
        self.simulated = 0
        self.cached = 0
        self.output = None  # the raw text of the last batch, cached or fresh

    def run(self, commands: list[str], keys: list[str], accept_stepping: bool = False) -> dict[str, float]:
        """The values of `keys`, from cached raw output or a fresh run; parse_values says what accept_stepping
        allows."""
        self.output = None
        parse = partial(parse_values, accept_stepping=True) if accept_stepping else parse_values
        key = self.cache.key(self.deck_key, commands)
        text = self.cache.get(key)
        if text is not None:
            self.cached += 1
            self.output = text
            return parse(text, keys)

        if self.session is None:
            self.session = Session(self.deck, self.folder, self.init)
        text = self.session.batch(commands)
        self.simulated += 1
        self.output = text
        try:
            values = parse(text, keys)
        except SpiceError as error:
            raise SpiceError(f"{error} (deck {self.deck}, log {self.session.log_path})") from None
        self.cache.put(key, text)
        return values

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None
