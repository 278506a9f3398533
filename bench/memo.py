# ==============================================================================
# memo.py   Block measurements kept by the content of what they read
# ==============================================================================
"""A bench's transistor measurements are a function of the corner's header,
the netlists, the project's SPICE files and the bench code that writes the
decks. A result is kept under the hash of all of them, so that another run
of the same bench on the same files (a fault planted in the RTL alone, say)
reads it back in place of simulating again. Any change to one of those
files, the RTL aside, gives another key.
"""
import hashlib
import os
import pickle
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# every file of these folders enters the key, whichever of them a measurement reads
SOURCES = (("bench", "*.py"), ("bench/behavioural", "*"), ("model", "*.py"), ("spice", "*"))


class MemoError(RuntimeError):
    pass


def folder():
    cache = os.environ.get("AGRQUAD_CACHE")
    if cache:
        return Path(cache)
    home = os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache"
    return Path(home) / "agrquad"


def source_files(root=ROOT):
    files = []
    for where, pattern in SOURCES:
        files += sorted(path for path in (Path(root) / where).glob(pattern) if path.is_file())
    return files


def key(label, inputs, root=ROOT):
    """Hash of LABEL, the contents of the INPUTS files and of the project's sources.

    The input files enter by content alone, so that the run folder they lie
    in does not matter; the sources by their path in the project and content.
    """
    digest = hashlib.sha256(label.encode())
    for path in inputs:
        path = Path(path)
        if not path.is_file():
            raise MemoError(f"no input file {path}")
        digest.update(b"\0input\0" + path.read_bytes())
    for path in source_files(root):
        digest.update(b"\0" + str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def load(name):
    """The value kept under NAME, or None where none is kept or it cannot be read."""
    path = folder() / f"{name}.pickle"
    try:
        kept = pickle.loads(path.read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ValueError, TypeError):
        return None
    if not isinstance(kept, dict) or kept.get("name") != name or "value" not in kept:
        return None
    return kept["value"]


def store(name, value):
    path = folder() / f"{name}.pickle"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_bytes(pickle.dumps({"name": name, "value": value}))
    temporary.replace(path)


def kept(label, inputs, compute):
    """COMPUTE()'s value for LABEL on INPUTS, from the cache where it holds it.

    Returns (value, name, read) with READ true where the value came from the
    cache. A value of None is never kept.
    """
    name = key(label, inputs)
    value = load(name)
    if value is not None:
        return value, name, True
    value = compute()
    if value is None:
        raise MemoError(f"{label}: the measurement returned nothing")
    store(name, value)
    return value, name, False
