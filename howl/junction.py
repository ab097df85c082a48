"""Source and drain junction geometry of the kit's FinFETs, from the fin count.

The kit's model cards leave their junction section empty, so BSIM-CMG takes its default unit
capacitances times ASEJ, ADEJ, PSEJ and PDEJ, which are zero unless written on the device.
Each fin's source and drain is taken as the fin (6.5 nm) over half the contacted gate pitch
(27 nm of 54 nm), with the full perimeter of that rectangle (design note Junction geometry).
"""

import re

FIN_WIDTH = 6.5e-9
SD_LENGTH = 27e-9
FIN_AREA = FIN_WIDTH * SD_LENGTH                 # 175.5e-18 m2
FIN_PERIMETER = 2.0 * (FIN_WIDTH + SD_LENGTH)    # 67e-9 m

KEYS = ("asej", "adej", "psej", "pdej")
MODELS = ("nmos_lvt", "pmos_lvt")

_DEVICE = re.compile(r"^\s*[nm]\S*\s", re.IGNORECASE)
_NFIN = re.compile(r"\bnfin\s*=\s*\{?\s*([0-9.eE+-]+)\s*\}?", re.IGNORECASE)
_KEY = re.compile(r"\b(asej|adej|psej|pdej)\s*=", re.IGNORECASE)


class JunctionError(ValueError):
    pass


def geometry(nfin):
    """Instance parameters of a device with nfin fins, as expressions of nfin."""
    fins = int(round(float(nfin)))
    if fins < 1 or abs(fins - float(nfin)) > 1e-9:
        raise JunctionError("fin count %r is not a whole number of fins" % (nfin,))
    return ("asej={%d*%.4g} adej={%d*%.4g} psej={%d*%.4g} pdej={%d*%.4g}"
            % (fins, FIN_AREA, fins, FIN_AREA, fins, FIN_PERIMETER, fins, FIN_PERIMETER))


def _logical_lines(text):
    """(first physical line index, last index, joined text) of each line with its continuations."""
    lines = text.split("\n")
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            first, _, joined = groups[-1]
            groups[-1] = (first, index, joined + " " + line[1:])
        else:
            groups.append((index, index, line))
    return lines, groups


def _is_device(joined):
    code = joined.split("$")[0].split(";")[0]
    words = code.split()
    return (bool(_DEVICE.match(code)) and not code.lstrip().startswith("*")
            and any(word.lower() in MODELS for word in words[1:]))


def stamp(text):
    """text with the junction geometry added to every kit FinFET that has none.

    A device that carries some of the four parameters but not all is refused, since half a
    geometry is a slip, not a choice.
    """
    lines, groups = _logical_lines(text)
    for first, last, joined in groups:
        if not _is_device(joined):
            continue
        code = joined.split("$")[0]
        found = {key.lower() for key in _KEY.findall(code)}
        if found == set(KEYS):
            continue
        if found:
            raise JunctionError("device %s carries %s but not all four junction parameters"
                                % (joined.split()[0], ", ".join(sorted(found))))
        match = _NFIN.search(code)
        if not match:
            raise JunctionError("device %s has no fin count" % joined.split()[0])
        line = lines[last]
        head, dollar, comment = line.partition(" $")
        lines[last] = head.rstrip() + " " + geometry(match.group(1)) + (dollar + comment if dollar else "")
    return "\n".join(lines)


def missing(text):
    """Names of kit FinFETs whose junction geometry is absent or not that of their fin count."""
    names = []
    lines, groups = _logical_lines(text)
    for _, _, joined in groups:
        if not _is_device(joined):
            continue
        code = joined.split("$")[0]
        name = code.split()[0]
        match = _NFIN.search(code)
        values = dict((key.lower(), value) for key, value in
                      re.findall(r"\b(asej|adej|psej|pdej)\s*=\s*(\{[^}]*\}|\S+)", code, re.IGNORECASE))
        if not match or set(values) != set(KEYS):
            names.append(name)
            continue
        fins = match.group(1)
        expected = {"asej": FIN_AREA, "adej": FIN_AREA, "psej": FIN_PERIMETER, "pdej": FIN_PERIMETER}
        for key, unit in expected.items():
            value = _value(values[key])
            if value is None or abs(value - float(fins) * unit) > 1e-6 * float(fins) * unit:
                names.append(name)
                break
    return names


def _value(word):
    """Number of a plain value or a {a*b} product of plain numbers; None otherwise."""
    word = word.strip().strip("{}")
    product = 1.0
    for factor in word.split("*"):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpfa]?)\s*", factor,
                             re.IGNORECASE)
        if not match:
            return None
        scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
        product *= float(match.group(1)) * scale[match.group(2).lower()]
    return product
