#!/usr/bin/env python3
# ============================================================================
# model_bench.py  Fit, run and judge the Addaf model at one corner
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import model_fit
import model_measure
from model_fit import CODES, RANGES, SECTIONS
from waveform import MeasurementError, read_columns, run, signoff_dir

TARGET      = {20: 20e6, 10: 10e6}
RANGE_PIN   = {20: 0, 10: 1}
NOISE_FIT   = (100e3, 400e6)
FLOOR_FROM  = 3
NOISE_BAND  = (1e3, 20e6)
CLIP_TONE   = 200e3
COLD        = -40

# Replica unit, the filter's 2 kohm rppd and a feedback-bank cap_cmim unit.
# The charge count of rc_calibration is set for their product at tt, 27 C.
REPLICA_RESISTOR  = "xrrep rrep 0 0 rppd w=1u l=7.51u b=0 m=1"
REPLICA_CAPACITOR = "xcrep crep 0 cap_cmim w=5.27u l=5.27u m=1"
REPLICA_NOMINAL_S = 8.49816e-11


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def environment():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise MeasurementError(f"environment lacks {', '.join(missing)}")
    return {key: os.environ[key] for key in keys}


def netlist_kind(netlist):
    with open(netlist) as handle:
        text = handle.read()
    if re.search(r"^\* mnmc_amp, extracted", text, re.M):
        return "extracted"
    if re.search(r"^\.subckt mnmc_amp ", text, re.M | re.I):
        return "schematic"
    raise MeasurementError(f"{netlist}: holds no mnmc_amp")


def ngspice(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3000)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    for line in output.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line or "failed" in line.split(":")[0]:
            raise MeasurementError(f"{name}: {line.strip()} (see {log})")
    return output


def echoed(output, name, deck):
    """The value of a line 'name = number' that a deck echoed, exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{deck}: {len(found)} lines '{name} = ...', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{deck}: '{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{deck}: {name} is not finite")
    return value


def deck(settings, title, control, nodeset=None):
    lines = [f"Addaf model bench: {title}", f".include {settings['SIGNOFF_HEADER']}"]

    # Newton from a stored operating point converges in a few steps, where
    # gmin stepping from scratch takes 4 s to 8 s an analysis.
    if nodeset:
        lines += [f".include {nodeset}"]
    lines += [f".include {settings['SIGNOFF_NETLIST']}",
              f".include {ROOT}/spice/addaf.spice",
              f".include {ROOT}/benches/include/harness.inc",
              ".control", "set num_threads=1", "let supply = @vsup[dc]"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def pins(band, code):
    level = "0" if band == 20 else "supply"
    lines = [f"let level = {level}",
             "alter vrange dc = $&level",
             "alter @vrange[pwl] = [ 0 $&level 1 $&level ]"]
    for bit in range(4):
        lines += [f"let level = supply*{(code >> bit) & 1}", f"alter vtrim{bit} dc = $&level"]
    return lines


# ----------------------------------------------------------------------------
# Replica RC and the logic's code
# ----------------------------------------------------------------------------
def replica_ratio(folder, settings, temperature, name):
    text = (f"Addaf model bench: replica RC\n.include {settings['SIGNOFF_HEADER']}\n"
            f".temp {temperature}\n{REPLICA_RESISTOR}\nvrrep rrep 0 dc 0.1\n"
            f"{REPLICA_CAPACITOR}\nvcrep crep 0 dc 0 ac 1\n"
            ".control\nset num_threads=1\nop\nlet resistance = 0.1/abs(i(vrrep))\n"
            "ac lin 1 1meg 1meg\nlet capacitance = abs(imag(i(vcrep)))/(2*pi*1e6)\n"
            "let product = op1.resistance*capacitance\n"
            "echo \"replica_s = $&product\"\n.endc\n.end\n")
    output = ngspice(folder, name, text)
    return echoed(output, "replica_s", name) / REPLICA_NOMINAL_S


def logic_code(folder, ratio):
    """The code that rc_calibration picks with the replica at this RC ratio."""
    command = ["bash", os.path.join(ROOT, "scripts", "run_calibration.sh"), "pick", f"{ratio:.6f}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, SIGNOFF_DIR=folder))
    if result.returncode != 0:
        raise MeasurementError(f"calibration pick at {ratio:.4f} failed: {result.stderr.strip()[-300:]}")
    found = re.findall(r"^code = (\d+)\s*$", result.stdout, re.M)
    if len(found) != 1:
        raise MeasurementError(f"calibration pick at {ratio:.4f} printed no single code")
    return int(found[0])


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------
def printed_nodes(path):
    nodes = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and not re.search(r"[#(]", parts[0]):
                nodes[parts[0]] = parts[2]
    return nodes


def store_operating_point(folder, settings):
    """Operating point at code 7 in the 20 MHz range, the filter's part of every nodeset."""
    control = ["op", "set width=400", "print all > op_nodes.txt"]
    ngspice(folder, "operating_point", deck(settings, "operating point", control))
    nodes = {name: value for name, value in printed_nodes(os.path.join(folder, "op_nodes.txt")).items()
             if not re.search(r"xdrv|on_|off_|trim|range", name)}
    if len(nodes) < 100:
        raise MeasurementError("operating point gave fewer than 100 nodes")
    return nodes


def driver_states(folder, settings, states):
    """Node voltages of range_trim_driver alone at each range and code.

    The driver swings rail to rail with the code, and Newton fails on its
    gate chains from the levels of another code, so every nodeset takes
    the driver's own levels from this run.
    """
    if not states:
        return {}
    inputs = ["vsup vdd 0 dc {vdd}",
              "vrange range_drv 0 dc 0", "rrange range_drv range_sel 100"]
    inputs += [f"vtrim{bit} trim{bit}_drv 0 dc 0\nrtrim{bit} trim{bit}_drv trim{bit} 100" for bit in range(4)]
    outputs = " ".join(f"{kind}_{group}" for kind in ("on", "off") for group in ("a0", "a1", "a2", "a3", "bb",
                                                                               "b0", "b1", "b2", "b3"))
    control = ["set num_threads=1", "let supply = @vsup[dc]", "set width=400"]
    for band, code in sorted(states):
        control += pins(band, code)
        control += ["op", f"print all > driver_r{band}_c{code:02d}.txt", "destroy all"]
    text = (f"Addaf model bench: driver levels\n.include {settings['SIGNOFF_HEADER']}\n"
            f".include {settings['SIGNOFF_NETLIST']}\n.include {ROOT}/spice/range_trim_driver.spice\n" +
            "\n".join(inputs) +
            f"\nxdrv vdd 0 range_sel trim0 trim1 trim2 trim3 {outputs} range_trim_driver\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    ngspice(folder, "driver", text)
    levels = {}
    for band, code in states:
        nodes = printed_nodes(os.path.join(folder, f"driver_r{band}_c{code:02d}.txt"))
        levels[(band, code)] = {(f"xdut.{name}" if name.startswith(("xdrv.", "on_", "off_")) else name): value
                                for name, value in nodes.items() if name != "vdd"}
    return levels


def state_deck(folder, settings, filter_nodes, driver, band, code, title, control):
    """A deck at one range and code, with the nodeset of that state."""
    path = os.path.join(folder, f"nodeset_r{band}_c{code:02d}.inc")
    with open(path, "w") as handle:
        for name, value in {**filter_nodes, **driver}.items():
            handle.write(f".nodeset v({name})={value}\n")
    return deck(settings, title, pins(band, code) + control, nodeset=path)


def cutoff_runs(folder, settings, filter_nodes, codes):
    """-3 dB frequencies at the given codes of each range, by range and code."""
    cutoffs = {}
    levels = driver_states(folder, settings, [(band, code) for band in RANGES for code in codes[band]])
    for band in RANGES:
        target = TARGET[band]
        for code in sorted(codes[band]):
            name = f"cutoff_r{band}_c{code:02d}"
            control = [f"ac dec 100 {target / 20:.6g} {target * 2.5:.6g}",
                       "let gd = db(v(outp) - v(outn))", "let gcut = gd[0] - 3",
                       "meas ac fcut when gd = gcut fall=1", f"echo \"fcut = $&fcut\""]
            text = state_deck(folder, settings, filter_nodes, levels[(band, code)], band, code, "cutoff", control)
            output = ngspice(folder, name, text)
            cutoffs[(band, code)] = echoed(output, "fcut", name)
    return cutoffs


def swept_codes(folder, settings, filter_nodes, start, extra):
    """The code of each range whose cutoff lies nearest its target, and every cutoff run.

    The cutoff falls as the code rises, so the nearest code is known once the
    codes run bracket the target. The sweep starts at the logic's code and
    its neighbours and widens by one code a round.
    """
    wanted = {band: {code for code in (start - 1, start, start + 1, *extra) if 0 <= code <= 15} for band in RANGES}
    cutoffs = {}
    for _ in range(16):
        missing = {band: {code for code in wanted[band] if (band, code) not in cutoffs} for band in RANGES}
        cutoffs.update(cutoff_runs(folder, settings, filter_nodes, missing))
        picks, done = {}, True
        for band in RANGES:
            evaluated = sorted(code for (other, code) in cutoffs if other == band)
            nearest = min(evaluated, key=lambda code: abs(cutoffs[(band, code)] / TARGET[band] - 1))
            picks[band] = nearest
            low, high = evaluated[0], evaluated[-1]
            if nearest == low and low > 0 and cutoffs[(band, low)] < TARGET[band]:
                wanted[band].add(low - 1)
                done = False
            if nearest == high and high < 15 and cutoffs[(band, high)] > TARGET[band]:
                wanted[band].add(high + 1)
                done = False
        if done:
            return picks, cutoffs
    raise MeasurementError("code sweep did not bracket the targets")


def section_runs(folder, settings, filter_nodes):
    """Sections at the fitted codes, noise at code 7, offset and clipping, one deck a state."""
    output = ""
    levels = driver_states(folder, settings, [(band, code) for band in RANGES for code in CODES])
    for band in RANGES:
        for code in CODES:
            control = ["ac dec 40 100k 100meg",
                       "let middle = v(xdut.midp) - v(xdut.midn)", "let output = v(outp) - v(outn)",
                       f"wrdata ac_r{band}_c{code:02d}.dat middle output", "destroy all"]

            # Noise, the output's spectrum and section 1 at the fit point
            if code == 7:
                control += ["noise v(outp,outn) vsigp dec 20 1k 400meg", "setplot noise1",
                            f"wrdata noise_r{band}_output.dat onoise_spectrum", "destroy all",
                            "noise v(xdut.midp,xdut.midn) vsigp dec 20 100k 100meg", "setplot noise1",
                            f"wrdata noise_r{band}_middle.dat onoise_spectrum", "destroy all"]

            # Offset, then the DC sweep for the clipping levels
            if code == 7 and band == 20:
                control += ["op", "let offset = v(outp) - v(outn)", "let common = v(vcm)",
                            "echo \"offset_v = $&offset\"", "echo \"vcm_v = $&common\"", "destroy all"]

                # A slow sine sweeps the transfer out to clipping and back. An
                # operating point of a clipped state fails at slow_cold, a
                # transient from the idle point does not.
                control += ["let amplitude = 0.8*supply",
                            f"alter @vsigp[sin] = [ 0 $&amplitude {CLIP_TONE:g} ]",
                            "let amplitude = -0.8*supply",
                            f"alter @vsign[sin] = [ 0 $&amplitude {CLIP_TONE:g} ]",
                            f"tran 10n {0.75 / CLIP_TONE:g}",
                            "let drive = v(sigp) - v(sign)", "let swing = v(outp) - v(outn)",
                            "wrdata clip.dat drive swing", "destroy all"]
            name = f"sections_r{band}_c{code:02d}"
            text = state_deck(folder, settings, filter_nodes, levels[(band, code)], band, code,
                              "sections, noise and clipping", control)
            output += ngspice(folder, name, text)
    return output


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def fit(folder, output, settings):
    values = {"corner": settings["SIGNOFF_CORNER"], "netlist": netlist_kind(settings["SIGNOFF_NETLIST"]),
              "vcm_v": echoed(output, "vcm_v", "sections")}
    gains = {}
    for band in RANGES:
        for code in CODES:
            frequency, (middle, total) = read_columns(os.path.join(folder, f"ac_r{band}_c{code:02d}.dat"), 2, True)
            sections = {1: middle, 2: total / middle}
            for section in SECTIONS:
                result = model_fit.fit_section(frequency, sections[section], TARGET[band])
                values[model_fit.section_key(section, band, code, "f0_hz")] = result["f0_hz"]
                values[model_fit.section_key(section, band, code, "q")] = result["q"]
                gains[(band, code, section)] = result["gain"]

    # One DC gain, that of the 20 MHz range at code 7
    gain = gains[(20, 7, 1)] * gains[(20, 7, 2)]
    values["gain"] = gain
    values["offset_v"] = echoed(output, "offset_v", "sections") / gain

    for band in RANGES:
        frequency, (output_density,) = read_columns(os.path.join(folder, f"noise_r{band}_output.dat"), 1)
        output_density = output_density ** 2
        middle = read_columns(os.path.join(folder, f"noise_r{band}_middle.dat"), 1)
        response = {section: (values[model_fit.section_key(section, band, 7, "f0_hz")],
                              values[model_fit.section_key(section, band, 7, "q")],
                              gains[(band, 7, section)]) for section in SECTIONS}
        band_part = (frequency >= NOISE_FIT[0]) & (frequency <= NOISE_FIT[1])
        noise_one, noise_two, floor = model_fit.fitted_noise(
            (middle[0], middle[1][0] ** 2), (frequency[band_part], output_density[band_part]),
            response[1], response[2], FLOOR_FROM * TARGET[band])
        values[f"s1_r{band}_noise_v2hz"] = noise_one
        values[f"s2_r{band}_noise_v2hz"] = noise_two
        values[f"r{band}_floor_v2hz"] = floor

    _, (drive, swing) = read_columns(os.path.join(folder, "clip.dat"), 2)
    values["clip_high_v"], values["clip_low_v"] = model_fit.clip_levels(drive, swing)
    return values


def transistor_noise_uvrms(folder):
    frequency, (density,) = read_columns(os.path.join(folder, "noise_r20_output.dat"), 1)
    return 1e6 * model_fit.integrated_density(frequency, density ** 2, *NOISE_BAND) ** 0.5


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def model_figures(folder, parameters, codes):
    figures = {}
    for band in RANGES:
        samples, step = model_measure.run_model(parameters, "impulse", RANGE_PIN[band], codes[band],
                                                steps=32768, work_folder=folder)
        figures[f"fc{band}_hz"] = model_measure.cutoff_hz(samples, step)
        if band == 20:
            figures["gain"] = model_measure.dc_gain(samples, step)
    samples, step = model_measure.run_model(parameters, "noise", RANGE_PIN[20], 7, steps=262144, seed=1,
                                            work_folder=folder)
    figures["noise_uvrms"] = 1e6 * model_measure.integrated_noise_vrms(samples, step, *NOISE_BAND)
    samples, step = model_measure.run_model(parameters, "dc", RANGE_PIN[20], 7, amplitude=0.0,
                                            work_folder=folder)
    figures["offset_mv"] = 1e3 * model_measure.output_offset_v(samples)
    return figures


def main():
    settings = environment()
    folder = signoff_dir()
    shutil.copy(os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))

    # Codes of the calibration logic on an ideal replica RC, here and at -40 C
    ratio = replica_ratio(folder, settings, settings["SIGNOFF_TEMP"], "replica")
    cold_ratio = replica_ratio(folder, settings, COLD, "replica_cold")
    calibrated = logic_code(folder, ratio)
    cold = logic_code(folder, cold_ratio)

    # Transistors
    filter_nodes = store_operating_point(folder, settings)
    swept, cutoffs = swept_codes(folder, settings, filter_nodes, calibrated, (cold,))
    output = section_runs(folder, settings, filter_nodes)
    values = fit(folder, output, settings)
    parameters = os.path.join(folder, f"addaf_model_{settings['SIGNOFF_CORNER']}.params")
    model_fit.write_parameters(parameters, values)

    # Model at the swept codes
    model = model_figures(folder, parameters, swept)

    print(f"extracted = {1 if values['netlist'] == 'extracted' else 0}")
    print(f"replica_ratio = {ratio:.5f}")
    print(f"replica_ratio_cold = {cold_ratio:.5f}")
    print(f"ideal_replica_code = {calibrated}")
    print(f"ideal_replica_cold_code = {cold}")
    for band in RANGES:
        transistor = cutoffs[(band, swept[band])]
        print(f"code{band} = {swept[band]}")
        print(f"transistor_fc{band}_mhz = {transistor / 1e6:.5f}")
        print(f"model_fc{band}_mhz = {model[f'fc{band}_hz'] / 1e6:.5f}")
        print(f"fc{band}_err_pct = {100 * (model[f'fc{band}_hz'] / transistor - 1):.4f}")
        print(f"fc{band}_ideal_replica_err_pct = {100 * (cutoffs[(band, calibrated)] / TARGET[band] - 1):.4f}")
        print(f"fc{band}_ideal_replica_cold_err_pct = {100 * (cutoffs[(band, cold)] / TARGET[band] - 1):.4f}")
    print(f"noise_uvrms = {transistor_noise_uvrms(folder):.3f}")
    print(f"model_noise_uvrms = {model['noise_uvrms']:.3f}")
    print(f"offset_mv = {1e3 * echoed(output, 'offset_v', 'sections'):.4f}")
    print(f"model_offset_mv = {model['offset_mv']:.4f}")
    print(f"gain_db = {20 * math.log10(abs(values['gain'])):.4f}")
    print(f"model_gain_db = {20 * math.log10(abs(model['gain'])):.4f}")
    print(f"clip_high_v = {values['clip_high_v']:.4f}")
    print(f"clip_low_v = {values['clip_low_v']:.4f}")


if __name__ == "__main__":
    run(main, "model_bench")
