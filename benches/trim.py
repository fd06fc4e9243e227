import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ourson import stream, trim  # noqa: E402

DECK = "trim.sp"
LOG = "trim.log"
SOURCE = "impulse_din.txt"
LIBRARY = ROOT / "build" / "cosim" / "delay_line.so"
OPEN_OHM = "1e12"              # a drive path that is switched out
TAP_PINS = " ".join(f"d{k}" for k in range(trim.TAPS))
TRIM_PINS = " ".join(f"trim{bit}" for bit in range(4))
VECTORS = {"outp": "v(outp)", "outn": "v(outn)", "vdd": "v(vdd)", "clk": "v(line_clk)",
           **{f"trim{bit}": f"v(trim{bit})" for bit in range(4)}}


def corner_setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise ValueError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def circuit(folder, header, netlist):
    lines = [
        "Ourson-Taps trim: impulse fit and full scale at one corner",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/ourson_taps.spice"',
        f'.include "{ROOT}/spice/bias.spice"',
        "",
        "* The deck is parsed at the trim supply, because each reset costs a whole",
        "* parse of about 6 s. The corner's supply, temperature and code are set",
        "* with alter and option for its two points.",
        f".param vdd = {trim.TRIM_VDD_V}",
        f'.include "{ROOT}/benches/delay_line_drive.inc"',
        "",
        "* SUPPLY AND REFERENCE",
        f"vsupply vdd 0 {trim.TRIM_VDD_V}",
        "vreference vref_source 0 0.6",
        "rreference vref_source vref 1k",
        "",
        f"* TRIM CODE {trim.NOMINAL_CODE}",
    ]
    for bit in range(4):
        lines += [f"vtrim{bit} trim_source{bit} 0 {trim.TRIM_VDD_V * (trim.NOMINAL_CODE >> bit & 1)}",
                  f"rtrim{bit} trim_source{bit} trim{bit} 1k"]

    lines += [
        "",
        "* IMPULSE",
        "* The clock is low in every DC point too, so the latches are transparent there.",
        f'.model impulse_source d_source input_file="{folder / SOURCE}"',
        f'.model line d_cosim simulation="{LIBRARY}" delay={{clock_to_q}}',
        "astream [rst_n din] impulse_source",
        *(f"rline{k} qa{k} d{k} 1k" for k in range(trim.TAPS)),
        "",
        "* DC LEVELS",
        "* Point 0 holds every tap low and point 1 every tap high. With one source shared",
        "* by every tap input, gmin stepping failed and every tap high came out on a",
        "* false solution, so each input has its own.",
        "vselect select 0 0",
    ]
    for k in range(trim.TAPS):
        lines += [f"bfixed{k} fixed{k} 0 v = v(vdd) * (v(select) > 0.5)",
                  f"rfixed{k} fixed{k} d{k} {OPEN_OHM}"]

    lines += [
        "",
        "* MACRO",
        f"xdut vdd 0 vref clk_in line_clk {TAP_PINS} {TRIM_PINS} outp outn ourson_taps",
        "cnextp outp 0 2p",
        "cnextn outn 0 2p",
        "",
        "* KLU. ngspice cuts trtol to 1 in a deck with XSPICE devices, and xtrtol sets 14 instead.",
        "* trtol times chgtol is then 0.14 pC, against 0.1 pC at trtol 1 before. At 1 pC the floating",
        "* gate lines drifted through the record, and the fit at ss_cold rose from 0.17% to 0.48%.",
        "* xmu of 0.4 damps the trapezoidal rule, which keeps the record flat at the larger trtol.",
        ".options klu chgtol=1e-14 xtrtol=14 xmu=0.4",
        ".save " + " ".join(VECTORS.values()),
    ]
    return lines


def records(stage, names):
    return [f"wrdata {trim.record_name(stage, name)} {VECTORS[name]}" for name in names]


def table(stage, currents):
    return ["set wr_vecnames", "set wr_singlescale",
            f"wrdata {trim.record_name(stage, trim.CURRENTS)} {currents}",
            "unset wr_vecnames", "unset wr_singlescale"]


def control(corner_temp, corner_vdd):
    bits = trim.impulse_bits()
    above = " + ".join(f"(untrimmed gt {threshold:.15g})" for threshold in trim.code_thresholds())
    currents = " ".join(trim.current_names())
    low, high = trim.SELECT
    return [
        ".control",
        "set num_threads = 1",
        "",
        "* IMPULSE AT TRIM CONDITIONS",
        "* Plain Newton has failed on every operating point of this deck, the transient's",
        "* included, so each one goes straight to gmin stepping. itl2 bounds each gmin step",
        "* and, in a DC sweep, the attempt from the point before, which never converges across",
        "* a flipped latch. At 15 in place of 50 a pair of DC points takes a third fewer",
        "* iterations to the same levels within 0.2 uV, and the transient's operating point a",
        "* fifth fewer.",
        "option noopiter",
        "option itl2=15",
        f"option temp = {trim.TRIM_TEMP_C}",
        f"save {currents}",
        f"tran 10n {trim.record_stop(bits.size):.6e}",
        *records("impulse", VECTORS),
        *table("impulse", currents),
        "",
        "* The transient's operating point is the every-tap-low point at trim conditions, so",
        "* the first row of the impulse records stands in for it and only every tap high is",
        "* solved here. Its level is kept in the const plot for the code below.",
        "let level = v(outp)[0] - v(outn)[0]",
        "setplot const",
        "let trim_low = tran1.level",
        "",
        "* EVERY TAP HIGH AT TRIM CONDITIONS",
        *(f"alter rline{k} = {OPEN_OHM}" for k in range(trim.TAPS)),
        *(f"alter rfixed{k} = 1k" for k in range(trim.TAPS)),
        f"dc vselect {high} {high} 1",
        *records("trim", VECTORS),
        *table("trim", currents),
        "",
        "* CODE",
        "* The thresholds come from choose_code, and the bench checks the code read back from the pins.",
        "let untrimmed = (v(outp) - v(outn) - const.trim_low) / 2",
        f"let chosen = {trim.CODES - 1} - ({above})",
        "",
        "* FULL SCALE AT THE CORNER",
        f"alter vsupply dc = {corner_vdd}",
        *(line for bit in range(4) for line in (
            f"let pin = {corner_vdd} * (floor(chosen/{1 << bit}) - 2*floor(chosen/{2 << bit}))",
            f"alter vtrim{bit} dc = $&pin")),
        f"option temp = {corner_temp}",
        f"dc vselect {low} {high} {high - low}",
        *records("corner", VECTORS),
        *table("corner", currents),
        ".endc",
        ".end",
    ]


def run(folder, header, netlist, corner_temp, corner_vdd):
    """Write the deck and its stimulus into folder and run ngspice once. Returns the log and CPU seconds."""
    if not LIBRARY.exists():
        raise ValueError(f"{LIBRARY} is missing, run make all")
    (folder / SOURCE).write_text("\n".join(stream.source_lines(trim.impulse_bits())) + "\n")
    for stage in trim.STAGES:
        for name in (*VECTORS, trim.CURRENTS):
            (folder / trim.record_name(stage, name)).unlink(missing_ok=True)

    (folder / DECK).write_text("\n".join(circuit(folder, header, netlist) + [""] + control(corner_temp, corner_vdd)) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = (folder / LOG).read_text(errors="replace")
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode}, see {folder / LOG}")
    return text, cpu


def main():
    folder = Path(corner_setting("DIR")).resolve()
    corner_temp = float(corner_setting("TEMP"))
    corner_vdd = float(corner_setting("VDD"))
    text, cpu = run(folder, corner_setting("HEADER"), corner_setting("NETLIST"), corner_temp, corner_vdd)
    print(f"trim: ngspice took {cpu:.1f} s of CPU", file=sys.stderr)
    figures = trim.report(folder, text, corner_temp, corner_vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name != "code" else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
