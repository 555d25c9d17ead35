"""ngspice runs for the command benches, inside the run folder that signoff gives."""

import os
import pathlib
import re
import subprocess
import threading

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# cpu time of the last run of each deck name, in seconds
CPU_SECONDS = {}


def corner():
    """The corner signoff set for this run, as a dict of floats and names."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
            "cwire": float(os.environ["SIGNOFF_CWIRE"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not started by signoff: {missing} is unset") from None


def own_temperature():
    """True where the run is at its corner's own temperature in the limits file.

    Rows with no temperature list are judged at the corner's own temperature alone, so a
    bench can leave out the parts that serve only those rows at the other temperatures. Where a
    row's temperature list holds the corner's own temperature, signoff runs the bench there twice,
    the second time in a folder named for the list (ss_temp_125); that run is not the own one.
    """
    import tomllib

    path = pathlib.Path(__file__).resolve().parents[1] / "signoff/tyrinjectclock.limits.toml"
    this = corner()
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        if entry["name"] == this["name"]:
            if abs(float(entry["temp"]) - this["temp"]) >= 1e-6:
                return False
            return not temperature_run()
    raise SimulationError(f"corner {this['name']} is not in {path}")


def temperature_run():
    """True where signoff runs the bench for a row's temperature list, in a folder CORNER_temp_T.

    A parameter set with signoff sim --at goes into the name ahead of the temperature
    (ff_cwire_2.55e-16_temp_-40), and the folder without _temp_ is still the own run.
    """
    name = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve().name
    return bool(re.fullmatch(rf"{re.escape(corner()['name'])}(_.+)?_temp_[^_]+", name))


def folder():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def _spiceinit(where):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"missing device model {osdi}")
    (where / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")


def run(name, body, temp=None, timeout=1800):
    """Run one deck that includes signoff's header and cells; return the log text.

    body holds the bench's own lines, its analysis and a .control block.
    temp, where given, overrides the corner's temperature (the oscillator
    rows are held at both ends of the range).
    """
    where = folder()
    _spiceinit(where)
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SimulationError("SIGNOFF_HEADER or SIGNOFF_NETLIST is unset")
    lines = [f"* {name}", f".include {header}", f".include {cells}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    deck = where / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    path = where / f"{name}.log"
    with open(path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=where, stdout=output,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            expired = not timer.is_alive()
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    if expired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s")
    log = path.read_text(errors="replace")
    # ngspice can exit 0 after an aborted run, so the log is read as well; a singular-matrix
    # warning during gmin stepping that the solver recovers from is not a failure
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|timestep too small|aborted|failed", line, re.I)
           and not re.search(r"no error|gmin stepping failed|source stepping failed", line, re.I)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed: {(bad or [log[-400:]])[0].strip()}")
    return log


SOLVERS = ("", ".option gmin=1e-10", ".option noopiter", ".option gminsteps=0")


def with_solver(body, option):
    """The deck with one operating-point setting placed before its control block."""
    return body.replace(".control", option + "\n.control", 1) if option else body


def solver_variants(body):
    """The deck with each operating-point setting in turn."""
    return [with_solver(body, option) for option in SOLVERS]


def operating_point_failed(name, body):
    """True where the last run of a deck failed before its transient began.

    A time-step failure, or a single-run deck that printed its initial solution, failed in the
    transient, and another operating-point setting would only repeat the run.
    """
    log = (folder() / f"{name}.log")
    text = log.read_text() if log.exists() else ""
    if re.search(r"timestep too small", text, re.I):
        return False
    runs = len(re.findall(r"^\s*run\s*$", body, re.M))
    return not (runs == 1 and "Initial Transient Solution" in text)


def run_first(name, decks, temp=None, timeout=1800):
    """Run the first of several decks whose operating point converges; return its log.

    A latch can leave the operating point on a singular matrix or an aborted stepping run,
    depending on the solver's stepping and the starting point alone, so the decks (other
    settings or latch presets) are tried in a fixed order. A transient failure or a time-out
    ends the search at once.
    """
    failure = None
    for text in decks:
        try:
            return run(name, text, temp=temp, timeout=timeout)
        except SimulationError as error:
            if "ran past" in str(error) or not operating_point_failed(name, text):
                raise
            failure = error
    if failure is None:
        raise SimulationError(f"{name}: no deck to run")
    raise failure


def run_settling(name, body, temp=None, timeout=1800):
    """Run a deck, and again with other operating-point settings where its start fails."""
    return run_first(name, solver_variants(body), temp=temp, timeout=timeout)


def values(log, names):
    """The 'name = number' lines of a log for the given names; a missing one is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def kit_cells(where, names):
    """The named kit cells and their parasitic subcircuits, with devices as OSDI instances."""
    source = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/netlist/asap7sc7p5t_28_R.sp"
    wanted = {name.lower() for name in names}
    lines, keep = [], False
    for line in source.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            name = line.split()[1].lower()
            keep = name in wanted or name.split("%")[0].removeprefix("pm_") in wanted
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            lines.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    found = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    if not wanted <= found:
        raise SimulationError(f"kit cells not found: {sorted(wanted - found)}")
    path = where / "kit_cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def _statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def _subcircuits(text):
    found, current = {}, None
    for line in _statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1].lower(), {"ports": words[2:], "body": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return found


def junction(nfin):
    """Diffusion areas and perimeters of an nfin device, as the IP's own cells draw them."""
    return (f"asej={0.729 * nfin:.4g}f adej={0.729 * nfin:.4g}f "
            f"psej={54 * nfin + 54:g}n pdej={54 * nfin + 54:g}n")


def merged_cell(text, name):
    """A kit cell with its extracted resistors shorted, its capacitors kept and junction areas on
    every device.

    The extracted cells join device terminals through resistive pieces whose inner nodes have no
    capacitance. Merging every resistor's ends leaves only nodes that carry the wiring
    capacitance, and the devices get the junction areas that the kit's netlist leaves out.
    """
    cells = _subcircuits(text)
    top = cells.get(name.lower())
    if top is None:
        raise SimulationError(f"kit cell not found: {name}")
    parent = {}

    def find(node):
        node = node.lower()
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    ports = [port.lower() for port in top["ports"]]
    for port in ports:
        find(port)
    devices, capacitors = [], []
    for words in top["body"]:
        kind = words[0][0].lower()
        if kind == "m":
            devices.append(words)
        elif kind == "c":
            capacitors.append(words[1:4])
        elif kind == "x":
            cell = cells.get(words[-1].lower())
            if cell is None or len(cell["ports"]) != len(words) - 2:
                raise SimulationError(f"{name}: cannot flatten {' '.join(words)}")
            local = dict(zip((port.lower() for port in cell["ports"]),
                             (node.lower() for node in words[1:-1])))
            inner = words[0].lower()

            def node_of(node, local=local, inner=inner):
                node = node.lower()
                return local.get(node, f"{inner}.{node}")

            for element in cell["body"]:
                kind = element[0][0].lower()
                if kind == "r":
                    a, b = find(node_of(element[1])), find(node_of(element[2]))
                    if a != b:
                        if a in ports and b in ports:
                            raise SimulationError(f"{name}: a resistor joins ports {a} and {b}")
                        # a port stays the name of its merged node
                        if b in ports:
                            a, b = b, a
                        parent[b] = a
                elif kind == "c":
                    capacitors.append([node_of(element[1]), node_of(element[2]), element[3]])
                else:
                    raise SimulationError(f"{name}: unexpected element {element[0]}")
        elif kind != "r":
            raise SimulationError(f"{name}: unexpected element {words[0]}")
    lines = [f".subckt {name} {' '.join(top['ports'])}"]
    for words in devices:
        nfin = next((int(word.split("=")[1]) for word in words if word.lower().startswith("nfin=")),
                    None)
        if nfin is None:
            raise SimulationError(f"{name}: no fin count on {words[0]}")
        terminals = [find(node) for node in words[1:5]]
        kept = [word for word in words[5:] if not word.lower().startswith(("w=", "$"))]
        lines.append(f"N{words[0]} {' '.join(terminals)} {' '.join(kept)} {junction(nfin)}")
    for index, (a, b, value) in enumerate(capacitors):
        a, b = find(a), find(b)
        if a != b:
            lines.append(f"c{index} {a} {b} {value}")
    lines.append(".ends")
    return "\n".join(lines)


def merged_kit_cells(where, names):
    """The named kit cells in merged form (merged_cell), written into the run folder.

    The file is named after its cells, so that benches asking for other cells in the same
    folder do not overwrite it.
    """
    source = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/netlist/asap7sc7p5t_28_R.sp"
    text = source.read_text()
    short = sorted({name.split("_")[0].lower() for name in names})
    path = where / f"kit_merged_{'_'.join(short)}.sp"
    path.write_text("\n".join(merged_cell(text, name) for name in names) + "\n")
    return path


def read_table(path, columns):
    """Rows of a wrdata file as a list of column arrays (time, value, time, value ...)."""
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] < 2 * columns:
        raise SimulationError(f"{path}: {data.shape} is not {columns} traces")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
