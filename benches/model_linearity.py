"""model_linearity: block runs through the sign-off header and netlist, then the converter model."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone.linearity import dnl_inl, levels_from_counts, peak  # noqa: E402
from hagstone.model import GROUPS, fit_gain, percentile_95, random_sigma, systematic_offsets  # noqa: E402
from hagstone.records import read_codes  # noqa: E402
from hagstone.spectrum import sndr_db  # noqa: E402

SEARCH_START = 10
SEARCH_STEPS = 8
TONE_POINTS = 128
TONE_CYCLES = 61
INSTANCES = 100


class RunError(Exception):
    pass


def group_deck(header, netlist, positions):
    """One group of comparators on its own T/H, its references forced from the ladder's taps."""
    count = len(positions)
    mean = "(" + " + ".join(f"(v(t{k}) - v(t{32 - k}))" for k in positions) + f")/{count}"
    lines = [
        f"model_linearity offsets of comparators {positions[0]} to {positions[-1]}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/circuits/hf_comparator.spice",
        ".param duty = 0.5",
        ".param th_gain = 0.85",
        ".param first = 32m",
        "",
        "vsup vdd 0 {vdd}",
        "vrefp_src vrefp_s 0 {vrefp}",
        "vrefn_src vrefn_s 0 {vrefn}",
        "rrefp vrefp_s vrefp 2",
        "rrefn vrefn_s vrefn 2",
        "xladder vrefp vrefn " + " ".join(f"t{k}" for k in range(1, 32)) + " hf_ladder",
        "xbias vbn vbp vbpc vdd 0 hf_bias",
        "",
        "vclk clk_s 0 pulse({vdd} 0 {duty*5n} 50p 50p {(1 - duty)*5n - 50p} 5n)",
        "rclk clk_s clk 50",
        "xclock clk p1 p1b p1eb p2 p2b pr pl plb pe vdd 0 hf_clock_gen",
        "cpe pe 0 20f",
        "",
        "* gates of the comparators on the other T/H inputs",
        f"xload_short 0 pr 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m={31 - count} "
        "ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"xload_tail vdd plb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m={31 - count} "
        "ad=2.32 as=2.32 pd=16.58 ps=16.58",
        f"xload_reset 0 plb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={4 * (31 - count)} "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* the T/H holds the group's mean threshold, and 1.62 pF a side stands for the other preamps",
        "xloop vcmb t16 thp thn pr vbn vbp vdd 0 hf_cm_loop",
        f"binp inp_s 0 v = {{vcmi}} + {mean}/(2*{{th_gain}})",
        f"binn inn_s 0 v = {{vcmi}} - {mean}/(2*{{th_gain}})",
        "rinp inp_s inp 50",
        "rinn inn_s inn 50",
        "xth inp inn thp thn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold",
        "cthp thp 0 1.62p",
        "cthn thn 0 1.62p",
        "",
    ]

    # comparators, the drawn slice where it stands
    others = list(positions)
    if positions[0] == 1:
        lines.append("xslice thn thp open0 tap1 tap2 tap3 tap4 refn1 refn2 refn3 refn4 pr pl plb "
                     "q1 q2 q3 q4 qb1 qb2 qb3 qb4 vbp vbpc vdd 0 hf_slice4")
        others = positions[4:]
    lines += [f"xcmp{k} thn thp tap{k} refn{k} pr pl plb q{k} qb{k} vbp vbpc vdd 0 hf_comparator" for k in others]
    lines.append("")

    # successive approximation on each comparator's references, so that every comparator of the
    # group searches at once while the T/H holds one level; each step moves x by the step against
    # the decision, 1.5 ns after the latch clock edge, and halves it
    lines.append(f"vupdate update 0 pulse(0 1 {{{SEARCH_START}*5n + 1.5n}} 20p 20p 480p 5n)")
    for k in positions:
        shift = f"({mean} - (v(t{k}) - v(t{32 - k})) + v(x{k}))/2"
        lines += [
            f"cq{k} q{k} 0 20f",
            f"cqb{k} qb{k} 0 20f",
            f"btap{k} tap{k} 0 v = v(t{k}) + {shift}",
            f"brefn{k} refn{k} 0 v = v(t{32 - k}) - {shift}",
            f"cx{k} x{k} 0 1",
            f"rx{k} x{k} 0 1e12",
            f"vm{k}_start m{k}_start 0 {{first}}",
            f"rm{k} m{k}_start m{k} 1e12",
            f"cm{k} m{k} 0 1",
            f"bx{k} 0 x{k} i = v(update)*2.7726e9*v(m{k})*(v(q{k}) > {{vdd/2}} ? 1 : -1)",
            f"bm{k} m{k} 0 i = v(update)*1.3863e9*v(m{k})",
        ]

    measures = [
        "let held_cm = (v(thp) + v(thn))/2 - v(t16)",
        "let levels = vector(steps + 1)",
        "let cycle = 0",
        "while cycle <= steps",
        "  let tedge = (start + cycle)*5n",
        "  meas tran tplb when v(plb)=$&vhalf fall=1 td=$&tedge",
        "  let tfrom = tplb - 0.4n",
        "  let tto = tplb - 0.05n",
        "  meas tran level avg held_cm from=$&tfrom to=$&tto",
        "  let levels[cycle] = level",
        "  let cycle = cycle + 1",
        "end",
        "let drift = abs(levels[steps] + levels[steps - 1] - levels[0] - levels[1])/2*1e3",
        "let level = vecmax(abs(levels))*1e3",
        'echo "result held_cm_drift_mv $&drift"',
        'echo "result held_cm_level_mv $&level"',
        "let held_difference = v(thn) - v(thp)",
        "let input_difference = v(inp_s) - v(inn_s)",
        "meas tran held find held_difference at=tplb",
        "meas tran input find input_difference at=tplb",
        'echo "result held $&held"',
        'echo "result input $&input"',
        "let tlast = (start + steps)*5n",
        "let tcycle = tlast - 5n",
        "meas tran tclk when v(clk)=$&vhalf fall=1 td=$&tcycle",
        "meas tran tsample when v(p1eb)=$&vhalf rise=1 td=tclk",
        "meas tran ttrack when v(p1eb)=$&vhalf fall=1 td=tsample",
        "let aperture = tsample - tclk",
        "let hold_end = ttrack - tclk",
        'echo "result aperture_s $&aperture"',
        'echo "result hold_end_s $&hold_end"',
    ]
    for k in positions:
        measures += [f"let difference{k} = v(thn) - v(thp) - v(tap{k}) + v(refn{k})",
                     f"meas tran os{k} find difference{k} at=tplb",
                     f'echo "result offset {k} $&os{k}"']
    for k in range(1, 32):
        measures += [f"meas tran tap_{k} avg v(t{k}) from=$&tlast to=$&tstop", f'echo "result tap {k} $&tap_{k}"']

    saves = ["v(thp)", "v(thn)", "v(plb)", "v(clk)", "v(p1eb)", "v(vcmb)", "v(inp_s)", "v(inn_s)"]
    saves += [f"v(t{k})" for k in range(1, 32)]
    saves += [f"v(tap{k}) v(refn{k})" for k in positions]
    lines += [
        "",
        ".option rshunt=1e12",
        ".param vcmb_start = 1.02",
        ".ic v(xclock.h)=0 v(vcmb)={vcmb_start} v(xloop.sense)={(vrefp + vrefn)/2}",
        ".csparam vhalf = {vdd/2}",
        ".csparam ttrack = {duty*5n - 0.1n}",
        f".csparam start = {SEARCH_START}",
        f".csparam steps = {SEARCH_STEPS}",
        f".csparam tstop = {{{SEARCH_START + SEARCH_STEPS}*5n + 4.9n}}",
        ".save " + " ".join(saves),
        "",
        ".control",
        "set num_threads=1",
        "tran 10p 5n 0 50p",
        "let held_cm = (v(thp) + v(thn))/2 - v(t16)",
        "meas tran vtrack find v(vcmb) at=$&ttrack",
        "meas tran held avg held_cm from=4.4n to=4.9n",
        "let vstart = vtrack - held",
        "alterparam vcmb_start = $&vstart",
        "reset",
        "tran 10p $&tstop 0 50p",
        *measures,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def track_deck(header, netlist):
    """Track time constant: the differential charge on the hold capacitors against the input, in track."""
    return "\n".join([
        "model_linearity T/H track bandwidth",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "vbias vbn 0 0",
        "vcm vcmb 0 1.2",
        "vp1 p1 0 {vdd}",
        "vp1b p1b 0 0",
        "vp1e p1eb 0 0",
        "vp2 p2 0 0",
        "vp2b p2b 0 {vdd}",
        "vinp inp_s 0 dc {vcmi} ac 0.5",
        "vinn inn_s 0 dc {vcmi} ac -0.5",
        "rinp inp_s inp 50",
        "rinn inn_s inn 50",
        "xth inp inn outp outn p1 p1b p1eb p2 p2b vcmb vbn vdd 0 hf_track_hold",
        ".control",
        "set num_threads=1",
        "ac dec 100 1e7 1e11",
        "let stored = v(xth.platep) - v(xth.holdp) - v(xth.platen) + v(xth.holdn)",
        "let magnitude = abs(stored)",
        "meas ac low find magnitude at=1e7",
        "let half_power = low/sqrt(2)",
        "meas ac corner when magnitude=$&half_power fall=1",
        'echo "result corner_hz $&corner"',
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, deck, environment):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {path}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line):
            raise RunError(f"{log}: {line.strip()}")
    return text


def values(text, name):
    """Numbers echoed as 'name value' or 'name index value'."""
    found = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) > 2 and parts[:2] == ["result", name]:
            try:
                found.append([float(part) for part in parts[2:]])
            except ValueError as error:
                raise RunError(f"unreadable line {line!r}") from error
    if not found:
        raise RunError(f"no '{name}' line in the run")
    return found


def one(text, name):
    found = values(text, name)
    if len(found) != 1 or len(found[0]) != 1:
        raise RunError(f"expected one value of {name}")
    return found[0][0]


def header_copy(source, folder, name, mismatch, seed):
    text = source.read_text()
    text, switches = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", f".param MC_MM_SWITCH={mismatch}", text)
    if switches != 1:
        raise RunError(f"{source}: no single MC_MM_SWITCH line")
    if seed is not None:
        text, seeds = re.subn(r"(?im)^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", text)
        if seeds != 1:
            raise RunError(f"{source}: no single seed option")
    path = folder / name
    path.write_text(text)
    return path


def measure_array(folder, header, netlist, label, environment):
    """Offsets, T/H gain points, timing and taps of one array of 31 comparators, a transient per group."""
    offsets = {}
    inputs, held, drift, level = [], [], [], []
    timing = {}
    taps = None
    for index, positions in enumerate(GROUPS, start=1):
        group_header = header(index)
        text = simulate(folder, f"{label}_group{index}", group_deck(group_header, netlist, positions), environment)
        for k, value in values(text, "offset"):
            offsets.setdefault(int(k), []).append(value)
        inputs.append(one(text, "input"))
        held.append(one(text, "held"))
        drift.append(one(text, "held_cm_drift_mv"))
        level.append(one(text, "held_cm_level_mv"))
        if index == 1:
            timing = {"aperture_ps": one(text, "aperture_s") * 1e12, "hold_end_ps": one(text, "hold_end_s") * 1e12}
            taps = {int(k): value for k, value in values(text, "tap")}
    missing = [k for k in range(1, 32) if k not in offsets]
    if missing or len(taps) != 31:
        raise RunError(f"{label}: comparators {missing} or taps missing")
    return {"offsets": offsets, "gain": fit_gain(inputs, held), "timing": timing, "taps": taps,
            "drift": max(drift), "level": max(level)}


def track_tau_ps(folder, header, netlist, label, environment):
    text = simulate(folder, f"{label}_track", track_deck(header, netlist), environment)
    return 1e12 / (2 * np.pi * one(text, "corner_hz"))


def write_parameters(path, array, tau, temp, offsets, sigma):
    lines = [
        f"gain 0 {array['gain']:.6g}",
        f"tau_ps 0 {tau:.6g}",
        f"aperture_ps 0 {array['timing']['aperture_ps']:.6g}",
        f"hold_end_ps 0 {array['timing']['hold_end_ps']:.6g}",
        "hold_pf 0 1.0",
        f"temp_c 0 {temp:.6g}",
        f"sigma_v 0 {sigma:.6g}",
    ]
    taps = array["taps"]
    lines += [f"tap {k} {taps[k] - taps[32 - k]:.7g}" for k in range(1, 32)]
    lines += [f"offset {k} {offsets[k - 1]:.7g}" for k in range(1, 32)]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, mode):
    vvp = ROOT / "build" / "model" / "model_bench.vvp"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+mode={mode}"], cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunError(f"the model failed in mode {mode}, see {folder / f'model_{mode}.log'}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sample = os.environ.get("SIGNOFF_SEED") or None
    environment = dict(os.environ, ROOT=str(ROOT))

    # the model, from source
    subprocess.run(["make", "--no-print-directory", "-s", "-C", str(ROOT), "model"], check=True)

    # systematic offsets, with the kit's mismatch off
    nominal_header = header_copy(header, folder, "header_nominal.spice", 0, None)
    nominal = measure_array(folder, lambda index: nominal_header, netlist, "nominal", environment)
    nominal_offsets = systematic_offsets(nominal["offsets"])
    nominal_tau = track_tau_ps(folder, nominal_header, netlist, "nominal", environment)
    write_parameters(folder / "nominal.txt", nominal, nominal_tau, temp, nominal_offsets, 0.0)
    figures = {
        "systematic_offset_rms_mv": float(np.sqrt(np.mean(np.square(nominal_offsets)))) * 1e3,
        "th_gain": nominal["gain"],
        "track_tau_ps": nominal_tau,
        "held_cm_drift_mv": nominal["drift"],
        "held_cm_level_mv": nominal["level"],
    }

    # the seed's offsets on two arrays; every group's transient draws from a seed of its own
    if sample is not None:
        seeded = {}
        arrays = []
        for array in (1, 2):
            def seeded_header(index, array=array):
                seed = 1000 * int(sample) + 10 * array + index
                return header_copy(header, folder, f"header_seed{seed}.spice", 1, seed)
            arrays.append(measure_array(folder, seeded_header, netlist, f"seeded{array}", environment))
            for k, found in arrays[-1]["offsets"].items():
                seeded.setdefault(k, []).extend(found)
        sigma, count = random_sigma(seeded, nominal_offsets)
        seeded_gain = float(np.mean([array["gain"] for array in arrays]))
        first = dict(arrays[0], gain=seeded_gain)
        seeded_tau = track_tau_ps(folder, seeded_header(0, 1), netlist, "seeded", environment)
        write_parameters(folder / "seeded.txt", first, seeded_tau, temp, nominal_offsets, sigma)
        figures.update({
            "random_sigma_mv": sigma * 1e3,
            "offsets_compared": count,
            "held_cm_drift_mv": max(figures["held_cm_drift_mv"], *(array["drift"] for array in arrays)),
            "held_cm_level_mv": max(figures["held_cm_level_mv"], *(array["level"] for array in arrays)),
        })
    else:
        (folder / "seeded.txt").write_text((folder / "nominal.txt").read_text())

    # DNL and INL from the code density of a slow ramp, every instance and the nominal model
    run_model(folder, "ramp")
    nominal_counts = [int(value) for value in (folder / "ramp_nominal_counts.txt").read_text().split()]
    dnl, inl = dnl_inl(levels_from_counts(nominal_counts))
    figures.update({"nominal_dnl_lsb": peak(dnl), "nominal_inl_lsb": peak(inl)})
    if sample is not None:
        rows = [line.split() for line in (folder / "ramp_counts.txt").read_text().splitlines() if line.strip()]
        if len(rows) != INSTANCES:
            raise RunError(f"{len(rows)} instances in ramp_counts.txt, {INSTANCES} expected")
        dnl_peaks, inl_peaks = [], []
        for row in rows:
            dnl, inl = dnl_inl(levels_from_counts([int(value) for value in row]))
            dnl_peaks.append(peak(dnl))
            inl_peaks.append(peak(inl))
        figures.update({
            "dnl_p95_lsb": percentile_95(dnl_peaks),
            "inl_p95_lsb": percentile_95(inl_peaks),
            "dnl_median_lsb": float(np.median(dnl_peaks)),
            "inl_median_lsb": float(np.median(inl_peaks)),
            "instances": len(rows),
        })

    # SNDR of the nominal model with the transistor bench's tone and record
    run_model(folder, "tone")
    figures["sndr_db"] = sndr_db(read_codes(folder / "tone_codes.txt", TONE_POINTS), TONE_CYCLES)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_linearity: {error}", file=sys.stderr)
        sys.exit(1)
