"""Running the project's decks on the netlist that signoff hands a command bench."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(?P<path>\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class DeckError(Exception):
    pass


def assemble(deck, cells, header, netlist, parameters=None):
    """The deck with its includes inlined, the blocks' own files dropped, and the corner's header and netlist
    placed after the title line, which is what signoff does for a plain deck. `parameters` are set after the
    deck's own .param lines, since ngspice keeps the last definition."""
    deck = pathlib.Path(deck).resolve()
    dropped = {(ROOT / "spice" / f"{cell}.spice").resolve() for cell in cells}
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise DeckError(f"{deck}: the first line must be a title")
    body = inline(lines[1:], deck.parent, dropped, [deck])
    if parameters:
        ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
        end = ends[-1] if ends else len(body)
        body[end:end] = [f".param {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def inline(lines, folder, dropped, stack):
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        path = (folder / match["path"].strip("'\"")).resolve()
        if path in dropped:
            continue
        if not path.is_file():
            raise DeckError(f"{stack[-1]}: included file {path} does not exist")
        if path in stack:
            raise DeckError(f"{path} includes itself")
        out.append(f"* {match['path']}")
        out.extend(inline(path.read_text().splitlines(), path.parent, dropped, stack + [path]))
    return out


def simulate(deck, folder, cells, header, netlist, parameters=None):
    """Run one deck in batch mode in `folder`; any ngspice error, or a non-zero exit, is a failure."""
    folder = pathlib.Path(folder)
    name = pathlib.Path(deck).stem
    (folder / f"{name}.sp").write_text(assemble(deck, cells, header, netlist, parameters))
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise DeckError(f"{name}: ngspice failed ({detail}); log in {folder / (name + '.log')}")
    return text
