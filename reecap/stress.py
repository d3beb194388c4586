"""Terminal-pair stress of the bootstrap and input switches, from the stress bench's raw file."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from reecap.bench import crossings
from reecap.raw import RawError, read_raw, vector

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))
GROUND = ("0", "gnd")


class StressError(RuntimeError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits (name -> ports, instances) and top-level instances of a SPICE text.

    An instance is (name, nodes, model), lower case, parameters dropped.
    """
    subckts = {}
    top = []
    current = None
    for line in _logical_lines(text):
        words = line.lower().split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if not head.startswith("x"):
            continue
        fields = [w for w in words[1:] if "=" not in w]
        if not fields:
            raise StressError(f"instance without a model: {line}")
        instance = (head, fields[:-1], fields[-1])
        (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise StressError(f"missing .ends for {current[0]}")
    return subckts, top


def _expand(subckts, model, nodes, prefix, select):
    """MOS devices below one instance, with hierarchical node names, kept where select(model, local) holds."""
    ports, instances = subckts[model]
    if len(ports) != len(nodes):
        raise StressError(f"{prefix}: {len(nodes)} nodes for {len(ports)} ports of {model}")
    mapping = dict(zip(ports, nodes))
    found = []
    for name, inner, child in instances:
        net = [mapping.get(n, f"{prefix}.{n}") for n in inner]
        if child in MOS_MODELS:
            if len(net) != 4:
                raise StressError(f"{prefix}.{name}: MOS with {len(net)} nodes")
            local = dict(zip("dgsb", inner))
            if select(model, local):
                found.append((f"{prefix}.{name}", dict(zip("dgsb", net))))
        elif child in subckts:
            found += _expand(subckts, child, net, f"{prefix}.{name}", select)
    return found


def stressed_devices(netlist_text, bootstrap="bootstrap", dac="cdac_half", gate_port="gate"):
    """Every MOS of each bootstrap instance and every input switch (gate on GATE) of each DAC half."""
    subckts, top = parse_netlist(netlist_text)
    for cell in (bootstrap, dac):
        if cell not in subckts:
            raise StressError(f"subcircuit {cell} not in the netlist")

    def select(model, local):
        return model == bootstrap or (model == dac and local["g"] == gate_port)

    devices = []
    counts = {bootstrap: 0, dac: 0}
    for name, nodes, model in top:
        if model in counts:
            counts[model] += 1
            devices += _expand(subckts, model, nodes, name, select)
    for cell, count in counts.items():
        if count == 0:
            raise StressError(f"no instance of {cell} at the top level")
    return devices


def node_voltage(vectors, node, length):
    if node in GROUND:
        return np.zeros(length)
    return vector(vectors, f"v({node})")


def terminal_stress(vectors, devices):
    """Largest absolute terminal-pair voltage over all devices and times: (volts, device, pair)."""
    if not devices:
        raise StressError("no devices to check")
    length = len(vector(vectors, "time"))
    worst = (-1.0, None, None)
    for name, nodes in devices:
        wave = {k: node_voltage(vectors, n, length) for k, n in nodes.items()}
        for a, b in PAIRS:
            peak = float(np.max(np.abs(wave[a] - wave[b])))
            if peak > worst[0]:
                worst = (peak, name, a + b)
    return worst


def track_windows(time, trk, pd, vdd, least=40e-9):
    """(start, end) of each full track: TRK high at least `least`, PD low all along."""
    starts = crossings(time, trk, vdd / 2, True)
    ends = crossings(time, trk, vdd / 2, False)
    windows = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            continue
        end = later[0]
        inside = (time >= start) & (time <= end)
        if end - start >= least and np.all(pd[inside] < vdd / 2):
            windows.append((float(start), float(end)))
    return windows


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def sampling_edges(time, topsw, windows, vdd):
    """First TOPSW fall after each track window ends."""
    falls = crossings(time, topsw, vdd / 2, False)
    edges = []
    for start, end in windows:
        later = falls[falls > start]
        if len(later) == 0:
            raise StressError(f"no sampling edge after the track at {start * 1e9:.1f} ns")
        edges.append(float(later[0]))
    return edges


def gate_overdrive(time, gate, vin, vdd, windows, edges, settle=10e-9):
    """Least GATE - VIN - 0.85 VDD from `settle` into each track up to its sampling edge."""
    least = np.inf
    for (start, _), edge in zip(windows, edges):
        inside = (time >= start + settle) & (time <= edge)
        if not np.any(inside):
            raise StressError(f"track at {start * 1e9:.1f} ns shorter than its settling allowance")
        least = min(least, float(np.min(gate[inside] - vin[inside] - 0.85 * vdd)))
    return least


def top_error(time, top, vcm, edges, before=0.2e-9):
    """Largest |TOP - VCM| just before the sampling edges, ahead of the switch's own feedthrough."""
    return max(abs(value_at(time, top, e - before) - value_at(time, vcm, e - before)) for e in edges)


def step_tracks(time, vin, edges, least=0.5):
    """Indices of the sampling edges whose input moved by more than `least` volts since the previous one."""
    values = [value_at(time, vin, e) for e in edges]
    return [i for i in range(1, len(edges)) if abs(values[i] - values[i - 1]) > least]


def switch_lead(time, gate, vin, vdd, edges):
    """Least time from each sampling edge to the input gate falling below VIN + VDD/2."""
    least = np.inf
    for edge in edges:
        falls = crossings(time, gate - vin, vdd / 2, False)
        later = falls[falls > edge - 5e-9]
        if len(later) == 0:
            raise StressError(f"input gate does not fall after the edge at {edge * 1e9:.1f} ns")
        least = min(least, float(later[0] - edge))
    return least


def first_after(time, values, level, rising, start):
    """First crossing of level after start, or None."""
    found = crossings(time, values, level, rising)
    found = found[found > start]
    return float(found[0]) if len(found) else None


def switch_gap(time, gate, vin, bottoms, pgs, ngs, vref, vtn, vtp, edges, within=30e-9):
    """Per sampling edge: (input switches off, first reference or ground switch on) in seconds.

    The input switches are off once GATE stands below max(VIN, every bottom plate) plus the
    NMOS threshold; a reference switch is on once its gate is below VREF less the PMOS
    threshold, a ground switch once its gate is above the NMOS threshold. The thresholds are
    the bench's diode-connected replicas at the same corner.
    """
    level = np.maximum(vin, np.max(bottoms, axis=0)) + vtn
    drive = np.concatenate([vref - vtp - pgs, ngs - vtn])
    found = []
    for edge in edges:
        inside = (time >= edge) & (time <= edge + within)
        at_edge = int(np.searchsorted(time, edge))
        if np.any(drive[:, at_edge] > 0):
            raise StressError(f"a reference or ground switch is on at the sampling edge {edge * 1e9:.1f} ns")
        off = first_after(time, gate - level, 0.0, False, edge - 5e-9)
        ons = [first_after(time, row, 0.0, True, edge) for row in drive]
        ons = [t for t in ons if t is not None and t <= edge + within]
        if off is None or not ons or not np.any(inside):
            raise StressError(f"no switch edges within {within * 1e9:.0f} ns of the sampling edge {edge * 1e9:.1f} ns")
        found.append((off, min(ons)))
    return found


def input_dip(time, vin, ideal, edges, ons, after=5e-9):
    """Largest |VIN - its ideal source| from each sampling edge to `after` past its first switch on."""
    worst = 0.0
    for edge, on in zip(edges, ons):
        inside = (time >= edge) & (time <= on + after)
        worst = max(worst, float(np.max(np.abs(vin[inside] - ideal[inside]))))
    return worst


def bit_steps(time, clk, cmpen, vdd):
    """(start, end) of each bit step: from a rising CLK edge to the next, CMPEN high between them."""
    rises = crossings(time, clk, vdd / 2, True)
    steps = []
    for start, end in zip(rises[:-1], rises[1:]):
        if value_at(time, cmpen, (start + end) / 2) > vdd / 2:
            steps.append((float(start), float(end)))
    return steps


def lowest_in(time, signal, start, end):
    inside = (time >= start) & (time < end)
    if not np.any(inside):
        raise StressError(f"no time point between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(np.min(signal[inside]))


def supply(run_dir):
    text = os.environ.get("SIGNOFF_VDD")
    if text:
        return float(text)
    deck = Path(run_dir) / "run.sp"
    if deck.exists():
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", deck.read_text(), re.M | re.I)
        if match:
            return float(match.group(1))
    raise StressError("VDD unknown: SIGNOFF_VDD not set and no .param vdd in run.sp")


def measure(run_dir):
    run_dir = Path(run_dir)
    vdd = supply(run_dir)
    netlist = ""
    for name in ("cells.spice", "run.sp"):
        path = run_dir / name
        if not path.exists():
            raise StressError(f"{path} missing")
        netlist += path.read_text() + "\n"
    devices = stressed_devices(netlist)
    vectors = read_raw(run_dir / "stress.raw")
    peak, device, pair = terminal_stress(vectors, devices)

    time = vector(vectors, "time")
    trk = vector(vectors, "v(trk)")
    pd = vector(vectors, "v(pd)")
    topsw = vector(vectors, "v(topsw)")
    vcm = vector(vectors, "v(vcm)")
    windows = track_windows(time, trk, pd, vdd)
    if len(windows) < 2:
        raise StressError(f"only {len(windows)} full tracks in the run")
    edges = sampling_edges(time, topsw, windows, vdd)
    vref = vector(vectors, "v(vref)")
    vtn = value_at(time, vector(vectors, "v(vtn)"), time[-1])
    vtp = vdd - value_at(time, vector(vectors, "v(vtp)"), time[-1])
    for name, threshold in (("NMOS", vtn), ("PMOS", vtp)):
        if not 0.1 < threshold < 0.8:
            raise StressError(f"{name} threshold replica reads {threshold:.3f} V, outside 0.1 to 0.8 V")
    overdrive, settle, lead = np.inf, 0.0, np.inf
    gap, dip, gaps = np.inf, 0.0, []
    lows = {}
    steps_of = bit_steps(time, vector(vectors, "v(clk)"), vector(vectors, "v(cmpen)"), vdd)
    if not steps_of:
        raise StressError("no bit step (rising CLK edge with CMPEN high) in the run")
    for side in ("p", "n"):
        gate = vector(vectors, f"v(g{side})")
        vin = vector(vectors, f"v(vin{side})")
        top = vector(vectors, f"v(top{side})")
        overdrive = min(overdrive, gate_overdrive(time, gate, vin, vdd, windows, edges))
        steps = step_tracks(time, vin, edges)
        if not steps:
            raise StressError(f"no track after a full-scale input step on side {side}")
        settle = max(settle, top_error(time, top, vcm, [edges[i] for i in steps]))
        lead = min(lead, switch_lead(time, gate, vin, vdd, edges))
        bottoms = np.array([vector(vectors, f"v(xc{side}.b{i})") for i in range(11)])
        pgs = np.array([vector(vectors, f"v(pg{side}{i})") for i in range(11)])
        ngs = np.array([vector(vectors, f"v(ng{side}{i})") for i in range(11)])
        pairs = switch_gap(time, gate, vin, bottoms, pgs, ngs, vref, vtn, vtp, edges)
        for edge, (off, on) in zip(edges, pairs):
            gaps.append((side, edge, value_at(time, vin, edge), on - off))
        gap = min(gap, min(on - off for off, on in pairs))
        ideal = vector(vectors, f"v(vin{side}_ideal)")
        dip = max(dip, input_dip(time, vin, ideal, edges, [on for _, on in pairs]))
        lows[side] = [lowest_in(time, top, a, b) for a, b in steps_of]
    return {
        "devices": len(devices),
        "worst": f"{device} {pair}",
        "peak_v": peak,
        "headroom_mv": vdd * 1000 - peak * 1000,
        "gate_overdrive_v": overdrive,
        "top_settle_mv": settle * 1000,
        "lead_ns": lead * 1e9,
        "switch_gap_ns": gap * 1e9,
        "input_dip_mv": dip * 1000,
        "top_low_v": min(min(v) for v in lows.values()),
        "vtn": vtn,
        "vtp": vtp,
        "gaps": gaps,
        "steps": steps_of,
        "lows": lows,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        result = measure(run_dir)
    except (StressError, RawError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"# {result['devices']} devices checked, worst {result['worst']} at {result['peak_v']:.4f} V")
    print(f"# switch gap per sampling edge, thresholds {result['vtn']:.3f} V (NMOS) and {result['vtp']:.3f} V (PMOS)")
    print("# side  edge_ns  vin_v  gap_ns")
    for side, edge, vin, gap in result["gaps"]:
        print(f"# {side:4s} {edge * 1e9:8.2f} {vin:6.3f} {gap * 1e9:7.3f}")
    print("# lowest top-plate level in each bit step, V")
    print("# step  start_ns    top_p    top_n")
    for k, (start, _) in enumerate(result["steps"]):
        print(f"# {k:4d} {start * 1e9:9.2f} {result['lows']['p'][k]:8.4f} {result['lows']['n'][k]:8.4f}")
    for name in ("headroom_mv", "gate_overdrive_v", "top_settle_mv", "lead_ns",
                 "switch_gap_ns", "input_dip_mv", "top_low_v"):
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
