import dataclasses
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ourson import blocks, coefficients, fir, model, stream  # noqa: E402

TEMPLATE = ROOT / "benches" / "stream.sp"
DECK = "stream.sp"
LOG = "stream.log"


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise ValueError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def deck(header, netlist):
    """The stream deck with the corner's header and cells ahead of its parents."""
    title, *body = TEMPLATE.read_text().splitlines()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, log):
    """Run one deck in folder and return its CPU seconds; a failed run raises."""
    (folder / name).write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / log, "w") as output:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode}, see {folder / log}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def model_parameters(folder, header, netlist, vdd, temperature):
    """The model's parameters from its DC points and steering run at this corner.

    The noise terms are left out, because the transient has no noise, and so is
    the static transfer, whose microvolts lie far below what this comparison
    resolves; the model bench measures it at every corner.
    """
    log, cpu = blocks.run(folder / "model", blocks.deck(header, netlist, dc=True, steering=True))
    blocks.check_log(log, temperature)
    dc = blocks.read_dc(folder / "model", vdd)
    steering = blocks.read_steering(folder / "model", vdd=vdd)
    params, _ = model.fit_steering(model.from_dc(dc), steering.bits, steering.samples_v, steering.means_v,
                                   blocks.SETTLING_CLOCKS)
    return params, cpu


def comparison(folder, params, bits, weights):
    """Transistor samples and clock means against the model's over the same stream.

    The clock means are also compared with the toggle terms left out, which
    shows whether the stream itself carries the toggle error that the steering
    run found.
    """
    time_p, outp = fir.load_samples(folder / "outp.txt")
    time_n, outn = fir.load_samples(folder / "outn.txt")
    at = stream.sample_times(bits.size)
    measured = stream.sample(time_p, outp, at) - stream.sample(time_n, outn, at)
    means = stream.clock_means(time_p, outp, bits.size) - stream.clock_means(time_n, outn, bits.size)
    modelled, modelled_means = model.outputs(params, bits)
    untoggled = dataclasses.replace(params, toggle_sample=0.0, toggle_mean=0.0)
    ideal = fir.ideal_output(bits, weights)
    return {
        "agreement_pct": fir.agreement_pct(measured, modelled),
        "model_error_pct": fir.stream_error(modelled, ideal)[0],
        "residual_explained_pct": fir.explained_pct(measured, modelled, ideal),
        "mean_agreement_pct": fir.agreement_pct(means, modelled_means),
        "mean_residual_pct": fir.residual_pct(means, ideal),
        "mean_residual_explained_pct": fir.explained_pct(means, modelled_means, ideal),
        "mean_agreement_untoggled_pct": fir.agreement_pct(means, model.outputs(untoggled, bits)[1]),
    }


def main():
    folder = Path(setting("DIR")).resolve()
    header, netlist = setting("HEADER"), setting("NETLIST")
    vdd, temperature = float(setting("VDD")), float(setting("TEMP"))
    for record in stream.RECORDS:
        (folder / record).unlink(missing_ok=True)

    cpu = run_ngspice(folder, DECK, deck(header, netlist), LOG)
    print(f"stream: ngspice took {cpu:.1f} s of CPU", file=sys.stderr)
    figures = stream.report(folder)

    params, model_cpu = model_parameters(folder, header, netlist, vdd, temperature)
    print(f"stream: the model's block runs took {model_cpu:.1f} s of CPU", file=sys.stderr)
    figures |= comparison(folder, params, stream.load_bits(), coefficients.load())
    figures |= {f"model_{name}": value for name, value in params.figures().items() if not name.startswith("tap")}
    figures |= {"stream_cpu_s": cpu, "model_cpu_s": model_cpu}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"stream failed: {error}", file=sys.stderr)
        sys.exit(1)
