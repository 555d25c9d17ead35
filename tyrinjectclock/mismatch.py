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
