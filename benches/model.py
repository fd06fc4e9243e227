import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ourson import blocks, model  # noqa: E402

PERIODS = 24                   # of the 1 kHz tone, 294912 clocks after the lead
LONG_PERIODS = 86              # 1056768 clocks, at least 2^20
SUPPLY = re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise ValueError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def draw(folder, header, netlist, vdd, temperature):
    """A mismatch draw needs only the tap currents, for the stopband."""
    dc = blocks.dc_steps(folder, header, netlist, vdd, temperature)
    params = model.from_dc(dc)
    print(f"model: DC points took {dc.cpu_s:.1f} s of CPU", file=sys.stderr)
    show({"stopband_db": model.stopband_db(params), "dc_cpu_s": dc.cpu_s, **params.figures()})


def record_figures(params, periods):
    """Figures of one long record of the test tone, from the clock means and the samples."""
    sample, mean = model.play(params, model.tone_bits(periods))
    return {
        "sndr_db": model.sndr_db(mean, params.full_scale_v),
        "sample_sndr_db": model.sndr_db(sample, params.full_scale_v),
        "second_harmonic_dbc": model.harmonic_dbc(mean, 2),
        "third_harmonic_dbc": model.harmonic_dbc(mean, 3),
        "record_clocks": mean.size,
    }


def nominal(folder, header, netlist, vdd, temperature):
    runs = blocks.nominal(folder, header, netlist, vdd, temperature)
    print(f"model: block runs took {runs.cpu_s:.1f} s of CPU", file=sys.stderr)
    params, residual = model.from_blocks(runs.dc, runs.transfer, runs.noise, runs.steering, blocks.SETTLING_CLOCKS)

    start = time.process_time()
    show({
        **record_figures(params, PERIODS),
        "stopband_db": model.stopband_db(params),
        "transfer_hd3_dbc": model.transfer_hd3_dbc(params),
        "off_current_na": 1e9 * runs.transfer.off_current_a.max(),
        "steering_residual_uv": 1e6 * residual,
        "mid_noise_uv": 1e6 * runs.noise["mid"].total_v,
        "mid_noise_fit_uv": 1e6 * runs.noise["mid"].inband_v(),
        "full_noise_uv": 1e6 * runs.noise["full"].total_v,
        "full_noise_fit_uv": 1e6 * runs.noise["full"].inband_v(),
        "block_cpu_s": runs.cpu_s,
        "record_cpu_s": time.process_time() - start,
        **params.figures(),
    })


# LONG RECORD
# make model-long reads the folders of a finished signoff sim: the nominal run's block
# records for a longer tone record, and each draw's DC points for its stopband.

def folder_supply(folder):
    """The corner's supply from the header that signoff wrote for the run."""
    header = Path(folder) / "header.spice"
    found = SUPPLY.findall(header.read_text()) if header.is_file() else []
    if len(found) != 1:
        raise ValueError(f"{header} does not give the supply once")
    return float(found[0])


def long_record(folder, periods):
    folder = Path(folder)
    log = folder / "model.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    vdd = folder_supply(folder)
    found = blocks.figures(log.read_text(errors="replace"))
    dc = blocks.read_dc(folder, vdd)
    blocks.check_noise_points(found, dc.low_v, dc.high_v)
    params, residual = model.from_blocks(dc, blocks.read_transfer(folder, vdd), blocks.read_noise(folder, found),
                                         blocks.read_steering(folder, vdd=vdd), blocks.SETTLING_CLOCKS)
    return params, record_figures(params, periods)


def draw_stopbands(runs, samples):
    """Stopband of every draw 1 to samples from its DC records, or the reason it has none."""
    folders = {int(match[1]): path for path in Path(runs).iterdir() if (match := SAMPLE.match(path.name))}
    found = {}
    for sample in range(1, samples + 1):
        try:
            if sample not in folders:
                raise ValueError("not run")
            params = model.from_dc(blocks.read_dc(folders[sample], folder_supply(folders[sample])))
            found[sample] = (model.stopband_db(params), "")
        except (ValueError, OSError) as error:
            found[sample] = (None, str(error))
    return found


def commit_name():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode != 0:
        raise ValueError(f"cannot name the commit: {done.stderr.strip()}")
    return done.stdout.strip()


def report(params, figures, stopbands, command, commit):
    worst = min((value for value, _ in stopbands.values() if value is not None), default=None)
    failed = [sample for sample, (value, _) in stopbands.items() if value is None]
    below = [sample for sample, (value, _) in stopbands.items() if value is not None and value < 45]
    lines = [
        "# Long model records",
        "",
        "Generated by benches/model.py (make model-long) from the model bench's runs; do not edit.",
        "",
        "The model (ourson/model.py) gives two values for each clock n. Its DC level is",
        "y[n] = x[n] + e(x[n]), where x[n] = offset + R * sum_k I_k s_k[n], with s_k = +1 when tap k steers",
        "to outp and -1 when it steers to outn, and e is the static transfer's departure from that line,",
        "interpolated between the codes of a DC transfer. U[n] is the number of units that changed side,",
        "through a one-pole memory of unity gain.",
        "",
        "- sample[n] = sample_gain * y[n] + sample_offset + toggle_sample * y[n] * U[n]",
        "- mean[n] = mean_gain * y[n] + mean_offset + toggle_mean * y[n] * U[n]"
        " + R * (rise_charge * rises[n] + fall_charge * falls[n]) / T",
        "- noise: the mid-scale density on every clock, plus the full-scale density minus the mid-scale one,"
        " scaled by y[n] over full scale",
        "",
        "The tap currents and the load come from the DC points, e from the DC transfer, the gains, toggle"
        " terms and charges from a"
        " least-squares fit to a 20-clock steering run of the whole circuit, and the densities from .noise at"
        " the mid-scale and full-scale codes. The SNDR is read on the clock means, which the audio band sees.",
        "",
        f"The runs were made by `{command}` on commit {commit}, at tt (27 C, 1.8 V). The nominal run's "
        f"block records give the parameters of a {figures['record_clocks']:.0f}-clock record of a "
        f"{model.TONE_DBFS:g} dBFS {model.TONE_HZ / 1e3:g} kHz tone (Hann window, tone on a bin, "
        f"{model.LEAD_CLOCKS} lead clocks dropped), and each mismatch draw's DC points give its stopband.",
        "",
        "| Record figure | Value |",
        "|---|---|",
        f"| SNDR of the clock means, 20 Hz to 20 kHz, dB (specification: at least 88) | {figures['sndr_db']:.2f} |",
        f"| SNDR of the sample-instant values, dB | {figures['sample_sndr_db']:.2f} |",
        f"| second harmonic, dBc | {figures['second_harmonic_dbc']:.1f} |",
        f"| third harmonic, dBc | {figures['third_harmonic_dbc']:.1f} |",
        "",
        "| Parameter | Value |",
        "|---|---|",
        *(f"| {name} | {value:.6g} |" for name, value in params.figures().items() if not name.startswith("tap")),
        "",
    ]
    ran = len(stopbands) - len(failed)
    if worst is not None:
        lines.append(f"{ran} of {len(stopbands)} draws ran. The worst stopband is {worst:.2f} dB "
                     f"(specification: at least 45 dB, stretch 50 dB).")
    lines += [f"Failed: {', '.join(map(str, failed))}." if failed else "Every draw ran.",
              f"Below 45 dB: {', '.join(map(str, below))}." if below else "No draw is below 45 dB.", ""]
    lines += ["| Draw | Stopband, dB | Status |", "|---|---|---|"]
    for sample, (value, reason) in stopbands.items():
        if value is None:
            lines.append(f"| {sample} | | failed: {reason} |")
        else:
            status = "below 45 dB" if value < 45 else ("below the 50 dB stretch" if value < 50 else "meets the stretch")
            lines.append(f"| {sample} | {value:.2f} | {status} |")
    return "\n".join(lines) + "\n", failed + below


def record(argv):
    parser = argparse.ArgumentParser(description="long model record and stopband draws, written to doc/model.md")
    parser.add_argument("runs", help="the model bench's run folders, e.g. build/signoff/model_long/spec/model")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--periods", type=int, default=LONG_PERIODS)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--out", default="doc/model.md")
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    params, figures = long_record(runs / "tt", args.periods)
    stopbands = draw_stopbands(runs, args.samples)
    text, missed = report(params, figures, stopbands, args.command, commit_name())
    Path(args.out).write_text(text)
    print(f"sndr_db = {figures['sndr_db']:.2f} over {figures['record_clocks']:.0f} clocks, "
          f"{args.samples - len(missed)} of {args.samples} draws at 45 dB or more, written to {args.out}")
    return 1 if missed or figures["sndr_db"] < 88 else 0


def main():
    folder = Path(setting("DIR")).resolve()
    header, netlist = setting("HEADER"), setting("NETLIST")
    vdd, temperature = float(setting("VDD")), float(setting("TEMP"))
    if setting("SEED"):
        draw(folder, header, netlist, vdd, temperature)
    else:
        nominal(folder, header, netlist, vdd, temperature)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["record"]:
            sys.exit(record(sys.argv[2:]))
        main()
    except (ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
