"""Random-jitter bench: the estimate of tyrinjectclock.noise at one corner, and its plot."""

import math
import os
import pathlib
import resource
import sys

# one thread for the linear algebra, as for each ngspice run
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import model, ngspice, noise  # noqa: E402

LABELS = {"oscillator": "oscillator", "injection": "pulse generator and injection",
          "loop": "tracking loop", "detector": "divider and detector", "buffer": "buffer"}


def parameters_for(corner):
    """The corner's model parameters: the model bench's file where it is committed, else measured."""
    path = ROOT / f"tests/cases/model_{corner['name']}.json"
    if path.exists():
        return model.Parameters.load(path), f"model parameters from {path.relative_to(ROOT)}"
    from tyrinjectclock import blocks

    # the bias start-up time only serves the start-up sequence, not the shaping in lock
    parts = tuple(part for part in blocks.PARTS if part != "bias")
    return (blocks.measure(corner, parts=parts),
            f"model parameters measured by tyrinjectclock.blocks in this run ({', '.join(parts)})")


def plot(estimate, where, note):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    f = estimate.frequency_hz
    for name in noise.SOURCES:
        axes.semilogx(f, 10 * np.log10(np.maximum(estimate.shaped[name], 1e-30) / 2),
                      label=f"{LABELS[name]}, {estimate.by_source[name] * 1e12:.2f} ps")
    total = sum(estimate.shaped.values())
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2,
                  label=f"total, {estimate.rj_rms_s * 1e12:.2f} ps rms")
    axes.semilogx(f, 10 * np.log10(estimate.free_running / 2), "k:", label="free-running oscillator core")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"phase noise in lock at 4.0 GHz, {estimate.corner}, schematic estimate\n"
                   f"{note}", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(where / "phase_noise.png", dpi=120)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main():
    corner = ngspice.corner()
    note = noise.NOISE_NOTE
    # a sensitivity run: every device's flicker coefficients this many times BSIM-CMG's defaults
    scale = float(os.environ.get("NOISE_FLICKER_SCALE", "1"))
    if scale != 1:
        os.environ["SIGNOFF_HEADER"] = str(noise.flicker_header(ngspice.folder(), scale))
        note = (f"flicker sensitivity: noia, noib and noic of every model card at {scale:g} times "
                f"the BSIM-CMG defaults, which the cards otherwise leave in place")
    begin = cpu_seconds()
    parameters, source = parameters_for(corner)
    measured = cpu_seconds()
    estimate = noise.estimate(corner, parameters, parameters_from=source)
    estimated = cpu_seconds()
    figures = estimate.figures

    print(f"run: noise bench, corner {corner['name']}, {corner['temp']:g} C, estimate from the "
          f"schematic's sensitivities (impulse sensitivity from charge kicks in a transient) and "
          f"device noise (.noise at the cycle's bias points), shaped by the sampled model; "
          f"{source}; {note}")
    print(f"oscillator code {figures['code']}, vctrl {figures['vctrl_v']:.4f} V, "
          f"{figures['f0_hz'] / 1e9:.4f} GHz, tail current {figures['tail_a'] * 1e6:.2f} uA")
    print(f"impulse sensitivity linear within {100 * figures['linearity_worst']:.2f}% over "
          f"{figures['linearity_count']} kicks of twice the charge, either sign, on "
          f"{', '.join(noise.LINEARITY)} (limit {100 * noise.LINEAR_LIMIT:g}%)")
    for name, (variance, flicker, nodes) in figures["timing"].items():
        print(f"{name} timing: {math.sqrt(variance) * 1e15:.1f} fs rms white a edge over {nodes} "
              f"switching nodes, flicker {flicker:.3g} s^2")
    print(f"flicker_scale = {scale:g}")
    print(f"rj_rms_ps = {estimate.rj_rms_s * 1e12:.4f}")
    print(f"linearity_worst_ratio = {figures['linearity_ratio']:.4f}")
    print(f"linearity_count = {figures['linearity_count']}")
    print(f"isf_edge_scatter_fs = {figures['edge_scatter_s'] * 1e15:.2f}")
    print(f"isf_step_ps = {figures['step_s'] * 1e12:g}")
    for name in noise.SOURCES:
        print(f"rj_{name}_ps = {estimate.by_source[name] * 1e12:.4f}")
    print(f"pn_free_1mhz_dbc = {figures['pn_1mhz_dbc']:.2f}")
    print(f"pn_free_10mhz_dbc = {figures['pn_10mhz_dbc']:.2f}")
    print(f"isf_rms = {figures['isf_rms']:.4f}")
    print(f"isf_dc = {figures['isf_dc']:.4f}")
    for node in noise.SENSED:
        print(f"isf_{node}_rms_ps_per_fc = {figures[f'isf_{node}_rms_ps_per_fc']:.3f}")
    print(f"tuning_psd_share_1mhz = {figures['tuning_share_1mhz']:.3f}")
    print(f"rj_oscillator_core_ps = {figures['rj_core_s'] * 1e12:.4f}")
    print(f"rj_tuning_chain_ps = {figures['rj_tuning_chain_s'] * 1e12:.4f}")
    print(f"cpu_parameters_s = {measured - begin:.1f}")
    print(f"cpu_estimate_s = {estimated - measured:.1f}")
    for stage, seconds in figures["cpu_s"].items():
        print(f"cpu_{stage}_s = {seconds:.1f}")
    print(f"isf_kicks = {figures['kicks']}")

    # scaling the ramp capacitance and every current of the core by k keeps the frequency,
    # divides the sensitivity by k and multiplies the device noise by k, so the core's share
    # falls as 1/sqrt(k); the tuning chain's share stays, since a shared bias voltage's noise
    # scales with the current it sets
    oscillator = figures["rj_core_s"]
    others = math.sqrt(max(estimate.rj_rms_s ** 2 - oscillator ** 2, 0.0))
    for name, target in (("rss", 2.6e-12), ("line", 2.0e-12), ("limit", 4.0e-12)):
        room = target ** 2 - (others ** 2 if name != "line" else 0.0)
        factor = oscillator ** 2 / room if room > 0 else float("inf")
        print(f"resize_{name} = {max(factor, 1.0):.3f}")

    where = ngspice.folder()
    plot(estimate, where, note)
    rows = ["frequency_hz " + " ".join(noise.SOURCES) + " free_running"]
    for index, f in enumerate(estimate.frequency_hz):
        rows.append(f"{f:.6e} " + " ".join(f"{estimate.shaped[name][index]:.6e}"
                                           for name in noise.SOURCES)
                    + f" {estimate.free_running[index]:.6e}")
    (where / "phase_noise.txt").write_text(
        f"# shaped S_phi (rad^2/Hz, one-sided) by source, {corner['name']}, noise bench\n"
        + "\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ParameterError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        sys.exit(1)
