"""Tuning chain bench: band_dac, vtoi and bias into the oscillator's diode, at one corner.

Run by signoff as a command bench, or by hand with the SIGNOFF_* variables set.
"""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from tyrinjectclock import ngspice  # noqa: E402

SIGMA = 10e-3
SEEDS = range(1, 21)
CONTROLS = (0.20, 0.325, 0.45)
BLOCKS = ("band_dac", "vtoi", "bias")

CIRCUIT = """
{solver}

vsupply vdd 0 {{vdd}}

* enable through a kit buffer
venable enable_in 0 dc {enable} pwl(0 0 2n 0 2.02n {{vdd}} 202n {{vdd}} 202.02n 0)
xdrive 0 vdd enable_in bias_en BUFx2_ASAP7_75t_R

vcode0 b0 0 0
vcode1 b1 0 0
vcode2 b2 0 0
vcode3 b3 0 0
vcode4 b4 0 0
vcontrol vctrl 0 0.325

xbias bias_en nbias icp vlow vmid vhigh vdd 0 bias
xdac itune_dac b0 b1 b2 b3 b4 nbias vdd 0 band_dac
xvtoi vctrl itune_vtoi nbias vdd 0 vtoi

* the oscillator's diode, 16 fins to carry 100 ua about 0.35 v below vdd
vdac_meter itune itune_dac 0
vvtoi_meter itune itune_vtoi 0
Nload0 itune itune vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Nload1 itune itune vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Nload2 itune itune vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Nload3 itune itune vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Cload itune 0 20f

* the charge pump's diode
vicp_meter icp_load icp 0
Ncp_load icp_load icp_load vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n

* clamp switch gates on the window ends, and test currents for their impedance
Cclamp_low vlow 0 0.5f
Cclamp_high vhigh 0 0.5f
itest_low vlow 0 0
itest_high vhigh 0 0
"""


# the operating point search from zero meets singular matrices at some codes and corners
# (internal device nodes), so a deck that does is run again with the next setting
SOLVERS = (".option gmin=1e-10", ".option noopiter", ".option gminsteps=0", ".option noopiter gmin=1e-10")


def simulate(name, body):
    for solver in SOLVERS:
        try:
            return ngspice.run(name, body.replace("{solver}", solver))
        except ngspice.SimulationError as failure:
            if "singular matrix" not in str(failure):
                raise
            last = failure
    raise last


def bits(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(5)]


def set_code(code, vdd):
    return [f"alter vcode{bit} dc={level}" for bit, level in enumerate(bits(code, vdd))]


def static_deck(vdd):
    lines = [CIRCUIT.format(enable="{vdd}", solver="{solver}"), ".control", "op",
             'echo "nbias = $&v(nbias)"', 'echo "vlow = $&v(vlow)"', 'echo "vhigh = $&v(vhigh)"',
             'echo "icp = $&i(vicp_meter)"',
             "alter itest_low dc=10u", "alter itest_high dc=10u", "op",
             'echo "vlow_loaded = $&v(vlow)"', 'echo "vhigh_loaded = $&v(vhigh)"',
             "alter itest_low dc=0", "alter itest_high dc=0"]
    for index, control in enumerate(CONTROLS):
        lines.append(f"alter vcontrol dc={control}")
        for code in range(32):
            lines += set_code(code, vdd) + ["op",
                                            f'echo "dac_{index}_{code} = $&i(vdac_meter)"',
                                            f'echo "fine_{index}_{code} = $&i(vvtoi_meter)"',
                                            f'echo "node_{index}_{code} = $&v(itune)"',
                                            f'echo "supply_{index}_{code} = $&i(vsupply)"']
    lines += set_code(0, vdd)
    lines += ["dc vcontrol 0 0.6 0.005", "wrdata sweep.txt i(vvtoi_meter)",
              "alter venable dc=0", "op",
              'echo "supply_off = $&i(vsupply)"', 'echo "nbias_off = $&v(nbias)"',
              'echo "icp_off = $&i(vicp_meter)"', 'echo "dac_off = $&i(vdac_meter)"',
              'echo "fine_off = $&i(vvtoi_meter)"',
              ".endc"]
    return "\n".join(lines)


def window_deck(vdd, low, high):
    lines = [CIRCUIT.format(enable="{vdd}", solver="{solver}"), ".control"]
    for name, level in (("low", low), ("high", high)):
        lines += [f"alter vcontrol dc={level}", "op", f'echo "fine_at_{name} = $&i(vvtoi_meter)"']
    lines.append(".endc")
    return "\n".join(lines)


def startup_deck(vdd):
    lines = [CIRCUIT.format(enable="{vdd}", solver="{solver}"), ".control"] + set_code(16, vdd) + [
        "tran 10p 300n 0 100p",
        "wrdata startup.txt v(bias_en) v(nbias) i(vdac_meter) i(vicp_meter) v(vlow) i(vsupply)",
        ".endc"]
    return "\n".join(lines)


def mismatch_netlist(text, rng):
    """Every device of the three blocks gets a threshold offset of 10 mV/sqrt(nfin) sigma."""
    out, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() in BLOCKS
            if inside:
                line = line.replace(words[1], words[1] + "_mismatch", 1)
        if inside and words and words[0][0] in "Nn":
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            offset = rng.normal(0.0, SIGMA / np.sqrt(fins))
            line = f"{line.partition(' $ ')[0]} delvtrand={offset:.6e}"
        if inside:
            out.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    return "\n".join(out) + "\n"


def carry_deck(vdd, netlist):
    circuit = CIRCUIT.format(enable="{vdd}", solver="{solver}")
    for block in BLOCKS:
        circuit = re.sub(rf" {block}$", f" {block}_mismatch", circuit, flags=re.M)
    lines = [f".include {netlist}", circuit, ".control",
             "alter vcontrol dc=0.20"]
    for code in (0, 15, 16, 31):
        lines += set_code(code, vdd) + ["op", f'echo "carry_{code} = $&i(vdac_meter)"']
    lines.append(".endc")
    return "\n".join(lines)


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    where = ngspice.folder()
    figures = {}

    log = simulate("tuning_static", static_deck(vdd))
    names = ["nbias", "vlow", "vhigh", "icp", "vlow_loaded", "vhigh_loaded", "supply_off",
             "nbias_off", "icp_off", "dac_off", "fine_off"]
    names += [f"{kind}_{index}_{code}" for kind in ("dac", "fine", "node", "supply")
              for index in range(3) for code in range(32)]
    value = ngspice.values(log, names)
    for name in ("nbias", "vlow", "vhigh", "icp"):
        figures[name] = value[name]
    figures["vlow_impedance"] = (value["vlow"] - value["vlow_loaded"]) / 10e-6
    figures["vhigh_impedance"] = (value["vhigh"] - value["vhigh_loaded"]) / 10e-6

    for index, control in enumerate(CONTROLS):
        dac = np.array([value[f"dac_{index}_{code}"] for code in range(32)])
        fine = np.array([value[f"fine_{index}_{code}"] for code in range(32)])
        total = dac + fine
        lsb = (dac[31] - dac[0]) / 31
        steps = np.diff(dac) / lsb
        tag = f"{control:.3f}".rstrip("0").replace(".", "p")
        for code in range(32):
            print(f"code_{tag}_{code} = {total[code]:.6e}")
        figures[f"i0_{tag}"] = dac[0]
        figures[f"lsb_{tag}"] = lsb
        figures[f"dnl_{tag}"] = np.max(np.abs(steps - 1))
        figures[f"carry_{tag}"] = steps[15]
        figures[f"itotal_code0_{tag}"] = total[0]
        figures[f"itotal_code31_{tag}"] = total[31]
        figures[f"itune_code0_{tag}"] = value[f"node_{index}_0"]
        figures[f"itune_code31_{tag}"] = value[f"node_{index}_31"]
        # the dac's sink current is what the oscillator's diode draws from vdd, so it is counted here
        figures[f"power_code31_{tag}"] = -vdd * value[f"supply_{index}_31"] - vdd * figures["icp"]

    controls, (fine,) = ngspice.read_table(where / "sweep.txt", 1)
    for control, current in zip(controls[::4], fine[::4]):
        print(f"vtoi_{control:.2f} = {current:.6e}")
    below = controls < 0.2 - 1e-9
    figures["vtoi_least"] = fine.min()
    figures["vtoi_below_window_max"] = fine[below].max()
    figures["vtoi_least_step"] = np.diff(fine).min()

    log = simulate("tuning_window", window_deck(vdd, value["vlow"], value["vhigh"]))
    window = ngspice.values(log, ["fine_at_low", "fine_at_high"])
    figures["vtoi_at_vlow"] = window["fine_at_low"]
    figures["vtoi_at_vhigh"] = window["fine_at_high"]
    figures["vtoi_gain"] = (window["fine_at_high"] - window["fine_at_low"]) / (value["vhigh"] - value["vlow"])
    inside = (controls >= value["vlow"]) & (controls <= value["vhigh"])
    fit = np.polyfit(controls[inside], fine[inside], 1)
    figures["vtoi_linearity"] = np.max(np.abs(np.polyval(fit, controls[inside]) - fine[inside])) / (
        fit[0] * (value["vhigh"] - value["vlow"]))
    figures["fine_steps"] = figures["vtoi_gain"] * (value["vhigh"] - value["vlow"]) / figures["lsb_0p325"]

    figures["supply_off"] = -value["supply_off"]
    figures["nbias_off"] = value["nbias_off"]
    figures["icp_off"] = value["icp_off"]
    figures["itune_off"] = value["dac_off"] + value["fine_off"]

    simulate("tuning_startup", startup_deck(vdd))
    time, (enable, nbias, itune, icp, vlow, supply) = ngspice.read_table(where / "startup.txt", 6)
    rise = time[np.argmax(enable > vdd / 2)]
    final = np.interp(190e-9, time, itune)
    outside = np.nonzero((np.abs(itune - final) > 0.01 * final) & (time < 190e-9))[0]
    figures["startup_settle"] = time[outside[-1]] - rise if len(outside) else 0.0
    figures["startup_itune"] = final
    figures["startup_icp"] = np.interp(190e-9, time, icp)
    figures["shutdown_supply"] = -supply[-1]
    figures["shutdown_nbias"] = nbias[-1]

    cells = pathlib.Path(__import__("os").environ["SIGNOFF_NETLIST"]).read_text()
    worst = []
    for seed in SEEDS:
        netlist = where / f"mismatch{seed}.sp"
        netlist.write_text(mismatch_netlist(cells, np.random.default_rng(seed)))
        log = simulate(f"tuning_carry{seed}", carry_deck(vdd, netlist.name))
        carry = ngspice.values(log, ["carry_0", "carry_15", "carry_16", "carry_31"])
        lsb = (carry["carry_31"] - carry["carry_0"]) / 31
        step = (carry["carry_16"] - carry["carry_15"]) / lsb
        print(f"carry_seed{seed} = {step:.4f}")
        worst.append(step)
    figures["carry_least"] = min(worst)
    figures["carry_most"] = max(worst)
    figures["carry_worst_error"] = max(abs(step - 1) for step in worst)

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
