"""Bench net check: every net of a testbench deck reaches two device terminals or more.

A misspelled net label in a testbench schematic still netlists into a legal deck, in
which the misspelled net reaches one terminal. We count the terminals of every net over
the deck's element lines, with each subcircuit defined in the deck counted on its own and
its ports counting as one terminal inside, and fail on a net of one terminal that the
bench does not list on a probe line (`* probes: t1 t2`) of the same scope. A listed probe
that is not a one-terminal net of that scope fails too, and any element line that we
cannot read is an error.
"""

import argparse
import re
import sys
from pathlib import Path

# ngspice takes gnd for ground as well as 0.
GROUND = {"0", "gnd"}
NODE = re.compile(r"[^\s=(){}'\",;+][^\s=(){}'\",;]*")
NAME = re.compile(r"[A-Za-z_][\w.$-]*")
ELEMENT = re.compile(r"[A-Za-z][^\s=(){}'\",;]*")
PARAMETER = re.compile(r"[A-Za-z_][\w.]*=\S.*")
POLY = re.compile(r"poly\(\s*([1-9]\d*)\s*\)", re.IGNORECASE)
PROBES = re.compile(r"\*+\s*probes\s*:(.*)", re.IGNORECASE)
SCHEMATIC = re.compile(r"\*+\s*sch_path:\s*(\S+)")
TOP_SUBCIRCUIT = re.compile(r"\*\*(\.subckt\s+\S.*)", re.IGNORECASE)
CLOSERS = {"{": "}", "(": ")", "'": "'", '"': '"'}
FORMS = {"e": ("value", "vol"), "g": ("value", "cur")}

# Elements of a fixed node count that name a model after them.
MODEL_AFTER = {"m": 4, "j": 3, "s": 4}


class NetError(Exception):
    """A deck that cannot be read, or a probe line that cannot be taken as a list of nets."""


class Scope:
    """The nets of the deck's top level or of one subcircuit defined in it."""

    def __init__(self, name, line=0):
        self.name = name
        self.line = line
        self.ports = []
        self.terminals = {}
        self.spelling = {}
        self.probes = {}
        self.judged = True

    def add(self, node, where):
        key = node.lower()
        if key in GROUND:
            return
        self.spelling.setdefault(key, node)
        self.terminals.setdefault(key, []).append(where)

    @property
    def title(self):
        return "the deck's top level" if self.name is None else f"subcircuit {self.name}"


def words_of(text, where):
    """The words of a statement, with {...}, (...) and quotes kept whole and 'key = value' joined."""
    words, word, open_marks = [], "", []
    for char in text:
        if open_marks:
            word += char
            if char == open_marks[-1]:
                open_marks.pop()
            elif open_marks[-1] not in "'\"" and char in CLOSERS:
                open_marks.append(CLOSERS[char])
            elif open_marks[-1] not in "'\"" and char in ")}":
                raise NetError(f"{where}: '{char}' closes nothing open in '{text.strip()}'")
            continue
        if char.isspace():
            if word:
                words.append(word)
            word = ""
        elif char == ";" or (char == "$" and not word):
            break
        elif char in CLOSERS:
            word += char
            open_marks.append(CLOSERS[char])
        elif char in ")}":
            raise NetError(f"{where}: '{char}' closes nothing open in '{text.strip()}'")
        else:
            word += char
    if open_marks:
        raise NetError(f"{where}: '{open_marks[-1]}' is missing in '{text.strip()}'")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def is_node(word):
    return bool(NODE.fullmatch(word)) and "=" not in word


def element_nodes(words, where):
    """The nodes of one element line in order, and the subcircuit an X line calls (else None)."""
    name = words[0]
    letter = name[0].lower()
    rest = list(words[1:])
    if letter in "efgh" and len(rest) > 3 and rest[2].lower() == "poly" and rest[3].startswith("("):
        rest[2:4] = [rest[2] + rest[3]]
    unread = f"{where}: cannot parse '{' '.join(words)}'"

    def take(count):
        if len(rest) < count or not all(is_node(word) for word in rest[:count]):
            raise NetError(f"{unread}, {name} needs {count} nodes")
        return rest[:count], rest[count:]

    def only_parameters(words_left):
        if not all(PARAMETER.fullmatch(word) for word in words_left):
            raise NetError(unread)

    if letter in "rclvibd":
        nodes, after = take(2)
        if letter in "rcl" and not after:
            raise NetError(f"{unread}, {name} has no value")
        if letter == "b" and not (after and re.match(r"[vi]=", after[0], re.IGNORECASE)):
            raise NetError(f"{unread}, {name} needs v= or i=")
        if letter == "d" and not (after and NAME.fullmatch(after[0])):
            raise NetError(f"{unread}, {name} needs a model")
        return nodes, None

    if letter in "eg":
        if len(rest) > 2 and PARAMETER.fullmatch(rest[2]) and rest[2].split("=")[0].lower() in FORMS[letter]:
            nodes, after = take(2)
            only_parameters(after)
            return nodes, None
        poly = POLY.fullmatch(rest[2]) if len(rest) > 2 else None
        if poly:
            count = 2 * int(poly.group(1))
            control = rest[3:3 + count]
            if len(control) < count or not all(is_node(word) for word in control) or len(rest) == 3 + count:
                raise NetError(f"{unread}, POLY({poly.group(1)}) needs {count} control nodes and coefficients")
            return rest[:2] + control, None
        nodes, after = take(4)
        if not after:
            raise NetError(f"{unread}, {name} has no gain")
        return nodes, None

    if letter in "fh":
        nodes, after = take(2)
        poly = POLY.fullmatch(after[0]) if after else None
        count = int(poly.group(1)) if poly else 1
        sources = after[1:1 + count] if poly else after[:1]
        gains = after[1 + count:] if poly else after[1:]
        if len(sources) < count or not all(NAME.fullmatch(word) for word in sources) or not gains:
            raise NetError(f"{unread}, {name} needs its sensing source and a gain after its 2 nodes")
        return nodes, None

    if letter in MODEL_AFTER:
        nodes, after = take(MODEL_AFTER[letter])
        if not after or not NAME.fullmatch(after[0]):
            raise NetError(f"{unread}, {name} needs a model after its {MODEL_AFTER[letter]} nodes")
        only_parameters(after[1:])
        return nodes, None

    if letter == "q":
        positional = []
        for word in rest:
            if PARAMETER.fullmatch(word):
                break
            positional.append(word)
        only_parameters(rest[len(positional):])
        if len(positional) not in (4, 5) or not NAME.fullmatch(positional[-1]):
            raise NetError(f"{unread}, {name} needs 3 or 4 nodes and a model (area goes as area=)")
        nodes = positional[:-1]
        if not all(is_node(word) for word in nodes):
            raise NetError(unread)
        return nodes, None

    if letter == "w":
        nodes, after = take(2)
        if len(after) < 2 or not NAME.fullmatch(after[0]) or not NAME.fullmatch(after[1]):
            raise NetError(f"{unread}, {name} needs its sensing source and a model after its 2 nodes")
        only_parameters(after[2:])
        return nodes, None

    if letter == "t":
        nodes, after = take(4)
        only_parameters(after)
        return nodes, None

    if letter == "k":
        if len(rest) != 3 or not all(NAME.fullmatch(word) for word in rest[:2]):
            raise NetError(f"{unread}, {name} needs two inductors and a coupling")
        return [], None

    if letter == "x":
        positional = []
        for word in rest:
            if PARAMETER.fullmatch(word) or word.lower() == "params:":
                break
            positional.append(word)
        after = rest[len(positional):]
        if after and after[0].lower() == "params:":
            after = after[1:]
        only_parameters(after)
        if not positional or not NAME.fullmatch(positional[-1]):
            raise NetError(f"{unread}, {name} names no subcircuit")
        nodes = positional[:-1]
        if not all(is_node(word) for word in nodes):
            raise NetError(unread)
        return nodes, positional[-1]

    raise NetError(f"{where}: element {name} is of a kind (letter {name[0]}) that the check does not read")


def statements(text, path, title=True):
    """(line number, line) of every line after the title, continuation lines joined to their statement."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if number == 1 and title:
            continue
        stripped = line.strip()
        if stripped.startswith("*+") and joined and TOP_SUBCIRCUIT.match(joined[-1][1].strip()):
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[2:])
            continue
        # A continuation after a comment line is refused rather than guessed at.
        if stripped.startswith("+"):
            if not joined or joined[-1][1].lstrip().startswith("*"):
                raise NetError(f"{path} line {number}: a continuation line that follows no statement")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        elif stripped:
            joined.append((number, line))
    return joined


def expanded(path, text, parents=()):
    """(file, line number, line, included) of every statement, with each .include read in
    where it stands. An included file has no title line."""
    for number, line in statements(text, path, title=not parents):
        words = line.split()
        if words[0].lower() not in (".include", ".inc"):
            yield path, number, line, bool(parents)
            continue
        where = f"{path} line {number}"
        if len(words) != 2:
            raise NetError(f"{where}: cannot parse '{line.strip()}'")
        name = Path(words[1].strip("'\""))
        target = name if name.is_absolute() else path.parent / name
        if not target.is_file():
            raise NetError(f"{where}: no included file {target}")
        if target.resolve() in [parent.resolve() for parent in (*parents, path)]:
            raise NetError(f"{where}: {target} includes itself")
        try:
            included = target.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            raise NetError(f"{target}: not a text file") from None
        yield from expanded(target, included, (*parents, path))


def read(path):
    """The scopes of the deck at `path` (top level first) and the schematic its title line names."""
    path = Path(path)
    if not path.is_file():
        raise NetError(f"{path}: no such deck")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise NetError(f"{path}: not a text file") from None
    lines = text.splitlines()
    if not lines:
        raise NetError(f"{path}: the deck is empty")
    named = SCHEMATIC.match(lines[0])
    schematic = named.group(1) if named else None

    top = Scope(None)
    scopes = [top]
    open_scopes = [top]
    calls = []
    elements = 0
    control_line = 0
    for source, number, line, included in expanded(path, text):
        where = f"{source} line {number}"
        stripped = line.strip()
        card = stripped.split()[0].lower()

        # control block
        if control_line:
            if card == ".endc":
                control_line = 0
            elif card == ".control":
                raise NetError(f"{where}: a .control inside the .control of line {control_line}")
            continue
        if card == ".control":
            control_line = number
            continue
        if card == ".endc":
            raise NetError(f"{where}: .endc without a .control")

        # xschem comments out the .subckt line of a block netlisted on its own, whose
        # pins are then the top level's ports
        if not included and len(open_scopes) == 1 and TOP_SUBCIRCUIT.match(stripped):
            add_top_ports(top, stripped, where, number)
            continue

        # probe lines and comments
        if stripped.startswith("*"):
            listed = PROBES.fullmatch(stripped)
            if listed:
                add_probes(open_scopes[-1], listed.group(1), where)
            continue

        # dot lines
        if card.startswith("."):
            if card == ".end":
                break
            if card == ".subckt":
                open_scopes.append(open_subcircuit(stripped, where, number))
                open_scopes[-1].judged = not included
                scopes.append(open_scopes[-1])
            elif card == ".ends":
                close_subcircuit(open_scopes, stripped, where)
            elif card in (".global", ".lib"):
                raise NetError(f"{where}: the check does not read {card}, so it cannot count the nets of this deck")
            continue

        # element lines
        words = words_of(stripped, where)
        if not words:
            continue
        if not ELEMENT.fullmatch(words[0]):
            raise NetError(f"{where}: cannot parse '{stripped}'")
        if included and len(open_scopes) == 1:
            raise NetError(f"{where}: an element at the top of an included file, whose nets the check "
                           "does not count")
        nodes, subcircuit = element_nodes(words, where)
        for index, node in enumerate(nodes, start=1):
            open_scopes[-1].add(node, (words[0], index, number))
        if subcircuit is not None:
            calls.append((words[0], subcircuit, len(nodes), where))
        elements += 1

    if control_line:
        raise NetError(f"{path} line {control_line}: .control without an .endc")
    if len(open_scopes) > 1:
        scope = open_scopes[-1]
        raise NetError(f"{path} line {scope.line}: .subckt {scope.name} without an .ends")
    if not elements:
        raise NetError(f"{path}: no element line, so there is no net to count")

    defined = {}
    for scope in scopes[1:]:
        if scope.name.lower() in defined:
            raise NetError(f"{path} line {scope.line}: .subckt {scope.name} is defined twice")
        defined[scope.name.lower()] = scope
    for name, subcircuit, count, where in calls:
        called = defined.get(subcircuit.lower())
        if called is not None and len(called.ports) != count:
            raise NetError(f"{where}: {name} gives {count} nodes to {subcircuit}, which has "
                           f"{len(called.ports)} ports")
    return scopes, schematic


def add_top_ports(top, stripped, where, number):
    if top.ports:
        raise NetError(f"{where}: a second commented .subckt line at the top level")
    scope = open_subcircuit(TOP_SUBCIRCUIT.match(stripped).group(1), where, number)
    top.ports = scope.ports
    for port in scope.ports:
        top.add(port, ("port", len(top.ports), number))


def open_subcircuit(stripped, where, number):
    words = words_of(stripped, where)
    if len(words) < 2 or not NAME.fullmatch(words[1]):
        raise NetError(f"{where}: cannot parse '{stripped}'")
    scope = Scope(words[1], number)
    for word in words[2:]:
        if PARAMETER.fullmatch(word) or word.lower() == "params:":
            break
        if not is_node(word):
            raise NetError(f"{where}: cannot parse '{stripped}'")
        if word.lower() in (port.lower() for port in scope.ports):
            raise NetError(f"{where}: port {word} of {scope.name} is listed twice")
        scope.ports.append(word)
        scope.add(word, ("port", len(scope.ports), number))
    return scope


def close_subcircuit(open_scopes, stripped, where):
    words = stripped.split()
    if len(open_scopes) == 1:
        raise NetError(f"{where}: .ends without a .subckt")
    scope = open_scopes.pop()
    if len(words) > 2 or (len(words) == 2 and words[1].lower() != scope.name.lower()):
        raise NetError(f"{where}: '{stripped}' does not close .subckt {scope.name}")


def add_probes(scope, text, where):
    names = text.split()
    if not names:
        raise NetError(f"{where}: a probe line that names no net")
    for name in names:
        if not is_node(name):
            raise NetError(f"{where}: probe '{name}' is not a net name")
        if name.lower() in scope.probes:
            raise NetError(f"{where}: probe {name} is listed twice")
        scope.probes[name.lower()] = (name, where)


def describe(where):
    element, index, number = where
    if element == "port":
        return f"port {index} of the subcircuit, line {number}"
    return f"{element} node {index}, line {number}"


def check(scopes):
    """(problems, count of nets, probes found) over every scope of a deck."""
    problems = []
    nets = 0
    probes = []
    # The subcircuits of an included file are generated cells, whose open pins are the
    # layout's; only the deck's own scopes are judged.
    for scope in (scope for scope in scopes if scope.judged):
        nets += len(scope.terminals)
        for key, places in scope.terminals.items():
            if len(places) == 1 and key not in scope.probes:
                problems.append(f"net {scope.spelling[key]} of {scope.title} reaches one terminal only "
                                f"({describe(places[0])}); a net left open on purpose goes on a probe line")
        for key, (name, where) in scope.probes.items():
            places = scope.terminals.get(key)
            if key in GROUND:
                problems.append(f"probe {name} ({where}) is ground, never a one-terminal net")
            elif places is None:
                problems.append(f"probe {name} ({where}) is not a net of {scope.title}")
            elif len(places) > 1:
                problems.append(f"probe {name} ({where}) reaches {len(places)} terminals, so it is not "
                                f"a one-terminal net of {scope.title}")
            else:
                probes.append(scope.spelling[key])
    return problems, nets, probes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fails when a net of a testbench deck reaches only one device "
                                                 "terminal and the bench does not list it as a probe.")
    parser.add_argument("deck", help="an ngspice deck netlisted from a testbench schematic")
    parser.add_argument("--schematic", help="the schematic named in messages (default: the sch_path of the "
                                            "deck's title line, else the deck)")
    args = parser.parse_args(argv)
    try:
        scopes, named = read(args.deck)
    except NetError as error:
        print(f"bench nets: ERROR {error}")
        return 1
    bench = args.schematic or named or args.deck
    problems, nets, probes = check(scopes)
    for problem in problems:
        print(f"bench nets: FAIL {bench}: {problem}")
    if problems:
        return 1
    listed = f", probes {' '.join(probes)}" if probes else ""
    print(f"bench nets: pass {bench}: {nets} nets, each on two terminals or more{listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
