# ------------------------------------------------------------------
# models.py: kit model library cut to the cells' devices
# ------------------------------------------------------------------
import functools
import hashlib
import re
from pathlib import Path

from .kit import InputError

FOLDER = Path("build") / "models"
INCLUDE = re.compile(r"""^\s*\.(?:include|inc)\s+["']?([^\s"']+)["']?\s*$""", re.IGNORECASE)
LIBRARY = re.compile(r"""^\s*\.lib\s+["']?([^\s"']+)["']?\s+(\S+)\s*$""", re.IGNORECASE)


# ------------------------------------------------------------------
# reading the section
# ------------------------------------------------------------------

def section_lines(path, section):
    """The lines between `.lib SECTION` and its `.endl` in a model library."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        raise InputError(f"model library {path} cannot be read")
    inside, found = False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower()
            continue
        if keyword == ".endl":
            return found
        found.append(line)
    raise InputError(f"model library {path} has no complete section {section}")


def expanded(lines, folder, trail=()):
    """Every line with `.include` and `.lib FILE SECTION` replaced by the text they name."""
    out = []
    for line in lines:
        included, library = INCLUDE.match(line), LIBRARY.match(line)
        if included or library:
            target = (Path(folder) / (included or library)[1]).resolve()
            if target in trail:
                raise InputError(f"model file {target} includes itself")
            if included:
                try:
                    text = target.read_text(errors="replace").splitlines()
                except OSError:
                    raise InputError(f"model file {target} cannot be read")
            else:
                text = section_lines(target, library[2])
            out += [f"* from {target}"] + expanded(text, target.parent, trail + (target,))
            continue
        words = line.split()
        # An .end inside a model file would end the deck once the file is inlined.
        if words and words[0].lower() == ".end":
            continue
        out.append(line)
    return out


# ------------------------------------------------------------------
# subcircuits
# ------------------------------------------------------------------

def blocks(lines):
    """[(subcircuit name or None, lines)], each .subckt with its body and .ends as one block."""
    found, current = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if current is None and keyword == ".subckt" and len(words) > 1:
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if keyword == ".ends":
                found.append(current)
                current = None
        else:
            found.append((None, [line]))
    if current is not None:
        raise InputError(f"model subcircuit {current[0]} has no .ends")
    return found


def joined(lines):
    """Cards with their continuation lines joined."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def instanced(lines):
    """Subcircuit and model names that the instance cards of some lines name."""
    names = set()
    for card in joined(lines):
        words = [word for word in card.split() if "=" not in word]
        if len(words) >= 3 and words[0][0].lower() in "xmdrqc" and not words[0].startswith("*"):
            names.add(words[-1].lower())
    return names


def closure(found, wanted):
    bodies = {name: lines for name, lines in found if name}
    kept, queue = set(), [name for name in wanted if name in bodies]
    while queue:
        name = queue.pop()
        if name in kept:
            continue
        kept.add(name)
        queue += [child for child in instanced(bodies[name][1:-1]) if child in bodies and child not in kept]
    return kept


# ------------------------------------------------------------------
# the cut library
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def cut_text(models, section, netlist):
    """The section with every subcircuit that no cell of the netlist reaches left out.

    Every .param, .model and option of the section stays, so the devices that remain are the kit's own.
    """
    lines = expanded(section_lines(models, section), Path(models).parent)
    found = blocks(lines)
    try:
        used = instanced(Path(netlist).read_text(errors="replace").splitlines())
    except OSError:
        raise InputError(f"netlist {netlist} cannot be read")
    kept = closure(found, used)
    if not kept:
        raise InputError(f"model library {models} section {section} defines no device of {netlist}")
    body = [line for name, block in found if name is None or name in kept for line in block]
    head = [f"* section {section} of {models}, cut to the devices of {netlist}",
            f"* generated by instateleak: {len(kept)} of {sum(1 for name, _ in found if name)} subcircuits kept"]
    return "\n".join(head + body) + "\n"


def library(kit, corner, netlist=None, folder=None):
    """Path of the cut library of a kit, corner and netlist, written once under its content hash."""
    text = cut_text(str(kit.models), corner.section, str(netlist or kit.netlist))
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = (Path(folder) if folder else FOLDER).resolve() / f"{kit.name}.{corner.section}.{digest}.spice"
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".part{id(text)}")
        temporary.write_text(text)
        temporary.replace(path)
    return path


def source(kit, corner, netlist=None):
    """What a deck loads: {'include': path} for a cut library, else {'lib': path, 'section': name}.

    A deck that includes a netlist other than the kit's (a bridged copy) gets a cut of its own, because the
    copy may reach a device that no cell of the kit does.
    """
    if kit.cut_models:
        return {"include": str(library(kit, corner, netlist)), "lib": None, "section": None}
    return {"include": None, "lib": str(kit.models), "section": corner.section}
