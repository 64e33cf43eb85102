#!/usr/bin/env python3
"""Each amplifier device's share of d, the N-to-P offset difference, by stepping its gate."""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_figures as tf  # noqa: E402
import trim_mismatch as tm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "build", "drawn", "interpolating_amp.spice")
MARK = "mb:"
STEP_MV = 1.0

# the kit's threshold mismatch, mV um over sqrt(W L mult)
KIT_MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": ("n", 8.2), "sky130_fd_pr__pfet_g5v0d10v5": ("p", 12.0)}

# d is the free-steering error at code 32 less the error at code 224
LEVELS = (("low", 0.7), ("high", 2.5))


class Device:
    def __init__(self, name, kind, coefficient, drain, gate, source, width, length, mult):
        self.name, self.kind, self.coefficient = name, kind, coefficient
        self.drain, self.gate, self.source = drain, gate, source
        self.width, self.length, self.mult = width, length, mult
        self.label = name

    @property
    def sigma_mv(self):
        return self.coefficient / np.sqrt(self.width * self.length * self.mult)

    def signature(self):
        return (self.kind, self.gate, frozenset((self.drain, self.source)), round(self.width, 3),
                round(self.length, 3))


def joined_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name] or line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise tf.TrimError(f"{len(starts)} definitions of {name}")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return starts[0], index
    raise tf.TrimError(f"{name} has no .ends")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n)?", text.strip("'{}"))
    if not match:
        raise tf.TrimError(f"not a size: {text!r}")
    value = float(match.group(1))
    return value * {"u": 1.0, "n": 1e-3, None: 1.0}[match.group(2)]


def parse_device(line):
    """A kit MOS device line as a Device, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5] not in KIT_MODELS:
        return None
    kind, coefficient = KIT_MODELS[tokens[5]]
    parameters = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        parameters[key.lower()] = value
    try:
        width, length = number(parameters["w"]), number(parameters["l"])
    except KeyError:
        raise tf.TrimError(f"no W or L: {line!r}") from None
    mult = number(parameters.get("mult", parameters.get("m", "1")))
    if width <= 0 or length <= 0 or mult < 1:
        raise tf.TrimError(f"bad size: {line!r}")
    return Device(tokens[0], kind, coefficient, tokens[1], tokens[2], tokens[3], width, length, mult)


def stepped_netlist(text, cell="interpolating_amp"):
    """The netlist with a 0 V source in series with every working gate of cell, and the devices.
    Dummies (gate, drain and source on one net) are left alone."""
    lines = joined_lines(text)
    start, end = subckt_span(lines, cell)
    body, devices = [], []
    for line in lines[start + 1:end]:
        device = parse_device(line)
        if device is None or device.gate == device.drain == device.source:
            body.append(line)
            continue
        node = f"gate_step_{len(devices)}"
        tokens = line.split()
        tokens[2] = node
        body += [" ".join(tokens), f"vgate_step_{len(devices)} {node} {device.gate} 0"]
        devices.append(device)
    if not devices:
        raise tf.TrimError(f"no kit MOS devices in {cell}")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n", devices


def label_devices(devices, schematic_devices):
    """Names each device after the schematic devices that share its kind, nets and size, or failing
    that its kind, gate and length (a finger whose drain net the extraction renamed, or a wide
    device drawn as narrower fingers). Devices that nothing tells apart take their names together."""
    keys = (lambda device: device.signature(),
            lambda device: (device.kind, device.gate, round(device.width, 3), round(device.length, 3)),
            lambda device: (device.kind, device.gate, round(device.length, 3)))
    tables = []
    for key in keys:
        table = {}
        for device in schematic_devices:
            table.setdefault(key(device), []).append(device.name.lstrip("Xx"))
        tables.append(table)
    for device in devices:
        device.label = device.name.lstrip("Xx")
        for key, table in zip(keys, tables):
            names = table.get(key(device))
            if names:
                device.label = "/".join(sorted(names))
                break
    return devices


def deck(env, netlist_path, level, indices, step_mv):
    steps = []
    for index in indices:
        steps += [f"alter v.xamp.vgate_step_{index} dc = {step_mv * 1e-3}", "op",
                  f"let error_uv = (v(out) - {level})*1e6", f'echo "{MARK} error_{index}_uv = $&error_uv"',
                  f"alter v.xamp.vgate_step_{index} dc = 0"]
    return f"""mismatch budget: the follower at {level} V, each gate stepped by {step_mv} mV in turn
.include {env['SIGNOFF_HEADER']}
.include {netlist_path}

vsa vdda 0 {{vdd}}
vsd vddd 0 {{vddd}}
bib vdda ibias i=1u*(temper+273.15)/300.15
iref vdda ibias_trim 30n

* unity follower with free steering, the trim at its reset state
vlevel level 0 {level}
xamp level level level out out trim_p trim_n ibias vbn 0 vdda 0 vdda vdda 0 interpolating_amp
xtrim vddd 0 0 0 0 0 0 trim_p trim_n ibias_trim vbn vdda vddd 0 trim_dac
cout out 0 10f

.option noopiter klu rshunt=1e12 reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save out
op
let error_uv = (v(out) - {level})*1e6
echo "{MARK} error_base_uv = $&error_uv"
{chr(10).join(steps)}
.endc
.end
"""


FAILED_POINT = re.compile(rf"^{MARK} (error_\d+_uv) =\s*$")


def read_points(text, indices):
    """Each index's error change per mV of step, and the indices whose operating point failed (ngspice
    then prints the point with no value). Error lines are let through only beside a failed point."""
    failed = {match.group(1) for match in map(FAILED_POINT.match, text.splitlines()) if match}
    errors = [line for line in text.splitlines() if tm.ERROR_LINE.search(line) and not line.startswith(MARK)]
    if errors and not failed:
        raise tf.TrimError(f"ngspice: {errors[0].strip()}")
    figures = tf.parse_figures("\n".join(line for line in text.splitlines() if not FAILED_POINT.match(line)), MARK)
    if "error_base_uv" in failed:
        raise tf.TrimError("the operating point without a step failed")
    base = tf.need(figures, "error_base_uv")
    points, missing = {}, []
    for index in indices:
        name = f"error_{index}_uv"
        if name in failed:
            missing.append(index)
        else:
            points[index] = (tf.need(figures, name) - base) * 1e-3
    return base * 1e-3, points, missing


def in_order(per_mv, count):
    """Each device's error change per mV of gate step, in device order."""
    if sorted(per_mv) != list(range(count)):
        raise tf.TrimError("a device has no operating point")
    return np.array([per_mv[index] for index in range(count)])


def budget(devices, low, high):
    """Sigmas (mV) of the errors at both ends and of d, their correlation, and each label's
    share of d, largest first."""
    if not (len(devices) == len(low) == len(high)) or not len(devices):
        raise tf.TrimError("devices and sensitivities differ in number")
    sigma = np.array([device.sigma_mv for device in devices])
    parts_low, parts_high = sigma * low, sigma * high
    parts_d = parts_low - parts_high
    sigma_low, sigma_high = np.sqrt(np.sum(parts_low ** 2)), np.sqrt(np.sum(parts_high ** 2))
    if sigma_low == 0 or sigma_high == 0:
        raise tf.TrimError("no device moves the error")
    figures = {"sigma_d_mv": float(np.sqrt(np.sum(parts_d ** 2))), "sigma_low_mv": float(sigma_low),
               "sigma_high_mv": float(sigma_high),
               "correlation": float(np.sum(parts_low * parts_high) / (sigma_low * sigma_high))}
    shares = {}
    for device, part in zip(devices, parts_d):
        shares[device.label] = shares.get(device.label, 0.0) + part ** 2
    ranked = sorted(((name, float(np.sqrt(value))) for name, value in shares.items()), key=lambda item: -item[1])
    return figures, ranked


def figure_name(label):
    return "share_" + re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_") + "_mv"


def table(ranked, devices, low, high):
    rows = ["| Device | sigma(Vth) (mV) | d per mV at its gate, low / high | share of d (mV) |", "|---|---|---|---|"]
    for label, share in ranked:
        mine = [index for index, device in enumerate(devices) if device.label == label]
        sigmas = sorted({round(devices[index].sigma_mv, 2) for index in mine})
        gains = f"{np.mean(low[mine]):+.3f} / {np.mean(high[mine]):+.3f}"
        rows.append(f"| {label} ({len(mine)}) | {', '.join(f'{value:.2f}' for value in sigmas)} | {gains} | {share:.2f} |")
    return "\n".join(rows) + "\n"


def start(folder, name, text):
    path = tm.write(folder, name + ".sp", text)
    out = open(os.path.join(folder, name + ".log"), "w")
    err = open(os.path.join(folder, name + ".err"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=err,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    return path, out, err, process


def finish(path, out, err, process):
    try:
        code = process.wait(timeout=tm.NGSPICE_SECONDS * 4)
    except subprocess.TimeoutExpired:
        process.kill()
        raise tf.TrimError(f"ngspice on {path} ran too long") from None
    out.close()
    err.close()
    with open(out.name) as handle:
        text = handle.read()
    with open(err.name) as handle:
        text += handle.read()
    if code != 0:
        raise tf.TrimError(f"ngspice exited {code}, see {out.name}")
    return text


def main():
    env = tm.environment()
    folder = env["SIGNOFF_DIR"]
    with open(env["SIGNOFF_NETLIST"]) as handle:
        text, devices = stepped_netlist(handle.read())
    with open(SCHEMATIC) as handle:
        _, schematic_devices = stepped_netlist(handle.read())
    label_devices(devices, schematic_devices)
    netlist_path = tm.write(folder, "stepped.spice", text)

    indices = range(len(devices))
    runs = [(name, level, start(folder, f"budget_{name}", deck(env, netlist_path, level, indices, STEP_MV)))
            for name, level in LEVELS]
    results, nominal = {}, {}
    for name, level, process in runs:
        nominal[name], points, missing = read_points(finish(*process), indices)
        per_mv = {index: change / STEP_MV for index, change in points.items()}
        if missing:
            # a point whose operating point failed is stepped the other way in a run of its own
            retry = start(folder, f"budget_{name}_retry", deck(env, netlist_path, level, missing, -STEP_MV))
            _, points, still = read_points(finish(*retry), missing)
            if still:
                raise tf.TrimError(f"no operating point at {level} V for steps {still} in either direction")
            per_mv.update({index: change / -STEP_MV for index, change in points.items()})
        results[name] = in_order(per_mv, len(devices))

    figures, ranked = budget(devices, results["low"], results["high"])
    figures["d_nominal_mv"] = nominal["low"] - nominal["high"]
    tm.write(folder, "budget.md", table(ranked, devices, results["low"], results["high"]))
    figures["devices"] = len(devices)
    for label, share in ranked:
        figures[figure_name(label)] = share
    tf.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except tf.TrimError as error:
        print(f"mismatch_budget: {error}", file=sys.stderr)
        sys.exit(1)
