import re

import numpy as np

# Instances that carry their own offsets, in the order the offsets are drawn. A parent
# of None is the deck's top level. New places go at the end, so the offsets drawn for
# the earlier ones stay as they were.
# The bias came last, once its core was sized for matching: before that its offsets alone
# ran the ring of seed 1 at 1.1 GHz in place of 4.0 GHz. The state capture's clock input
# came after it.
PLACES = (
    ("vco", "X1"), ("vco", "X2"), ("vco", "X3"), ("vco", "X4"),
    ("vco", "Xc0"), ("vco", "Xc180"), ("vco", "Xc90"), ("vco", "Xc270"),
    ("vco", "Xdummy"), ("divider", "Xhalf"),
    ("vco", "Xswing"), ("divider", "Xconvert"), ("divider", "Xcount"),
    (None, "Xs0"), (None, "Xs90"), (None, "Xs180"), (None, "Xs270"),
    (None, "Xbias"), (None, "Xstate"),
)
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)", re.IGNORECASE)


# NETLIST TEXT

def logical_lines(text):
    """Netlist lines with continuations joined and end-of-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """First and last line of each subcircuit, by its lower-case name."""
    found = {}
    name = None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f".subckt {words[1]} opens inside {name}")
            name, start = words[1].lower(), index
        elif keyword == ".ends":
            if name is None:
                raise ValueError(f"line {index + 1}: .ends with no .subckt")
            if name in found:
                raise ValueError(f"subcircuit {name} is defined twice")
            found[name] = (start, index)
            name = None
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def top_level(lines, blocks):
    """Indices of the deck's own lines, outside every subcircuit and control block."""
    inside = set()
    for start, end in blocks.values():
        inside.update(range(start, end + 1))
    rows, control = [], False
    for index, line in enumerate(lines):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control and index not in inside:
            if keyword == ".end":
                break
            rows.append(index)
    return rows


def end_line(lines):
    """Index of the deck's .end line, or the line count where there is none."""
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0].lower() == ".end":
            return index
    return len(lines)


def cell_word(words):
    """Index of the subcircuit name on an instance line, the last word that is no parameter."""
    named = [index for index, word in enumerate(words) if "=" not in word]
    if len(named) < 3:
        raise ValueError(f"cannot read instance line '{' '.join(words)}'")
    return named[-1]


# OFFSETS

def scatter(text, sigma_fin, seed, places=PLACES):
    """The netlist with its own copy of the subcircuit under each (parent, instance), and
    delvtrand on every device of the copy from a normal of sigma sigma_fin/sqrt(nfin).
    Returns the text and the offsets as (device path, nfin, volts) in the order drawn.
    """
    rng = np.random.default_rng(seed)
    return offset_devices(text, places, lambda path, nfin: rng.normal(0.0, sigma_fin / np.sqrt(nfin)))


def offset_one(text, parent, instance, device, sigma_fin, sign=1):
    """The netlist with a one-sigma offset, of the given sign, on one device of one instance
    and none elsewhere."""
    path = f"{instance}.{device}" if parent is None else f"{parent}.{instance}.{device}"

    def draw(name, nfin):
        return sign * sigma_fin / np.sqrt(nfin) if name == path.lower() else None

    text, offsets = offset_devices(text, [(parent, instance)], draw)
    return text, offsets


def offset_devices(text, places, draw):
    """The netlist with its own copy of the subcircuit under each (parent, instance), and
    delvtrand on each device of the copy for which draw(device path, nfin) gives volts
    (None leaves the device as it is). Every device is offered to draw, in netlist order.
    Returns the text and the offsets as (device path, nfin, volts).
    """
    lines = logical_lines(text)
    blocks = subcircuits(lines)
    copies = []
    offsets = []

    for parent, instance in places:
        if parent is None:
            candidates = top_level(lines, blocks)
        elif parent.lower() in blocks:
            first, last = blocks[parent.lower()]
            candidates = range(first + 1, last)
        else:
            raise ValueError(f"no subcircuit {parent}")
        rows = [row for row in candidates
                if lines[row].split()[:1] and lines[row].split()[0].lower() == instance.lower()]
        if len(rows) != 1:
            raise ValueError(f"{parent or 'the top level'} has {len(rows)} instances named {instance}")
        words = lines[rows[0]].split()
        position = cell_word(words)
        cell = words[position].lower()
        if cell not in blocks:
            raise ValueError(f"{parent}.{instance}: no subcircuit {cell}")
        unique = f"{cell}_{instance.lower()}"
        words[position] = unique
        lines[rows[0]] = " ".join(words)

        start, end = blocks[cell]
        header = lines[start].split()
        copies.append(" ".join([header[0], unique] + header[2:]))
        for line in lines[start + 1:end]:
            words = line.split()
            if not words or words[0][0] not in "nN":
                copies.append(line)
                continue
            if "delvtrand" in line.lower():
                raise ValueError(f"{cell}.{words[0]} already carries delvtrand")
            fins = NFIN.search(line)
            if not fins:
                raise ValueError(f"{cell}.{words[0]} has no nfin")
            nfin = int(fins.group(1))
            path = f"{instance}.{words[0]}" if parent is None else f"{parent}.{instance}.{words[0]}"
            offset = draw(path.lower(), nfin)
            if offset is None:
                copies.append(line)
                continue
            copies.append(f"{line} delvtrand={offset:.6e}")
            offsets.append((path.lower(), nfin, offset))
        copies.append(f".ends {unique}")

    if not offsets:
        raise ValueError("no device was given an offset")

    # The copies go ahead of .end, as ngspice reads nothing after it.
    end = end_line(lines)
    return "\n".join(lines[:end] + copies + lines[end:]) + "\n", offsets
