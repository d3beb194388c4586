"""Block simulations that feed the real-number model, for one corner and sample.

Each deck includes the corner's header ($SIGNOFF_HEADER: .lib lines, .temp, vdd, vref, and for a
mismatch sample its libraries and seed) and the cells ($SIGNOFF_NETLIST), writes its results to
files in the work folder, and is judged here: an ngspice error, a missing or stale result, or a
value out of its physical range fails the whole set.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ARMS = 11
DUMMY = 10
VREF_RESISTOR = 200.0
SOURCE_RESISTOR = 100.0
COMMON_MODE = 0.5
UNIT_AREA_CAP = 1.5e-15 * 1.14 * 1.14
LEAK_START, LEAK_STOP, LEAK_STEP = -0.4, 1.0, 0.025
TRACK_START, TRACK_STOP, TRACK_STEP = -0.05, 1.05, 0.05
RAMP_LOW, RAMP_HIGH = -0.15, 1.15
RAMP_START, RAMP_TIME = 30e-9, 65e-9
SEARCH_SPAN = 25e-3
SEARCH_STEPS = 9
CLOCK_EDGE = 10e-9


class BlockError(RuntimeError):
    pass


def _wire_loads():
    """Top-plate wire loads as adc_core estimates them."""
    text = (ROOT / "circuits" / "adc_core.sp").read_text()
    found = dict(re.findall(r"^cwtop([pn])\s+top[pn]\s+VSS\s+(\S+)\s*$", text, re.MULTILINE))
    if set(found) != {"p", "n"}:
        raise BlockError("adc_core.sp: top-plate wire loads cwtopp and cwtopn not found")
    return found


def _gates(pg, ng):
    return " ".join(pg) + " " + " ".join(ng)


def _preamble(title, header, netlist):
    return (f"reecap model: {title}\n"
            f".include {header}\n"
            f".include {netlist}\n")


def arrays_deck(header, netlist):
    """Each arm's capacitance to its top plate, the top-plate parasitic, leakage, VCM."""
    wire = _wire_loads()
    off = _gates(["vdd"] * ARMS, ["0"] * ARMS)
    bottoms = "\n".join(f"vb{side}{arm} xdac{side}.b{arm} 0 0"
                        for side in "pn" for arm in range(ARMS))
    caps = "\n".join(f"let c_{side}{arm} = imag(i(vb{side}{arm})) / w"
                     for side in "pn" for arm in range(ARMS))
    names = " ".join(f"c_{side}{arm}" for side in "pn" for arm in range(ARMS))
    return _preamble("capacitor arrays, top-plate parasitic and leakage", header, netlist) + f"""\
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm vcm 0 {{vdd/3}}
vin vin 0 {COMMON_MODE}
vbias_supply bias_supply 0 {{vdd}}
ibias bias_supply ibias 10u

* common-mode reference on its own, for its settled value
xvcm vcm_out 0 0 0 vdd 0 vcm_gen

* both arrays in a bit trial: top-plate, input, reference and ground switches
* open, every bottom plate held by a source, the plates driven from their tops
vtopp topp 0 dc {{vdd/3}} ac 1
vtopn topn 0 dc {{vdd/3}} ac 1
xdacp vin 0 0 topp vcm 0 vref vdd 0 {off} cdac_half
xdacn vin 0 0 topn vcm 0 vref vdd 0 {off} cdac_half
{bottoms}

* comparator core held in reset between decisions, and the wire on each plate;
* with its phase logic and latch the operating point failed at ss_cold
xbias ibias ibc 0 0 vdd 0 bias_cell
xcore topn topp ibc vdd 0 outp outn vdd 0 comp_core
cwtopp topp 0 {wire['p']}
cwtopn topn 0 {wire['n']}

.control
op
let vcm_value = v(vcm_out)
print vcm_value
alter vcm dc = $&vcm_value
alter vtopp dc = $&vcm_value
alter vtopn dc = $&vcm_value

destroy all
ac lin 1 1k 1k
let w = 2 * pi * 1k
{caps}
let total_p = -imag(i(vtopp)) / w
let total_n = -imag(i(vtopn)) / w
print {names} total_p total_n

* current leaving each plate through its switch and the comparator
destroy all
dc vtopp {LEAK_START} {LEAK_STOP} {LEAK_STEP}
let leak = -i(vtopp)
wrdata leak_p.txt leak
destroy all
dc vtopn {LEAK_START} {LEAK_STOP} {LEAK_STEP}
let leak = -i(vtopn)
wrdata leak_n.txt leak
.endc
.end
"""


def sampler_deck(header, netlist):
    """Input switch of one side (bootstrap and cdac_half) tracking a ramp through the bench's 100 ohm."""
    track = _gates(["vdd"] * ARMS, ["0"] * ARMS)
    return _preamble("input switch tracking", header, netlist) + f"""\
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vcm vcm 0 {{vdd/3}}

* boost capacitor charged, then track from 20 ns
vtrk trk 0 pwl(0 0 20n 0 20.1n {{vdd}})
vsource source 0 pwl(0 {RAMP_LOW} {RAMP_START} {RAMP_LOW} {RAMP_START + RAMP_TIME} {RAMP_HIGH})
rsource source vin {SOURCE_RESISTOR}
xboot vin trk 0 gate bulk vdd 0 bootstrap
xdac vin gate bulk top vcm vdd vref vdd 0 {track} cdac_half

.control
tran 50p {RAMP_START + RAMP_TIME + 2e-9}
wrdata track.txt v(source) v(xdac.b9)
.endc
.end
"""


def reference_deck(header, netlist):
    """MSB arm switched from VSS to VREF through its switch and the bench's 200 ohm."""
    p_gates = _gates(["vdd"] * 9 + ["pg9", "vdd"], ["vdd"] * 9 + ["ng9", "vdd"])
    n_gates = _gates(["vdd"] * 9 + ["0", "vdd"], ["vdd"] * 9 + ["0", "vdd"])
    return _preamble("reference settling of the MSB arm", header, netlist) + f"""\
vdd vdd 0 {{vdd}}
vref_source vref_source 0 {{vref}}
rref vref_source vref {VREF_RESISTOR}
vcm vcm 0 {{vdd/3}}
vin vin 0 {COMMON_MODE}

* top plate opens at 5 ns; the MSB arm leaves VSS at 10 ns and reaches for VREF at 11 ns
vtopsw topsw 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0)
vng9 ng9 0 pwl(0 {{vdd}} 10n {{vdd}} 10.1n 0)
vpg9 pg9 0 pwl(0 {{vdd}} 11n {{vdd}} 11.1n 0)
xdacp vin 0 0 topp vcm topsw vref vdd 0 {p_gates} cdac_half
xdacn vin 0 0 topn vcm topsw vref vdd 0 {n_gates} cdac_half

.control
tran 20p 35n
let i_source = -i(vref_source)
wrdata reference.txt v(pg9) v(xdacp.b9) i_source
.endc
.end
"""


def offset_deck(header, netlist):
    """Comparator offset by a binary search over the input, as the comp_offset bench finds it."""
    return _preamble("comparator offset", header, netlist) + f"""\
.include {ROOT}/circuits/comparator.sp

.param vdiff=0
.csparam vdd_value={{vdd}}

* each step starts from power-up, as in the comp_offset bench, and decides
* once, 10 ns later
vvdd vdd 0 pwl(0 0 1n {{vdd}})
iref 0 ibias dc 10u
vcm cm 0 {{vdd/3}}
vpd pd 0 0
vdp srcp cm dc {{vdiff/2}}
vdn srcn cm dc {{-vdiff/2}}
rsrcp srcp inp 100
rsrcn srcn inn 100
ctopp inp 0 2.2p
ctopn inn 0 2.2p
vclkc clkc_source 0 pulse(0 {{vdd}} {CLOCK_EDGE} 100p 100p 22.6273n 45.4545n)
rclkc clkc_source clkc 100
cwclkc clkc 0 10f
xbias ibias ibc pd 0 vdd 0 bias_cell
xcmp inp inn ibc clkc pd comp vdd 0 comparator
ccomp comp 0 10f

.control
save v(comp) v(clkc) v(xcmp.rst) v(xcmp.stb)
let vhalf = vdd_value / 2
let low = {-SEARCH_SPAN}
let high = {SEARCH_SPAN}
let simulated = 0
let flips = 0
let tint = 0
let step = 0
* the first step at a largest step of 20 ps, since it measures the integration time, which came
* out 0.4 % shorter at 100 ps; the others at 100 ps, as in the comp_offset bench: at three corners
* and samples every offset was that of 20 ps, in half the time
repeat {SEARCH_STEPS}
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  if step = 0
    tran 20p {CLOCK_EDGE + 12e-9} uic
  else
    tran 100p {CLOCK_EDGE + 12e-9} uic
  end
  let step = step + 1
  if length(time) > 10
    let simulated = simulated + 1
  end
  * integration time, reset fall to strobe rise after the clock edge
  if step = 1
    meas tran trst when v(xcmp.rst)=$&vhalf fall=1 td={CLOCK_EDGE}
    meas tran tstb when v(xcmp.stb)=$&vhalf rise=1 td={CLOCK_EDGE}
    let tint = tstb - trst
  end
  let vcomp = v(comp)[length(v(comp)) - 1]
  if vcomp > vhalf
    let high = middle
    let flips = flips + 1
  else
    let low = middle
  end
  destroy all
end
let vos = (low + high) / 2
print simulated flips vos tint
.endc
.end
"""


def kick_deck(header, netlist, p_on_vref, out="kick.txt"):
    """Differential disturbance of two floating top plates while the comparator integrates.

    The P arms on VREF (through their switches and the bench's 200 ohm) and the N arms on VSS,
    or the mirror. The plates float at VCM from the start, every bottom plate starts at its rail,
    and the comparator, powered up at once, is clocked at 10 ns. Both arrangements give the same
    netlist but for source values and initial conditions, so a sample draws the same mismatch.
    """
    wire = _wire_loads()
    lines = []
    initial = []
    for side, on_vref in (("p", p_on_vref), ("n", not p_on_vref)):
        gate = "0" if on_vref else "{vdd}"
        lines.append(f"vpg{side} pg{side} 0 {gate}")
        lines.append(f"vng{side} ng{side} 0 {gate}")
        gates = _gates([f"pg{side}"] * 10 + ["vdd"], [f"ng{side}"] * 10 + ["vdd"])
        lines.append(f"xdac{side} vin 0 0 top{side} vcm 0 vref vdd 0 {gates} cdac_half")
        lines.append(f"cwtop{side} top{side} 0 {wire[side]}")
        initial.append(f"v(top{side})={{vdd/3}}")
        level = "{vref}" if on_vref else "0"
        initial += [f"v(xdac{side}.b{arm})={level}" for arm in range(10)]
        initial.append(f"v(xdac{side}.b10)=0")
    body = "\n".join(lines)
    conditions = "\n".join(f".ic {item}" for item in initial)
    return _preamble("comparator kick on floating top plates", header, netlist) + f"""\
.include {ROOT}/circuits/comparator.sp

vvdd vdd 0 pwl(0 0 1n {{vdd}})
vref_source vref_source 0 {{vref}}
rref vref_source vref {VREF_RESISTOR}
vcm vcm 0 {{vdd/3}}
vin vin 0 {COMMON_MODE}
vpd pd 0 0
iref 0 ibias dc 10u
{body}
{conditions}

vclkc clkc_source 0 pulse(0 {{vdd}} {CLOCK_EDGE} 100p 100p 22.6273n 45.4545n)
rclkc clkc_source clkc 100
cwclkc clkc 0 10f
xbias ibias ibc pd 0 vdd 0 bias_cell
xcmp topn topp ibc clkc pd comp vdd 0 comparator
ccomp comp 0 10f

.control
save v(topn) v(topp) v(xcmp.rst) v(xcmp.stb)
tran 20p {CLOCK_EDGE + 6e-9} uic
let dv = v(topn) - v(topp)
wrdata {out} dv v(xcmp.rst) v(xcmp.stb)
.endc
.end
"""


def noise_deck(header, netlist, integration_time):
    """Input-referred noise of the core in its integration phase, as the comp bench estimates it."""
    return _preamble("comparator noise estimate", header, netlist) + f"""\
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/3}}
vnoisep noisep cm dc 0 ac 1
rnoisep noisep ninp 100
rnoisen cm ninn 100
cnoisep ninp 0 2.2p
cnoisen ninn 0 2.2p
inoiseref 0 ibias dc 10u
xbias ibias ibc 0 0 vdd 0 bias_cell
xcore ninp ninn ibc 0 0 noiseoutp noiseoutn vdd 0 comp_core
cnoiseoutp noiseoutp 0 1f
cnoiseoutn noiseoutn 0 1f

.control
* integrated to 1/(2 tint), an ideal integrator's noise bandwidth
noise v(xcore.latm, xcore.latn) vnoisep dec 20 1k {1 / (2 * integration_time):.6e}
let sigma = inoise_total
print sigma
.endc
.end
"""


def run_deck(folder, name, text, timeout=120):
    """Run one deck in folder; its log is name.log. Fails on any ngspice error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for stale in folder.glob(f"{name}*.txt"):
        stale.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran out of time ({timeout} s)") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
           or "simulation(s) aborted" in line or "simulation interrupted" in line.lower()
           or "timestep too small" in line]
    if bad:
        raise BlockError(f"{name}: {bad[0].strip()}")
    return log


def printed(log, names, deck):
    """Values printed as 'name = value', each exactly once in this run's log."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"{deck}: {name} printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{deck}: {name} is not a number: {found[0]!r}") from None
        if not np.isfinite(value):
            raise BlockError(f"{deck}: {name} is not finite")
        values[name] = value
    return values


def read_columns(path, columns):
    """A wrdata file: pairs of (scale, value) columns, checked for shape and finiteness."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} was not written: its analysis did not run")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path.name}: expected {2 * columns} finite columns, got {data.shape}")
    return data


def _crossing(time, values, level, rising, after=0.0):
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    index = index[time[index] >= after]
    if not len(index):
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    k = index[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def arrays(folder, header, netlist):
    log = run_deck(folder, "arrays", arrays_deck(header, netlist))
    names = [f"c_{side}{arm}" for side in "pn" for arm in range(ARMS)]
    values = printed(log, names + ["total_p", "total_n", "vcm_value"], "arrays")
    result = {}
    for side in "pn":
        arms = np.array([values[f"c_{side}{arm}"] for arm in range(ARMS)])
        for arm, c in enumerate(arms):
            units = 1 if arm == DUMMY else 2 ** arm
            if not 0.25 * units * UNIT_AREA_CAP < c < 4.0 * units * UNIT_AREA_CAP:
                raise BlockError(f"arrays: arm {arm} of side {side} is {c:.4e} F, not about {units} units")
            result[f"c_{side}{arm}"] = c
        parasitic = values[f"total_{side}"] - arms.sum()
        if not 0 < parasitic < 0.5 * arms.sum():
            raise BlockError(f"arrays: top-plate parasitic of side {side} is {parasitic:.4e} F")
        result[f"c_par_{side}"] = parasitic
    if not 0.2 < values["vcm_value"] < 0.6:
        raise BlockError(f"arrays: VCM settled at {values['vcm_value']:.4f} V")
    result["vcm"] = values["vcm_value"]
    grid = np.arange(LEAK_START, LEAK_STOP + LEAK_STEP / 2, LEAK_STEP)
    for side in "pn":
        data = read_columns(Path(folder) / f"leak_{side}.txt", 1)
        if len(data) != len(grid) or not np.allclose(data[:, 0], grid, atol=1e-6):
            raise BlockError(f"arrays: leakage sweep of side {side} incomplete ({len(data)} points)")
        result[f"leak_{side}"] = np.column_stack([grid, data[:, 1]])
    return result


def tracking(folder, header, netlist):
    run_deck(folder, "sampler", sampler_deck(header, netlist))
    data = read_columns(Path(folder) / "track.txt", 2)
    time, source, bottom = data[:, 0], data[:, 1], data[:, 3]
    slope = (RAMP_HIGH - RAMP_LOW) / RAMP_TIME
    if time[-1] < RAMP_START + RAMP_TIME:
        raise BlockError("sampler: transient stopped before the end of the ramp")
    grid = np.arange(TRACK_START, TRACK_STOP + TRACK_STEP / 2, TRACK_STEP)
    on_ramp = (time > RAMP_START) & (time < RAMP_START + RAMP_TIME)
    lag = np.interp(grid, source[on_ramp], (source - bottom)[on_ramp])
    tau = lag / slope
    if np.any(tau <= 0) or np.any(tau > 10e-9):
        raise BlockError(f"sampler: tracking time constant out of range ({tau.min():.3e} to {tau.max():.3e} s)")
    return {"tau_trk": np.column_stack([grid, tau])}


def reference(folder, header, netlist, vdd):
    run_deck(folder, "reference", reference_deck(header, netlist))
    data = read_columns(Path(folder) / "reference.txt", 3)
    time, gate, bottom, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    edge = _crossing(time, gate, vdd / 2, rising=False, after=10e-9)
    final = bottom[-1]
    if not 0.8 < final < 1.2:
        raise BlockError(f"reference: MSB bottom plate settled at {final:.4f} V")
    tau = _crossing(time, bottom, (1 - np.exp(-1)) * final, rising=True, after=edge) - edge
    window = (time > edge + 15e-9) & (time < edge + 20e-9)
    if np.count_nonzero(window) < 2 or not 0 < tau < 20e-9:
        raise BlockError(f"reference: settling not measured (tau {tau:.3e} s)")
    settled = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return {"tau_ref": tau, "i_ref": settled}


def nominal_header(folder, header):
    """The corner's header without a sample's mismatch libraries.

    .noise needs the latch's balanced operating point, which a mismatch draw moves off its
    unstable balance (one draw gave 0.43 V), so the noise is estimated at the corner alone.
    """
    text = Path(header).read_text()
    nominal = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.MULTILINE)
    path = Path(folder) / "nominal_header.spice"
    path.write_text(nominal)
    return path


def kick_one(folder, header, netlist, vdd, name):
    """Mean disturbance of one arrangement: "a" has the P arms on VREF, "b" the N arms."""
    run_deck(folder, f"kick_{name}", kick_deck(header, netlist, name == "a", f"kick_{name}.txt"))
    data = read_columns(Path(folder) / f"kick_{name}.txt", 3)
    time, dv, reset, strobe = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    start = _crossing(time, reset, vdd / 2, rising=False, after=CLOCK_EDGE)
    stop = _crossing(time, strobe, vdd / 2, rising=True, after=CLOCK_EDGE)
    before = np.interp(CLOCK_EDGE - 0.2e-9, time, dv)
    grid = np.linspace(start, stop, 200)
    return float(np.mean(np.interp(grid, time, dv)) - before)


def kick_split(a, b):
    """The kick's common part and its part per unit of P less N array share on VREF."""
    return {"kick_common": (a + b) / 2, "kick_array": (a - b) / 2}


def comparator(folder, header, netlist):
    log = run_deck(folder, "offset", offset_deck(header, netlist), timeout=300)
    values = printed(log, ["simulated", "flips", "vos", "tint"], "offset")
    if values["simulated"] != SEARCH_STEPS:
        raise BlockError(f"offset: {values['simulated']:.0f} of {SEARCH_STEPS} search steps simulated")
    if values["flips"] in (0, SEARCH_STEPS):
        raise BlockError(f"offset: the search never turned, the offset lies beyond +-{SEARCH_SPAN} V")
    if not 0.1e-9 < values["tint"] < 10e-9:
        raise BlockError(f"offset: integration time {values['tint']:.3e} s not measured")
    log = run_deck(folder, "noise", noise_deck(nominal_header(folder, header), netlist, values["tint"]))
    sigma = printed(log, ["sigma"], "noise")["sigma"]
    if not 0 < sigma < 10e-3:
        raise BlockError(f"noise: estimate {sigma:.3e} V out of range")
    # v_os is added to the input: the decision flips where the input equals -v_os
    return {"v_os": -values["vos"], "sigma_c": sigma, "t_int": values["tint"]}
