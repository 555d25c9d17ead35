import math
import re

import numpy as np

SIGMA = 0.010


def add_threshold_mismatch(text, cells, seed, sigma=SIGMA):
    # delvtrand = sigma / sqrt(nfin) on every device of the named subcircuits, drawn in netlist order
    wanted = {cell.lower() for cell in cells}
    rng = np.random.default_rng(seed)
    lines = text.replace("\n+", " ").split("\n")
    inside, draws, out = None, {}, []
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = words[1].lower()
        elif first == ".ends":
            inside = None
        elif inside in wanted and first[:1] == "n":
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise ValueError(f"{inside}.{words[0]} already has delvtrand")
            fins = re.search(r"(?i)\bnfin\s*=\s*([\d.]+)", line)
            if not fins:
                raise ValueError(f"{inside}.{words[0]} has no nfin")
            value = sigma / math.sqrt(float(fins.group(1))) * rng.standard_normal()
            draws[f"{inside}.{words[0].lower()}"] = value
            comment = re.search(r"\s\$\s", line)
            cut = comment.start() if comment else len(line)
            line = f"{line[:cut]} delvtrand={value:.6g}{line[cut:]}"
        out.append(line)
    missing = wanted - {name.split(".")[0] for name in draws}
    if missing:
        raise ValueError(f"no devices found in {', '.join(sorted(missing))}")
    return "\n".join(out), draws


def subcircuit(text, cell):
    """The .subckt to .ends lines of one cell."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    return match.group(0)


def own_copies(text, roles, tag, seed=None, sigma=SIGMA):
    """Renamed copies of cells, one for each (role, cell), named {cell}_{role}_{tag}.

    Two instances of one subcircuit share its draws, so every instance that must mismatch
    against another gets a copy of its own. One generator, seeded by seed, draws for every
    copy in role order; seed None leaves the copies as drawn.
    """
    names, parts = [], []
    for role, cell in roles:
        name = f"{cell}_{role}_{tag}"
        body = subcircuit(text, cell)
        body = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", body, count=1)
        body = re.sub(rf"(?im)^(\.ends)\s+{re.escape(cell)}\s*$", r"\1", body)
        names.append(name)
        parts.append(body)
    joined = "\n".join(parts)
    if seed is None:
        return joined, {}
    return add_threshold_mismatch(joined, names, seed, sigma)
