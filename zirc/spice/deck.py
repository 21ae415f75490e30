import hashlib
import re
import shlex
from functools import cache
from pathlib import Path

from zirc import kit

TEMPLATES = Path(__file__).resolve().parent / "templates"
INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(\S+)()|^\s*\.(lib)\s+(\S+)\s+(\S+)", re.I)


class DeckError(ValueError):
    pass


def template(name):
    path = TEMPLATES / name
    if not path.is_file():
        raise DeckError(f"no deck template {name} in {TEMPLATES}")
    text = path.read_text()
    if not text.startswith("*"):
        raise DeckError(f"template {name} has no title line")
    return text


def render(name, **fields):
    text = template(name)
    missing = sorted(set(re.findall(r"(?<!\{)\{([a-z_][a-z0-9_]*)\}(?!\})", text)) - set(fields))
    if missing:
        raise DeckError(f"template {name} needs fields: {', '.join(missing)}")
    # SPICE braces are written doubled in templates
    return text.format(**fields)


def corner_header(corner):
    return "\n".join([
        f".lib {kit.mos_library()} {corner.section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


@cache
def _file_digest(path):
    """Content digest of a file and of every file it includes."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"included file {path} does not exist")
    digest = hashlib.sha256(path.read_bytes())
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            child = Path(shlex.split(match.group(2) or match.group(5))[0])
            if not child.is_absolute():
                child = path.parent / child
            digest.update(_file_digest(str(child)).encode())
    return digest.hexdigest()


def content_key(deck):
    """Deck text with every included file replaced by its content digest."""
    out = []
    for line in deck.splitlines():
        match = INCLUDE.match(line)
        if match:
            kind = (match.group(1) or match.group(4)).lower()
            path = shlex.split(match.group(2) or match.group(5))[0]
            section = match.group(6) or ""
            line = f".{kind} sha256:{_file_digest(path)} {section}"
        out.append(line.rstrip())
    return "\n".join(out)
