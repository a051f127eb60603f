"""Block runs at the ports of the sign-off cells, and the regulator steps on both views."""

import numpy as np

from . import spice

# The operating point comes from Newton, gmin or source stepping. The transient fallback is cut
# to 10 ns, which leaves the bias in its zero state, so each deck's bias guard catches a point
# that needs it.
FALLBACK = "optran 1 1 1 1n 10n 0"


def starting_values(range_at_start):
    """The testbenches' own starting values for the whole regulator, instance xldo."""
    return [f".param range_at_start={range_at_start} supply_at_start={{vdd}}",
            f".include {spice.ROOT / 'bench' / 'start.spice'}",
            ".nodeset v(vout)=1.2 v(xldo.gate)={vdd-1.1}"]


def core_copy(name, range_level, fb, vout, gate):
    """Lines of one bias and core pair, with the gate taken through an ammeter named v<name>."""
    return [
        f"xbias_{name} vin 0 nbias_{name} pbias_{name} ready_{name} ldo_bias",
        f"xcore_{name} vin 0 vref {fb} {vout} gate_{name} nbias_{name} pbias_{name} ready_{name} range_{name} ldo_core",
        f"xwiren_{name} nbias_{name} 0 cparasitic c=30f",
        f"xwirep_{name} pbias_{name} vin cparasitic c=30f",
        f"vrange_{name} rangedrive_{name} 0 {range_level}",
        f"rrange_{name} rangedrive_{name} range_{name} 1k",
        f"v{name} gate_{name} {gate} 0",
        f".nodeset v(nbias_{name})=0.61 v(pbias_{name})=0.91",
    ]


def bias_guard(names):
    """Control lines that print each copy's ready and nbias after the operating point."""
    lines = []
    for name in names:
        lines += [f"echo ready_{name}_v = $&v(ready_{name})", f"echo nbias_{name}_v = $&v(nbias_{name})"]
    return lines


def check_bias(text, names, vdd):
    for name in names:
        ready = spice.printed(text, f"ready_{name}_v")
        nbias = spice.printed(text, f"nbias_{name}_v")
        if ready < vdd - 0.2 or not 0.4 < nbias < 0.9:
            raise spice.SimulationError(f"bias of copy {name} not settled: ready {ready:.3f} V, nbias {nbias:.3f} V")


def supplies(vdd):
    return [f"vsupply vin 0 {vdd}", "vreference vref 0 {vref}"]


def divider(runner):
    lines = runner.preamble("divider ratio at the regulated level")
    lines += ["vout vout 0 1.2", "xdivider vout fb 0 ldo_divider",
              ".control", "op", "echo fb_v = $&v(fb)", "echo divider_a = $&i(vout)",
              ".endc"]
    _, text = runner.run("divider", lines)
    fb = spice.printed(text, "fb_v")
    current = -spice.printed(text, "divider_a")
    return {"fb": fb, "vout": 1.2, "current": current}


def pass_device(runner, vdd, vout=1.2):
    """Drain current of the pass device against its gate, at the regulated output."""
    lines = runner.preamble("pass device curve")
    lines += [f"vsupply vin 0 {vdd}", "vgate gate 0 0", f"vout vout 0 {vout}", "xpass vin gate vout ldo_pass",
              ".control", "save i(vout) v(gate)", f"dc vgate {vdd - 1.3:.4f} {vdd:.4f} 5m", "write pass.raw i(vout) v(gate)",
              ".endc"]
    result, _ = runner.run("pass", lines, raws=["pass.raw"])
    raw = result["pass.raw"]
    gate = raw["v(gate)"].real
    return {"vsg": vdd - gate, "vsd": np.full_like(gate, vdd - vout), "current": raw["i(vout)"].real}


def pass_capacitance(runner, vdd, gates, vout=1.2, frequency=1e6):
    """Gate-to-vin and gate-to-vout capacitance of the pass device at each gate voltage."""
    found = []
    for index, gate in enumerate(gates):
        lines = runner.preamble("pass device capacitance")
        lines += [f"vsupply vin 0 {vdd}", f"vgate gate 0 {gate:.6f} ac 1", f"vout vout 0 {vout}",
                  "xpass vin gate vout ldo_pass",
                  ".control", f"ac lin 1 {frequency} {frequency}", "write passac.raw i(vgate) i(vout)", ".endc"]
        result, _ = runner.run(f"pass_ac{index}", lines, raws=["passac.raw"])
        raw = result["passac.raw"]
        omega = 2 * np.pi * frequency
        total = -raw["i(vgate)"][0].imag / omega
        drain = raw["i(vout)"][0].imag / omega
        found.append((total - drain, drain))
    return found


# POWER-UP
# With the gate held, Newton and stepping find no point for the core, so these decks power up in
# their own transient, in the chip's order: supply, reference and range over one ramp, then vout
# and fb, and the held gate last, from vin down to its value once the bias is ready. Each entry
# is (ramp, length, largest step), and the slower one is tried second.
POWER_UPS = ((20e-6, 120e-6, 50e-9), (40e-6, 200e-6, 20e-9))


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.4e} {value}" for moment, value in points) + ")"


def powered_copy(name, vdd, range_level, fb_points, gate_points, vout, ramp, length):
    """Sources and one bias and core pair, powered up in order and then following the points.

    fb_points and gate_points are (time, value) from the end of the power-up at length.
    """
    def after(points):
        return [(length + moment, f"{value:.6f}") for moment, value in points]

    fb_start = fb_points[0][1]
    gate_start = gate_points[0][1]
    lines = [
        f"vsupply vin 0 {pwl([(0, 0), (ramp, vdd)])}",
        f"vreference vref 0 {pwl([(0, 0), (ramp, '{vref}')])}",
        f"vfb fb 0 {pwl([(0, 0), (ramp, 0), (2 * ramp, f'{fb_start:.6f}')] + after(fb_points))}",
        f"vout out 0 {pwl([(0, 0), (ramp, 0), (2 * ramp, vout)])}",
        f"vgatehold gatehold 0 {pwl([(0, 0), (ramp, vdd), (3 * ramp, vdd), (4 * ramp, f'{gate_start:.6f}')] + after(gate_points))}",
    ]
    lines += core_copy(name, 0, "fb", "out", "gatehold")
    lines = [line for line in lines if not line.startswith((f"vrange_{name} ", ".nodeset"))]
    lines.append(f"vrange_{name} rangedrive_{name} 0 {pwl([(0, 0), (ramp, range_level)])}")
    return lines


def settled_guard(names, moment):
    """Control lines that print each copy's ready and nbias at moment of a transient."""
    lines = []
    for name in names:
        for node in ("ready", "nbias"):
            lines += [f"meas tran {node}_{name}_at find v({node}_{name}) at={moment:.4e}",
                      f"echo {node}_{name}_v = $&{node}_{name}_at"]
    return lines


def powered_variants(name, body, saves, control, end, step):
    """One deck for each power-up, with the schedule end after it, fastest first.

    body(ramp, length) gives the circuit, control(length) the lines after the transient, which
    write the raw file before any measure adds its vectors. The deck prints schedule_start_s, the
    time at which the schedule's zero lies.
    """
    variants = []
    for ramp, length, largest in POWER_UPS:
        lines = [*body(ramp, length), ".control",
                 f"save {saves} v(ready_{name}) v(nbias_{name})",
                 f"tran {step:.4e} {length + end:.4e} {length - 2e-6:.4e} {min(largest, step * 2.5):.4e}",
                 *control(length), *settled_guard([name], length - 1e-6),
                 f"echo schedule_start_s = {length:.4e}", ".endc"]
        variants.append(lines)
    return variants


# fb offsets against time, from the balance where the operating point is found, and whether the
# gate is at its second level. fb first drops well below the balance for 60 us, because the
# low-range amplifier recovers over 30 us or more (ss_cold) once its pull-up has fired, as it
# does during the power-up. It then passes the balance at 1 mV/us, slow against the amplifier's
# internal poles, so each rise reads as a DC sweep. The second rise, at the full-load gate
# voltage, gives the amplifier's DC gain through the shift of its balance.
AMPLIFIER_SCHEDULE = ((0.0, 0.0, 0), (5e-6, -0.1, 0), (65e-6, -0.1, 0), (75e-6, -0.02, 0), (115e-6, 0.02, 0),
                      (125e-6, 0.1, 0), (130e-6, 0.1, 0), (135e-6, -0.1, 1), (165e-6, -0.1, 1),
                      (175e-6, -0.02, 1), (215e-6, 0.02, 1))
FIRST_RISE = (65e-6, 125e-6)
SOURCE_HOLD = (126e-6, 130e-6)
SINK_HOLD = (160e-6, 165e-6)
SECOND_RISE = (165e-6, 215e-6)


def amplifier(runner, vdd, vcore, gates, vref):
    """Gate current of the core against fb in each range, at two gate voltages (gates[label])."""
    found = {}
    for label, level in (("low", 0), ("high", vcore)):
        light, full = gates[label]
        fb = [(moment, vref + offset) for moment, offset, _ in AMPLIFIER_SCHEDULE]
        held = [(moment, full if second else light) for moment, _, second in AMPLIFIER_SCHEDULE]

        def body(ramp, length, label=label, level=level, fb=fb, held=held):
            return [*runner.preamble(f"error amplifier at the core's ports, {label} range"),
                    *powered_copy(label, vdd, level, fb, held, 1.2, ramp, length)]

        def control(length, label=label):
            return [f"write amplifier_{label}.raw i(v{label}) v(fb)",
                    f"meas tran load_at find i(vout) at={length - 1e-6:.4e}", "echo load_a = $&load_at"]

        variants = powered_variants(label, body, f"i(v{label}) v(fb) i(vout)", control,
                                    AMPLIFIER_SCHEDULE[-1][0], 20e-9)
        raws, text = runner.run_with_fallbacks(f"amplifier_{label}", variants, raws=[f"amplifier_{label}.raw"],
                                               check=lambda text, label=label: check_bias(text, [label], vdd))
        raw = raws[f"amplifier_{label}.raw"]
        time = raw["time"].real - spice.printed(text, "schedule_start_s")
        current = raw[f"i(v{label})"].real
        voltage = raw["v(fb)"].real

        def during(span):
            return (time >= span[0]) & (time <= span[1])

        found[label] = {
            "sink": -float(np.mean(current[during(SINK_HOLD)])),
            "source": float(np.mean(current[during(SOURCE_HOLD)])),
            "fb": voltage[during(FIRST_RISE)], "current": current[during(FIRST_RISE)],
            "fb_full": voltage[during(SECOND_RISE)], "current_full": current[during(SECOND_RISE)],
            "gates": (light, full), "load": -spice.printed(text, "load_a"),
        }
    found["bleed"] = found["high"]["load"] - found["low"]["load"]
    return found


# REST POINT
# The high-range core at rest (gate held at the light-load level, fb at the balance) is powered
# up once, and its node voltages seed Newton in the Miller and damper decks. Newton from the few
# starting values of core_copy finds a second point at ss_cold, with the amplifier off its balance.
SOURCE_NODES = {"vin", "fb", "out", "vout", "gatehold", "vref"}


def rest_point(runner, vdd, vcore, gate, fb):
    """Node voltages of the powered-up high-range copy at rest, keyed by node name."""
    def body(ramp, length):
        return [*runner.preamble("high-range core at rest, gate held"),
                *powered_copy("high", vdd, vcore, [(0, fb)], [(0, gate)], 1.2, ramp, length)]

    def control(length):
        return ["write rest.raw all", f"meas tran rest_at find i(vhigh) at={length - 1e-6:.4e}",
                "echo rest_a = $&rest_at"]

    variants = powered_variants("high", body, "all", control, 0.0, 20e-9)
    result, _ = runner.run_with_fallbacks("rest", variants, raws=["rest.raw"], check=at_rest("rest", "high", vdd))
    raw = result["rest.raw"]
    voltages = {}
    for key, values in raw.items():
        node = key[2:-1] if key.lower().startswith("v(") else key
        if key == "time" or "#" in node or key.lower().startswith("i(") or node.lower() in SOURCE_NODES:
            continue
        voltages[node] = float(values.real[-1])
    if not voltages:
        raise spice.SimulationError("rest: no node voltages were written")
    return voltages


def nodeset(voltages, name, per_line=8):
    """.nodeset lines of the rest point for a copy called name in place of high."""
    pairs = []
    for node, value in sorted(voltages.items()):
        head, dot, tail = node.partition(".")
        if head.endswith("_high"):
            head = head[:-len("high")] + name
        pairs.append(f"v({head}{dot}{tail})={value:.6f}")
    return [".nodeset " + " ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]


def at_rest(deck, name, vdd):
    """A check that the copy's bias is up and its gate current is the small balance current."""
    def check(text):
        check_bias(text, [name], vdd)
        if abs(spice.printed(text, "rest_a")) > 2e-6:
            raise spice.SimulationError(f"{deck}: the amplifier is off its balance at rest")
    return check


def seeded_copy(name, vcore, fb, vout, seeds):
    """core_copy at the high range, started from the rest point's node voltages."""
    lines = [line for line in core_copy(name, vcore, fb, vout, "gatehold") if not line.startswith(".nodeset")]
    return lines + nodeset(seeds, name)


def miller(runner, vdd, vcore, gate, fb, seeds, frequency=1e4):
    """Current from vout into the held gate at a low frequency, where Cc carries it."""
    lines = runner.preamble("Miller capacitance at the core's ports")
    lines += supplies(vdd)
    lines += [f"vfb fb 0 {fb:.6f}", "vout vout 0 1.2 ac 1", f"vgatehold gatehold 0 {gate:.6f}"]
    lines += seeded_copy("high", vcore, "fb", "vout", seeds)
    lines += [".control", FALLBACK, "op", *bias_guard(["high"]), "echo rest_a = $&i(vhigh)",
              f"ac lin 1 {frequency} {frequency}", "write miller.raw i(vhigh)", ".endc"]
    result, text = runner.run("miller", lines, raws=["miller.raw"])
    at_rest("miller", "high", vdd)(text)
    return result["miller.raw"]["i(vhigh)"][0], frequency


def ramp(start, slope, depth, hold):
    """PWL points of a vout ramp from 1.2 V by depth at slope (V/s), held afterwards."""
    duration = abs(depth / slope)
    return [(0.0, 1.2), (start, 1.2), (start + duration, 1.2 + depth), (start + duration + hold, 1.2 + depth)]


DAMPER_START = 20e-9
DAMPER_STOP = 320e-9


# An excursion that turns back as the regulator's own does after a 100 ns load edge, so the fit
# also sees each pulse end: (time after the start, move from 1.2 V in the path's direction).
DAMPER_RETURN = ((20e-9, 0.055), (90e-9, 0.11), (140e-9, 0.02), (190e-9, -0.07))


def damper_waveforms():
    """Falling and rising vout ramps of 150 mV at 10 and 3 mV/ns, and a return excursion each way."""
    shapes = {}
    for path, sign in (("under", -1), ("over", 1)):
        for label, slope in (("fast", 10e6), ("slow", 3e6)):
            shapes[f"{path}_{label}"] = ramp(DAMPER_START, slope, sign * 0.15, DAMPER_STOP)
        shapes[f"{path}_return"] = ([(0.0, 1.2), (DAMPER_START, 1.2)]
                                    + [(DAMPER_START + moment, 1.2 + sign * move) for moment, move in DAMPER_RETURN]
                                    + [(DAMPER_START + DAMPER_STOP, 1.2 + sign * DAMPER_RETURN[-1][1])])
    return shapes


def damper(runner, vdd, vcore, gate, fb, seeds):
    """Gate current of the high-range core with the gate held and vout driven by each ramp.

    gate and fb map each path ("under", "over") to its held gate and its balance, so each path
    is run at the load of the edge it answers.

    Newton starts from the rest point. Every point is caught by the bias guard and by the gate
    current at rest, which must be the small balance current with fb at the balance.
    """
    time = None
    currents = {}
    shapes = damper_waveforms()
    for name, points in shapes.items():
        ramp_points = " ".join(f"{moment:.4e} {value:.6f}" for moment, value in points)
        lines = runner.preamble(f"damper alone at the core's ports, gate held, {name}")
        lines += supplies(vdd)
        path = name.split("_")[0]
        lines += [f"vfb fb 0 {fb[path]:.6f}", f"vgatehold gatehold 0 {gate[path]:.6f}", f"vout out 0 pwl({ramp_points})"]
        lines += seeded_copy(name, vcore, "fb", "out", seeds)
        tran = f"tran 0.05n {DAMPER_STOP:.4e} 0 0.05n"
        write = f"write damper_{name}.raw i(v{name})"
        lines += [".control", FALLBACK, "op", *bias_guard([name]), f"echo rest_a = $&i(v{name})", f"save i(v{name})",
                  tran, write, ".endc"]
        result, text = runner.run(f"damper_{name}", lines, raws=[f"damper_{name}.raw"])
        at_rest(f"damper_{name}", name, vdd)(text)
        raw = result[f"damper_{name}.raw"]
        step_time = raw["time"].real
        grid = np.arange(0, DAMPER_STOP, 0.05e-9) if time is None else time
        time = grid
        currents[name] = np.interp(grid, step_time, raw[f"i(v{name})"].real)
    return time, currents, shapes


# REGULATOR STEP

STEP_PROFILE = "pwl(0 0.2 10u 0.2 10.1u 20 14u 20 14.1u 0.2)"
STEP_EDGES = (10e-6, 14e-6)
STEP_WINDOW = (9e-6, 16e-6)
# The time steps of the step_high testbench, so the transistor figure is that bench's own
STEP_TRAN = f"tran 1n {STEP_WINDOW[1]:.4e} {STEP_WINDOW[0]:.4e} 20n"


def step_lines(device_lines, title):
    return [
        title,
        *device_lines,
        f".include {spice.ROOT / 'bench' / 'fixture.spice'}",
        "vsupply vin 0 {vdd}",
        "vreference reference 0 {vref}",
        "rreference reference vref 10k",
        "erange range_drive 0 vout 0 {vcore/1.2}",
        "rrange range_drive range 1k",
        f"vprofile profile 0 {STEP_PROFILE}",
        "xload vout 0 profile bench_load",
    ]


def transistor_step(runner):
    lines = step_lines(runner.preamble("")[1:] + spice.top_level(), "high-range step on the transistors")
    lines += ["xldo vin 0 vref range vout bilevel_ldo", *starting_values(1),
              ".control", FALLBACK, "save v(vout) v(profile) v(xldo.fb) v(vref) v(xldo.xregulator.ready) v(vin)",
              STEP_TRAN,
              "meas tran fb_start find v(xldo.fb) at=9.9u", "meas tran vref_start find v(vref) at=9.9u",
              "meas tran ready_start find v(xldo.xregulator.ready) at=9.9u", "meas tran vin_start find v(vin) at=9.9u",
              "let fb_error = abs(fb_start - vref_start)", "echo fb_error_v = $&fb_error",
              "let ready_margin = ready_start - vin_start + 0.2", "echo ready_margin_v = $&ready_margin",
              "write transistor_step.raw v(vout) v(profile)", ".endc"]
    result, text = runner.run("transistor_step", lines, raws=["transistor_step.raw"])
    if spice.printed(text, "fb_error_v") > 5e-3 or spice.printed(text, "ready_margin_v") < 0:
        raise spice.SimulationError("transistor step: fb is off the reference or the bias is not ready before the edge")
    return result["transistor_step.raw"]


def model_lines(parameters):
    body = " ".join(f"{name}={value:.8g}" for name, value in sorted(parameters.items()))
    return ["nldo vin 0 vref range vout ldo_model", f".model ldo_model bilevel_ldo {body}"]


def model_step(runner, parameters):
    lines = step_lines([f".include {runner.header}"] + model_lines(parameters), "high-range step on the model")
    lines += [".control", "save v(vout) v(profile)", STEP_TRAN,
              "write model_step.raw v(vout) v(profile)", ".endc"]
    result, _ = runner.run("model_step", lines, raws=["model_step.raw"])
    return result["model_step.raw"]


def model_levels(runner, parameters, loads):
    """Settled model output at each (range level, load current) pair."""
    levels = []
    for index, (range_level, load) in enumerate(loads):
        lines = [f"model output at {load} A", f".include {runner.header}", *model_lines(parameters),
                 "vsupply vin 0 {vdd}", "vreference reference 0 {vref}", "rreference reference vref 10k",
                 f"vrange range 0 {range_level}", f"iload vout 0 {load}",
                 ".control", "op", "echo vout_level = $&v(vout)", ".endc"]
        _, text = runner.run(f"model_level{index}", lines)
        levels.append(spice.printed(text, "vout_level"))
    return levels
