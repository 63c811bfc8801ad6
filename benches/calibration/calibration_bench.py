#!/usr/bin/env python3
# ============================================================================
# calibration_bench.py  Calibration search co-simulated on the transistor sensor
# ============================================================================
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

from model_bench import (COLD, TARGET, cutoff_runs, echoed, environment, ngspice,
                         store_operating_point)
from model_fit import RANGES
from waveform import MeasurementError, run, signoff_dir

HOT             = 125
CLOCK_S         = 20e-9
FIRST_EDGE_S    = 10.05e-9
RESET_RELEASE_S = 45e-9
BRIDGE_DELAY_S  = 10e-12
BRIDGE_EDGE_S   = 50e-12
SEARCH_LIMIT_S  = 12.5e-6
# The logic uses the comparator's decision of the edge 99 clocks after the
# release. The comparator holds the input of its aperture before that edge,
# 3.6 ns at tt (benches/comparator_offset.sp), so the ramp is sampled then.
APERTURE_S      = 3.6e-9
SAMPLE_S        = 99 * CLOCK_S - APERTURE_S
RELEASE_EDGE    = 10
ROUNDING_MARGIN = 0.04
PROBE_F         = 50e-15
SPAN            = 1.4
LOGIC           = "rc_calibration_cosim"



# ----------------------------------------------------------------------------
# Decks around rc_sensor
# ----------------------------------------------------------------------------
def at_temperature(folder, settings, temperature):
    """Settings whose header runs at another temperature, same corner otherwise."""
    if float(temperature) == float(settings["SIGNOFF_TEMP"]):
        return settings
    path = os.path.join(folder, f"header_{temperature}c.spice")
    with open(settings["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text + f".temp {temperature}\n")
    return dict(settings, SIGNOFF_HEADER=path, SIGNOFF_TEMP=str(temperature))


def sensor_deck(settings, title, body, control, clocked=True):
    half = float(settings["SIGNOFF_VDD"]) / 2
    clock = (f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE_S - 50e-12:.6g} 100p 100p 9.9n {CLOCK_S:.6g})" if clocked
             else "vclk clk 0 dc 0")
    lines = [f"Addaf calibration bench: {title}",
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {settings['SIGNOFF_NETLIST']}",
             f".include {ROOT}/spice/rc_sensor.spice",
             "vsup vdd 0 dc {vdd}",
             clock,
             "xsens vdd 0 clk rc_reset trial0 trial1 trial2 trial3 rc_fast rc_sensor"]

    # XSPICE lowers trtol from 7 to 1 once an A device is present, which
    # multiplies the time points of a search; 7 is what every analog bench uses.
    control = ["set num_threads=1", "set xtrtol=7", f"let half = {half:.6g}"] + control
    return "\n".join(lines + body + [".control"] + control + [".endc", ".end"]) + "\n"


def compile_logic(folder):
    target = os.path.join(folder, f"{LOGIC}.vvp")
    sources = [os.path.join(ROOT, "benches", "calibration", f"{LOGIC}.sv"),
               os.path.join(ROOT, "rtl", "rc_calibration.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", LOGIC, "-o", target, *sources],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()[-400:]}")
    return target


def in_pairs(calls):
    """Results of the calls, two ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(call, *arguments) for call, *arguments in calls]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Search co-simulated with the logic
# ----------------------------------------------------------------------------
def cosimulation(folder, settings, logic, name, ramp_cap=0.0):
    """The code that rc_calibration settles on, and the time from reset release to cal_done."""
    inputs = "clk rst_n cal_req cal_apply rc_fast"
    outputs = "rc_reset trial3 trial2 trial1 trial0 cal_busy cal_done trim3 trim2 trim1 trim0"
    digital = lambda names: " ".join(f"d_{net}" for net in names.split())
    body = [f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE_S - 50e-12:.6g} 0 {RESET_RELEASE_S + 50e-12:.6g} {{vdd}})",
            "vrequest cal_req 0 dc 0",
            "vapply cal_apply 0 dc {vdd}",
            f"ain [{inputs}] [{digital(inputs)}] to_logic",
            f"alogic [{digital(inputs)}] [{digital(outputs)}] logic",
            f"aout [{digital(outputs)}] [{outputs}] to_level",
            f".model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
            f"rise_delay={BRIDGE_DELAY_S:g} fall_delay={BRIDGE_DELAY_S:g}",
            f".model to_level dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE_S:g} t_fall={BRIDGE_EDGE_S:g}",
            f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{os.path.basename(logic)}\"]"]
    if ramp_cap:
        body += [f"cround xsens.ramp 0 {ramp_cap:.6g}"]

    # reltol 3e-4 resolves 0.2 mV on the ramp, well inside the 0.66 mV of
    # the 0.04 code that the rounding cases hold, at 70 % of the time.
    body += [".option reltol=3e-4"]

    # Stop on cal_done, then run on two clocks so that trim is loaded. A
    # search that has not ended by the limit leaves cal_done low and fails.
    bits = lambda net: " + ".join(f"{1 << bit}*(v({net}{bit})[last] gt half)" for bit in range(4))
    control = ["save v(cal_done) v(trial0) v(trial1) v(trial2) v(trial3) v(trim0) v(trim1) v(trim2) v(trim3)",
               f"stop when v(cal_done) > {float(settings['SIGNOFF_VDD']) / 2:.6g}",
               f"tran 1n {SEARCH_LIMIT_S:.6g}",
               "let last = length(time) - 1",
               "let finished = v(cal_done)[last] gt half",
               "echo \"finished = $&finished\"",
               "if finished",
               "  meas tran done when v(cal_done) = half rise=1",
               f"  let resume_at = done + {2 * CLOCK_S:.6g}",
               "  delete all",
               "  stop when time > $&resume_at",
               "  resume",
               "  let last = length(time) - 1",
               f"  let code = {bits('trial')}",
               f"  let trim = {bits('trim')}",
               f"  let search = done - {RESET_RELEASE_S:.6g}",
               "  echo \"code = $&code\"",
               "  echo \"trim = $&trim\"",
               "  echo \"search_s = $&search\"",
               "end"]
    # ngspice lowercases the model's file name, and a logic that fails to
    # load leaves only a warning, so the run folder holds it and a port
    # count mismatch fails here.
    output = ngspice(folder, name, sensor_deck(settings, "search", body, control))
    for line in output.splitlines():
        if "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line:
            raise MeasurementError(f"{name}: {line.strip()}")
    if echoed(output, "finished", name) != 1:
        raise MeasurementError(f"{name}: cal_done did not rise within {SEARCH_LIMIT_S * 1e6:g} us")
    code, trim = echoed(output, "code", name), echoed(output, "trim", name)
    if trim != code:
        raise MeasurementError(f"{name}: trim {trim:g} was loaded where the search ended on {code:g}")
    return int(code), echoed(output, "search_s", name)


# ----------------------------------------------------------------------------
# Replica crossings with an ideal threshold
# ----------------------------------------------------------------------------
def crossings(folder, settings, name, cases, shifts=(0.0,), clocked=True):
    """Time from the release edge until ramp passes vth plus each shift, per (code, ramp capacitor).

    The comparator stays on the ramp, so its input capacitance lands in the
    fixed part of the replica. Clocked as in the search, its kickback does
    too. Unclocked, it tracks with its sampling switches closed.
    """
    release = FIRST_EDGE_S + RELEASE_EDGE * CLOCK_S
    falling = release + BRIDGE_DELAY_S
    body = [f"vrcreset rc_reset 0 pwl(0 {{vdd}} {falling:.6g} {{vdd}} {falling + BRIDGE_EDGE_S:.6g} 0)",
            *(f"vtrial{bit} trial{bit} 0 dc 0" for bit in range(4)),
            "cprobe xsens.ramp 0 1e-18"]
    # Each run ends a margin after the crossing that the design aims at, 24
    # units at the sample instant, because the clocked comparator makes
    # every nanosecond costly. A run that ends early fails its measure.
    control = ["save v(xsens.ramp) v(xsens.vth)"]
    for index, (code, cap) in enumerate(cases):
        control += [f"alter vtrial{bit} dc = {(code >> bit) & 1}*{settings['SIGNOFF_VDD']}" for bit in range(4)]
        units = 18 + code + cap / 30e-15
        control += [f"alter cprobe = {max(cap, 1e-18):.6g}",
                    f"tran 1n {release + SPAN * SAMPLE_S * units / 24:.6g}"]
        for step, shift in enumerate(shifts):
            label = f"cross_{index}_{step}"
            control += [f"let above = v(xsens.ramp) - v(xsens.vth) - ({shift:.6g})",
                        f"meas tran {label} when above = 0 rise=1",
                        f"let {label}_s = {label} - {release:.6g}",
                        f"echo \"{label}_s = $&{label}_s\""]
        control += ["destroy all"]
    output = ngspice(folder, name, sensor_deck(settings, "replica crossings", body, control, clocked))
    return [{shift: echoed(output, f"cross_{index}_{step}_s", name) for step, shift in enumerate(shifts)}
            for index in range(len(cases))]


def ideal_code(times):
    """Fractional code at which the search rounds, from crossing times by code.

    The search keeps code k + 1 when its crossing comes before the sample, so
    the boundary between k and k + 1 sits where t(k + 1) equals the sample
    instant, and the ideal code lies half a code below it.
    """
    codes = sorted(times)
    mean_code = sum(codes) / len(codes)
    mean_time = sum(times[code] for code in codes) / len(codes)
    slope = (sum((code - mean_code) * (times[code] - mean_time) for code in codes) /
             sum((code - mean_code) ** 2 for code in codes))
    intercept = mean_time - slope * mean_code
    return (SAMPLE_S - intercept) / slope - 0.5, slope


# ----------------------------------------------------------------------------
# Rounding cases
# ----------------------------------------------------------------------------
def rounding_cases(folder, settings, logic):
    """Searches with the replica 0.04 code either side of a half-way point.

    A capacitor on the ramp moves the ideal code down by its size in units,
    so the half-way point is the highest one at least 0.04 code below the
    replica's own ideal code.
    """
    # The ideal code comes from an ideal threshold with the comparator
    # clocked as in a search, so its load on the ramp is the search's, and
    # the searches judge its offset and aperture.
    ends = crossings(folder, settings, "rounding_slope", [(0, 0.0), (15, 0.0)])
    times = {0: ends[0][0.0], 15: ends[1][0.0]}
    code, unit_time = ideal_code(times)
    below = min(math.floor(code - ROUNDING_MARGIN - 0.5), 14)
    while below >= 0:
        upper = below + 1
        bare, probed = crossings(folder, settings, f"rounding_c{upper:02d}", [(upper, 0.0), (upper, PROBE_F)])
        per_farad = (probed[0.0] - bare[0.0]) / PROBE_F
        if per_farad <= 0:
            raise MeasurementError(f"rounding_c{upper:02d}: a capacitor on the ramp did not delay the crossing")
        caps = {upper: (SAMPLE_S - ROUNDING_MARGIN * unit_time - bare[0.0]) / per_farad,
                below: (SAMPLE_S + ROUNDING_MARGIN * unit_time - bare[0.0]) / per_farad}
        if min(caps.values()) >= 0:
            break
        below -= 1
    else:
        print(f"note: the replica's ideal code {code:.3f} leaves no half-way point to move it to", file=sys.stderr)
        return code, None, {}

    expected = sorted(caps)
    searches = in_pairs([(cosimulation, folder, settings, logic, f"rounding_to_c{code_here:02d}", caps[code_here])
                         for code_here in expected])
    return code, below + 0.5, {code_here: found for code_here, (found, _) in zip(expected, searches)}


# ----------------------------------------------------------------------------
# Filter cutoff
# ----------------------------------------------------------------------------
def cutoff_errors(folder, settings, code):
    """Cutoff error in percent of each range's target at one code."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))
    filter_nodes = store_operating_point(folder, settings)
    cutoffs = cutoff_runs(folder, settings, filter_nodes, {band: {code} for band in RANGES})
    return {band: 100 * (cutoffs[(band, code)] / TARGET[band] - 1) for band in RANGES}


def rounding_main(settings, folder, logic):
    replica_code, half_way, picked = rounding_cases(folder, settings, logic)
    print(f"replica_code = {replica_code:.4f}")
    if half_way is not None:
        print(f"rounding_half_way = {half_way:.1f}")
    for expected in sorted(picked):
        print(f"rounding_code_expected{expected:02d} = {picked[expected]}")
    print(f"rounding_ok = {int(bool(picked) and all(picked[expected] == expected for expected in picked))}")


def search_rule(times, factor=1.0):
    """The code that the binary search keeps from crossing times by trial code, scaled by factor."""
    result = 0
    for bit in (8, 4, 2, 1):
        if factor * times[result | bit] < SAMPLE_S:
            result |= bit
    return result


def search_main(settings, folder, logic):
    # Search at the corner. At -40 C the code follows from the replica's
    # crossings by the search rule, since a second co-simulation would double
    # the bench and the fault runs that repeat it.
    code, search_s = cosimulation(folder, settings, logic, "search")
    cold = at_temperature(folder, settings, COLD)
    if cold is settings:
        code_cold = code
    else:
        replica = crossings(folder, cold, "replica_cold", [(trial, 0.0) for trial in range(16)], clocked=False)
        code_cold = search_rule({trial: replica[trial][0.0] for trial in range(16)})

    # Filter at the picked code, and at 125 C with the cold code held
    errors = cutoff_errors(folder, settings, code)
    hot = at_temperature(folder, settings, HOT)
    if hot is settings and code_cold == code:
        drift = errors
    else:
        drift = cutoff_errors(os.path.join(folder, "hot"), hot, code_cold)

    print(f"code = {code}")
    print(f"search_us = {search_s * 1e6:.4f}")
    print(f"code_cold = {code_cold}")
    for band in RANGES:
        print(f"fc{band}_calibrated_err_pct = {errors[band]:.4f}")
        print(f"fc{band}_drift_err_pct = {drift[band]:.4f}")


def main():
    modes = {"search": search_main, "rounding": rounding_main}
    mode = sys.argv[1] if len(sys.argv) > 1 else "search"
    if mode not in modes:
        raise MeasurementError(f"unknown mode {mode}, expected one of {', '.join(modes)}")
    settings = environment()
    folder = signoff_dir()
    settings["SIGNOFF_VDD"] = os.environ.get("SIGNOFF_VDD", "")
    if not settings["SIGNOFF_VDD"]:
        raise MeasurementError("environment lacks SIGNOFF_VDD")
    shutil.copy(os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))
    modes[mode](settings, folder, compile_logic(folder))


if __name__ == "__main__":
    run(main, "calibration_bench")
