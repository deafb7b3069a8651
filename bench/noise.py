import csv
import math
from pathlib import Path

import numpy as np

import measure
import measure_noise
from measure import MeasureError
from measure_noise import NoiseError
import ngspice
from ngspice import BenchError, kit_cells

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["analog/coil.spice", "analog/vco.spice", "analog/ilfd.spice"]

RATIO = 30
DIVIDE = 3
BAND = (1e4, 1e8)
PLOT_BAND = (1e3, 1e9)
STEPS_PER_CYCLE = 200

# kicks and bias points of the oscillators
KICKS = 20
KICK_CHARGE = 5e-15
SETTLE_S = {"vco": 2e-9, "ilfd": 3e-9}
KICK_SPACING = {"vco": 2.5, "ilfd": 2}
BIAS_POINTS = 12
HARMONICS = 3
SLOW_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
PUSH_CURRENT = 20e-6
PUSH_STOP = 5e-9
PUSH_FROM = 2.5e-9


# edges
EDGE_STEP = 10e-12
HOP_S = 150e-12
EDGE_FRACTIONS = (1.5, 1.0, 0.5, 0.0)
NOISE_BATCH = 20
WHITE_FROM = 1e8
FLICKER_AT = 1e5
NODE_FREQUENCIES = (1e5, 1e6, 1e7, 1e8, 1e9)
AC_FREQUENCY = 1e8

# assumed reference for the datasheet figure, single-sideband at 200 MHz
REFERENCE_FLOOR_DBC = -150.0

SOURCES = ("vco", "ilfd", "pump", "filter", "detector", "dividers", "output")


class Run:
    """Decks of one jitter estimate, all in one folder, with their CPU time."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.cpu = 0.0
        (self.folder / "cpu.csv").write_text("deck,cpu_s\n")

    def includes(self, kit=False, parents=False):
        lines = [f'.include "{self.env["SIGNOFF_HEADER"]}"', f'.include "{self.env["SIGNOFF_NETLIST"]}"']
        if kit:
            # the kit's cells come after the netlist, whose own copies ngspice keeps as the first definitions
            lines.append(f'.include "{kit_cells()}"')
        if parents:
            lines += [f'.include "{ROOT / part}"' for part in PARENTS]
        return lines

    def simulate(self, name, lines):
        log, seconds = ngspice.run(self.folder, name, "\n".join(lines) + "\n")
        self.cpu += seconds
        with open(self.folder / "cpu.csv", "a") as handle:
            handle.write(f"{name},{seconds:.2f}\n")
        return log

    def definitions(self):
        texts = [Path(self.env["SIGNOFF_NETLIST"]).read_text(), kit_cells().read_text()]
        texts += [(ROOT / part).read_text() for part in PARENTS]
        definitions = {}
        for text in texts:
            for name, body in measure_noise.parse_subcircuits(text).items():
                definitions.setdefault(name, body)
        return definitions

    def band_sources(self, code):
        return [f"vband{bit} band{bit} 0 {self.vdd if (code >> bit) & 1 else 0}" for bit in range(4)]


# operating points from the fitted loop parameters

def loop_points(parameters):
    """Every band that reaches the locked frequency inside the control window, with the loop's
    quantities there; the band nearest the preset voltage comes first."""
    try:
        reference = float(parameters["f_ref_hz"])
        vco = parameters["vco"]
        codes = list(vco["codes"])
        grid = np.asarray(vco["vtune_v"], dtype=float)
        table = np.asarray(vco["f_hz"], dtype=float)
        low, high = (float(value) for value in parameters["window_v"])
        preset = float(parameters.get("preset_v", (low + high) / 2))
        pump = parameters["pump"]
        pump_grid = np.asarray(pump["vctrl_v"], dtype=float)
        up = np.abs(np.asarray(pump["up_a"], dtype=float))
        down = np.abs(np.asarray(pump["down_a"], dtype=float))
        scale = float(pump.get("code_scale", [1.0] * 4)[int(pump["code"])])
        ilfd = parameters["ilfd"]
        below, above = float(ilfd["lock_below_pct"]), float(ilfd["lock_above_pct"])
        errors = np.asarray(ilfd["ratio_error_pct"], dtype=float)
        error_grid = np.asarray(ilfd.get("vtune_v", grid), dtype=float)
        filtering = parameters["filter"]
        loop = {"resistance": float(filtering["r_ohm"]), "c1": float(filtering["c1_f"]),
                "c2": float(filtering["c2_f"]), "on_time": float(parameters["pfd"]["on_time_s"])}
    except (KeyError, IndexError, TypeError, ValueError) as problem:
        raise NoiseError(f"loop parameters lack or garble {problem}") from None
    if table.shape != (len(codes), len(grid)) or errors.shape != (len(codes), len(error_grid)):
        raise NoiseError("the VCO or divider table does not match its codes and voltages")
    if pump_grid.shape != up.shape or up.shape != down.shape or np.any(np.diff(grid) <= 0):
        raise NoiseError("the pump table or the control voltage grid is malformed")
    target = RATIO * reference
    points = []
    for row, code in enumerate(codes):
        curve = table[row]
        if np.any(np.diff(curve) <= 0):
            raise NoiseError(f"band {code}: frequency does not rise with control voltage")
        if not curve[0] <= target <= curve[-1]:
            continue
        vtune = float(np.interp(target, curve, grid))
        if not low <= vtune <= high:
            continue
        segment = min(max(np.searchsorted(grid, vtune) - 1, 0), len(grid) - 2)
        kvco = (curve[segment + 1] - curve[segment]) / (grid[segment + 1] - grid[segment])
        icp = scale * float(np.interp(vtune, pump_grid, (up + down) / 2))
        # the ratio error is 3 f_free / f_vco - 1, the detuning f_vco / (3 f_free) - 1
        error = float(np.interp(vtune, error_grid, errors[row])) / 100
        detuning = 100 * (1 / (1 + error) - 1)
        points.append({"code": int(code), "vtune": vtune, "kvco": float(kvco), "icp": icp,
                       "lock_corner": measure_noise.lock_corner(target / DIVIDE, below, above, detuning), **loop})
    if not points:
        raise NoiseError(f"no band reaches {target / 1e9:.3f} GHz inside {low} to {high} V")
    points.sort(key=lambda point: abs(point["vtune"] - preset))
    return target, points


# oscillators

def oscillator_core(run, block, code, vtune):
    """Bench lines that place the VCO or the free-running divider at its locked band and voltage."""
    vdd = run.vdd
    lines = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", f"vtune vtune 0 dc {vtune:.5f} ac 1", *run.band_sources(code),
             "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
             "* the pump's reference diode",
             "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u"]
    if block == "vco":
        lines += ["xdut vdd 0 outp outn vtune band0 band1 band2 band3 nbias_vco en vco",
                  "* the divider's core, disabled with its tank at the supply, as the VCO's load: its injection input as drawn",
                  "xinput vdd 0 outp outn vdd vdd nbias_ilfd vinj 0 ilfd_core",
                  "cwirep outp 0 15f", "cwiren outn 0 15f"]
    else:
        # the injection inputs sit at the VCO's tank level, so the divider runs free
        lines += ["xdut vdd 0 vdd vdd outp outn vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
                  "xload vdd 0 outp outn clk2g clk2gb en c2c"]
    return lines


def pair_common(run, block, code, vtune, definitions):
    """Source node of the cross-coupled pair, where the tail current enters."""
    core = oscillator_core(run, block, code, vtune)
    elements = measure_noise.flatten(measure_noise.logical_lines("\n".join(core)), definitions)
    sources = {}
    for name, kind, nodes, _ in elements:
        if name.startswith("xdut.") and kind in measure_noise.MOS:
            drain, gate, source, _ = nodes
            if (drain, gate) in (("outp", "outn"), ("outn", "outp")):
                sources[drain] = source
    if len(sources) != 2 or sources["outp"] != sources["outn"]:
        raise BenchError(f"{block}: no cross-coupled pair on outp and outn")
    return sources["outp"]


def kick_run(run, block, code, vtune, frequency, common):
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE
    start = SETTLE_S[block]
    spacing = (KICK_SPACING[block] + 1 / KICKS) * period
    kicks = start + spacing * np.arange(KICKS)
    stop = kicks[-1] + (KICK_SPACING[block] + 1) * period
    peak = 2 * KICK_CHARGE / measure_noise.KICK_WIDTH
    points = ["0 0"]
    for moment in kicks:
        points += [f"{moment:.6e} 0", f"{moment + measure_noise.KICK_WIDTH / 2:.6e} {peak:.6e}",
                   f"{moment + measure_noise.KICK_WIDTH:.6e} 0"]
    # the start-up pulse puts roughly the final swing on the tank
    lines = [f"{block} kicks code {code} vtune {vtune:.4f}", *run.includes(parents=True), "",
             *oscillator_core(run, block, code, vtune), "",
             f"istart outp outn pwl(0 0 20p 0 70p {8e-3 if block == 'vco' else 4e-3} 120p 0)",
             f"ikick outn outp pwl({' '.join(points)})", "",
             f".tran {step:.5e} {stop:.5e} 0 {step:.5e}",
             ".control", "run", f"write {block}_kicks.raw v(outp) v(outn) v({common})", ".endc", ".end"]
    run.simulate(f"{block}_kicks", lines)
    try:
        vectors = measure.read_raw(run.folder / f"{block}_kicks.raw", ["v(outp)", "v(outn)", f"v({common})"])
    except MeasureError as problem:
        raise BenchError(f"{block} kicks: {problem}") from None
    (run.folder / f"{block}_kicks.raw").unlink()
    time = vectors["time"]
    differential = vectors["v(outp)"] - vectors["v(outn)"]
    if time[-1] < 0.999 * stop or np.ptp(differential[time > start / 2]) < 0.1:
        raise BenchError(f"{block} kicks: the transient stops early or the tank does not oscillate")
    sensitivity = measure_noise.kick_sensitivity(time, differential, kicks, KICK_CHARGE, HARMONICS)
    if sensitivity["misfit"] > 0.3:
        raise BenchError(f"{block} kicks: the sensitivity fits its kicks to only {sensitivity['misfit']:.0%}")

    # bias points over the cycle before the first kick, from a rising crossing of the differential signal
    when, direction = measure_noise.crossings(time, differential)
    rising = when[(direction > 0) & (when < kicks[0] - period)]
    if len(rising) < 2:
        raise BenchError(f"{block} kicks: no settled cycle before the first kick")
    origin = rising[-1]
    cycle = sensitivity["period_s"]
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = origin + cycle * phases / (2 * math.pi)
    sensitivity["bias"] = {"phases": phases, "common_node": common,
                           **{name: np.interp(moments, time, vectors[f"v({node})"])
                              for name, node in (("outp", "outp"), ("outn", "outn"), ("common", common))}}
    sensitivity["swing_v"] = float(np.max(np.abs(differential[time > kicks[0] - 2 * cycle])))
    return sensitivity


def tank_noise(run, block, code, vtune, sensitivity):
    """Noise current into the tank at each bias point, slow and near the carrier's harmonics.

    The pair's common node is held as well, so the tail's own noise lands in its own meter and
    is weighted separately by its share in each side, which changes sign over the cycle."""
    bias = sensitivity["bias"]
    common = bias["common_node"]
    carrier = 1 / sensitivity["period_s"]
    slow_sweep = f"dec 1 {SLOW_FREQUENCIES[0]:.0e} {SLOW_FREQUENCIES[-1]:.0e}"
    harmonic_sweep = f"lin {HARMONICS} {carrier:.6e} {HARMONICS * carrier:.6e}"
    core = oscillator_core(run, block, code, vtune)
    holds = [f"vholdp outp 0 dc {bias['outp'][0]:.6f} ac 1", f"vholdn outn 0 dc {bias['outn'][0]:.6f}"]
    meters = ["* half the difference of the two held currents is the differential current into the tank",
              "hmeterp meterp 0 vholdp 0.5", "hmetern metern 0 vholdn 0.5"]

    lines = [f"{block} tank noise at the bias points of the cycle", *run.includes(parents=True), "", *core, "",
             *holds, f"vholdc {common} 0 dc {bias['common'][0]:.6f} ac 1", *meters, "hmeterc meterc 0 vholdc 1",
             ".control"]
    plot = 0
    for point in range(BIAS_POINTS):
        lines += [f"alter vholdp dc = {bias['outp'][point]:.6f}", f"alter vholdn dc = {bias['outn'][point]:.6f}",
                  f"alter vholdc dc = {bias['common'][point]:.6f}"]
        for label, output, source in (("tank", "v(meterp, metern)", "vholdp"), ("tail", "v(meterc)", "vholdc")):
            for kind, sweep in (("slow", slow_sweep), ("harmonic", harmonic_sweep)):
                plot += 2
                lines += [f"noise {output} {source} {sweep}", f"let spectrum = noise{plot - 1}.onoise_spectrum",
                          f"echo {label}_{kind} {point} $&spectrum"]
    lines += [".endc", ".end"]
    log = run.simulate(f"{block}_tank_noise", lines)
    spectra = {f"{label}_{kind}": measure_noise.read_tagged(log, f"{label}_{kind}", BIAS_POINTS) ** 2
               for label in ("tank", "tail") for kind in ("slow", "harmonic")}
    for name, spectrum in spectra.items():
        if spectrum.shape[1] != (len(SLOW_FREQUENCIES) if name.endswith("slow") else HARMONICS):
            raise BenchError(f"{block} tank noise: the {name} spectra have the wrong number of points")

    # the tail's signed share in the differential current at each harmonic
    lines = [f"{block} tail routing at the bias points of the cycle", *run.includes(parents=True), "", *core, "",
             *[hold.replace(" ac 1", "") for hold in holds], f"itest 0 {common} dc 0 ac 1",
             "* the bias divider's operating point can be singular at a held bias point without it",
             ".option rshunt=1e9", ".control"]
    for point in range(BIAS_POINTS):
        lines += [f"alter vholdp dc = {bias['outp'][point]:.6f}", f"alter vholdn dc = {bias['outn'][point]:.6f}",
                  f"ac {harmonic_sweep}", "let share = (i(vholdp) - i(vholdn)) / 2", "let part = real(share)",
                  "let other = imag(share)", f"echo routing {point} $&part $&other"]
    lines += [".endc", ".end"]
    log = run.simulate(f"{block}_tail_routing", lines)
    pairs = measure_noise.read_tagged(log, "routing", BIAS_POINTS)
    if pairs.shape[1] != 2 * HARMONICS:
        raise BenchError(f"{block} tail routing: each line needs a real and an imaginary part for every harmonic")
    routing = pairs[:, :HARMONICS] + 1j * pairs[:, HARMONICS:]
    spectra["routing"] = np.column_stack([np.zeros(BIAS_POINTS), routing])
    return spectra


def varactor_noise(run, block, code, vtune, definitions):
    """Slow voltage noise across every varactor whose terminals are not both on the tank.

    A varactor's capacitance follows the voltage between its gate and its bulk, so noise there
    moves the frequency. Every varactor adds to the tuning gain with the same sign, so the gain
    times the largest of these densities bounds the frequency noise of all of them together."""
    core = oscillator_core(run, block, code, vtune)
    elements = measure_noise.flatten(measure_noise.logical_lines("\n".join(core)), definitions)
    pairs = set()
    for name, kind, nodes, params in elements:
        if name.startswith("xdut.") and kind in measure_noise.MOS and params.get("rfmode") == "1":
            drain, gate, source, bulk = nodes
            if {gate, bulk} - {"outp", "outn"}:
                pairs.add((gate, bulk))
    if not pairs:
        raise BenchError(f"{block}: no varactor found in the bank")
    pairs = sorted(pairs)
    lines = [f"{block} varactor bias noise", *run.includes(parents=True), "", *core, ".control"]
    for index, (gate, bulk) in enumerate(pairs):
        lines += [f"noise v({gate}, {bulk}) vtune dec 2 1e3 1e9",
                  f"let spectrum = noise{2 * index + 1}.onoise_spectrum", f"echo varactor {index} $&spectrum"]
    lines += ["let frequencies = noise1.frequency", "echo frequencies 0 $&frequencies", ".endc", ".end"]
    log = run.simulate(f"{block}_varactor_noise", lines)
    spectra = measure_noise.read_tagged(log, "varactor", len(pairs)) ** 2
    frequencies = measure_noise.read_tagged(log, "frequencies", 1)[0]
    if spectra.shape[1] != len(frequencies):
        raise BenchError(f"{block} varactor noise: spectra and frequencies differ in length")
    return frequencies, spectra.max(axis=0)


def pushing(run, block, code, vtune, frequency, common):
    """Change of frequency with the tail current (Hz/A), from two runs that differ only in a small
    current taken from the pair's common node."""
    period = 1 / frequency
    step = period / 50
    found = []
    for index, extra in enumerate((0.0, PUSH_CURRENT)):
        name = f"{block}_push{index}"
        lines = [f"{block} pushing, {extra * 1e6:.0f} uA from the tail", *run.includes(parents=True), "",
                 *oscillator_core(run, block, code, vtune),
                 f"istart outp outn pwl(0 0 20p 0 70p {8e-3 if block == 'vco' else 4e-3} 120p 0)",
                 f"ipush {common} 0 dc {extra:.3e}", "",
                 f".tran {step:.5e} {PUSH_STOP:.5e} 0 {step:.5e}",
                 ".control", "run", f"write {name}.raw v(outp) v(outn)", ".endc", ".end"]
        run.simulate(name, lines)
        try:
            vectors = measure.read_raw(run.folder / f"{name}.raw", ["v(outp)", "v(outn)"])
        except MeasureError as problem:
            raise BenchError(f"{name}: {problem}") from None
        (run.folder / f"{name}.raw").unlink()
        when, direction = measure_noise.crossings(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"])
        rising = when[(direction > 0) & (when > PUSH_FROM)]
        if len(rising) < 5 or vectors["time"][-1] < 0.999 * PUSH_STOP:
            raise BenchError(f"{name}: the tank does not oscillate to the end of the run")
        found.append((len(rising) - 1) / (rising[-1] - rising[0]))
    return abs(found[1] - found[0]) / PUSH_CURRENT


def oscillator(run, block, code, vtune, frequency, definitions):
    common = pair_common(run, block, code, vtune, definitions)
    sensitivity = kick_run(run, block, code, vtune, frequency, common)
    spectra = tank_noise(run, block, code, vtune, sensitivity)
    push = pushing(run, block, code, vtune, frequency, common)
    varactor_frequencies, varactor = varactor_noise(run, block, code, vtune, definitions)
    return {"sensitivity": sensitivity, **spectra, "pushing_hz_per_a": push,
            "varactor_frequencies": varactor_frequencies, "varactor": varactor}


def oscillator_time_density(frequencies, measured, kvco):
    """Time-error density (s^2/Hz) of a free-running oscillator: tank noise through its sensitivity
    and varactor bias noise through its tuning gain."""
    sensitivity = measured["sensitivity"]
    carrier = 1 / sensitivity["period_s"]
    tank = measure_noise.oscillator_density(frequencies, sensitivity["coefficients"], sensitivity["bias"]["phases"],
                                            SLOW_FREQUENCIES, measured["tank_slow"], measured["tank_harmonic"])
    # the tail's slow noise acts through pushing, its noise near the harmonics through its signed share
    tank = tank + measure_noise.oscillator_density(
        frequencies, sensitivity["coefficients"], sensitivity["bias"]["phases"], SLOW_FREQUENCIES,
        measured["tail_slow"], measured["tail_harmonic"], measured["routing"])
    tail = np.exp(np.interp(np.log(frequencies), np.log(SLOW_FREQUENCIES), np.log(measured["tail_slow"].mean(axis=0))))
    tank = tank + measured["pushing_hz_per_a"] ** 2 * tail / np.asarray(frequencies) ** 2
    bias = np.exp(np.interp(np.log(frequencies), np.log(measured["varactor_frequencies"]),
                            np.log(measured["varactor"])))
    tuning = kvco ** 2 * bias / np.asarray(frequencies) ** 2
    return (tank + tuning) / (2 * math.pi * carrier) ** 2


# pump and filter

def replica_node(elements, scope):
    """The pump's replica node: the far end of a switch that shares its source with a switch to vctrl."""
    switches = [(nodes[0], nodes[2]) for name, kind, nodes, _ in elements
                if name.startswith(scope) and kind in measure_noise.MOS]
    feeds = {end for pair in switches if "vctrl" in pair for end in pair if end != "vctrl"}
    ends = [{end for pair in switches if feed in pair and "vctrl" not in pair for end in pair if end != feed}
            for feed in feeds]
    found = set.intersection(*ends) if ends else set()
    found = {node for node in found if node not in ("vdd", "0") and node.startswith(scope)}
    if len(found) != 1:
        raise BenchError(f"the pump's replica node is not found ({sorted(found)})")
    return found.pop()


def pump_filter_noise(run, point, icp_code, definitions):
    """Mismatch of the pump's up and down currents, and the filter's own noise current at vctrl.

    The pump idles with both currents steered into its replica node, whose servo holds it at
    vctrl. Only capacitance loads that node, so the mismatch current is its capacitance times the
    rate of change of its voltage, and the servo's suppression of slow mismatch is kept."""
    vdd = run.vdd
    vtune = point["vtune"]
    codes = [f"vicp0 icp0 0 {vdd if icp_code & 1 else 0}", f"vicp1 icp1 0 {vdd if icp_code & 2 else 0}"]
    body = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", *codes,
            "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
            "xcp vdd 0 0 vdd 0 vdd vctrl iref_cp icp0 icp1 en cp",
            f"vpump vctrl 0 dc {vtune:.5f} ac 1", "vpreset preset 0 0",
            "xlpf vdd 0 filtered preset tap_lo tap_hi lpf",
            f"vfilter filtered 0 dc {vtune:.5f} ac 1", "hfilter filtermeter 0 vfilter 1"]
    elements = measure_noise.flatten(measure_noise.logical_lines("\n".join(body)), definitions)
    replica = replica_node(elements, "xcp.")
    local = replica[len("xcp."):]
    body += ["* a second pump with its replica node held gives that node's capacitance",
             "xbiasheld vdd 0 en heldvco heldilfd heldinj heldc2c iref_held bias",
             "xheld vdd 0 0 vdd 0 vdd heldctrl iref_held icp0 icp1 en cp", f"vheldctrl heldctrl 0 dc {vtune:.5f}",
             f"vheldreplica xheld.{local} 0 dc {vtune:.5f} ac 1"]
    lines = ["pump and filter noise at lock", *run.includes(kit=True), "", *body, ".control",
             f"noise v({replica}) vpump dec 5 1e3 1e9", "let spectrum = noise1.onoise_spectrum",
             "echo pump 0 $&spectrum",
             "noise v(filtermeter) vfilter dec 5 1e3 1e9", "let spectrum = noise3.onoise_spectrum",
             "echo filter 0 $&spectrum", "let frequencies = noise1.frequency", "echo frequencies 0 $&frequencies",
             "ac lin 1 1e9 1e9", "let part = imag(-1 * i(vheldreplica))", "echo replica 0 $&part",
             ".endc", ".end"]
    log = run.simulate("pump_filter_noise", lines)
    frequencies = measure_noise.read_tagged(log, "frequencies", 1)[0]
    replica_voltage = measure_noise.read_tagged(log, "pump", 1)[0] ** 2
    filtering = measure_noise.read_tagged(log, "filter", 1)[0] ** 2
    capacitance = measure_noise.read_tagged(log, "replica", 1)[0][0] / (2 * math.pi * 1e9)
    if not len(frequencies) == len(replica_voltage) == len(filtering):
        raise BenchError("pump and filter noise: spectra and frequencies differ in length")
    if capacitance <= 0:
        raise BenchError("the pump's replica node shows no capacitance")
    pump = (2 * math.pi * frequencies * capacitance) ** 2 * replica_voltage
    return frequencies, pump, filtering


# edges

def edge_deck(run, path):
    """Transient of one edge path at the corner; returns its lines, the scope and the edges to trace."""
    vdd = run.vdd
    tank = [f"vtankp tankp 0 sin({vdd} 0.4 2e9 0 0 0)", f"vtankn tankn 0 sin({vdd} 0.4 2e9 0 0 180)",
            "* the divider's tank, 0.8 V peak differential, through its own resistance",
            "rtankp tankp inp 100", "rtankn tankn inn 100"]
    supply = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}"]
    if path == "output":
        lines = [*supply, *tank, "xc2c vdd 0 inp inn clk2g clk2gb en c2c",
                 *[f"vtrim{bit} trim{bit} 0 {vdd if bit == 5 else 0}" for bit in range(6)],
                 "xdcc vdd 0 clk2g out outb trim0 trim1 trim2 trim3 trim4 trim5 en dcc",
                 "* loads: the divider on the c2c output, the clock tree root and its wire on clk_out",
                 "xdivload vdd 0 clk2g load1g load1gb div2", "xcomp outbload outb vdd 0 sg13g2_inv_1",
                 "xroot tree out vdd 0 sg13g2_buf_16", "cwire out 0 50f", "ctree tree 0 100f",
                 "cwire2g clk2g 0 20f"]
        return lines, 3e-9, ("xc2c.", "xdcc."), [("out", 1, 2.0e-9, 1.0)]
    if path == "dividers":
        lines = [*supply, "vclock clocksrc 0 pulse(0 {0} 0.1n 30p 30p 220p 500p)".format(vdd),
                 "* the 2 GHz clock through a kit inverter stands in for the c2c output",
                 "xclock clk2g clocksrc vdd 0 sg13g2_inv_4", "cwire2g clk2g 0 20f",
                 "xdiv2 vdd 0 clk2g clk1g clk1gb div2", "xdiv5 vdd 0 clk1g fb div5", "cwirefb fb 0 10f",
                 "* the detector's feedback input is its clock buffer and a flip-flop's clock inverter",
                 "xfb100 vdd 0 fb fb100 fb100b div2", "xfbload1 fbload1 fb vdd 0 sg13g2_inv_1",
                 "xfbload2 fbload2 fb vdd 0 sg13g2_inv_1"]
        return lines, 9e-9, ("xdiv2.", "xdiv5."), [("fb", 1, 4.0e-9, 1.0)]
    # the detector with the pump's switch drivers, reference and feedback edges in phase
    lines = [*supply, "vicp0 icp0 0 {0}".format(vdd), "vicp1 icp1 0 0",
             "vrefsrc refsrc 0 pulse(0 {0} 0.3n 30p 30p 2.47n 5n)".format(vdd),
             "vfbsrc fbsrc 0 pulse(0 {0} 0.3n 30p 30p 2.47n 5n)".format(vdd),
             "xref ref refsrc vdd 0 sg13g2_inv_1", "xfb fb fbsrc vdd 0 sg13g2_inv_1",
             "xpfd vdd 0 ref fb 0 up upb dn dnb pfd",
             "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
             "xcp vdd 0 up upb dn dnb vctrl iref_cp icp0 icp1 en cp", "vctrl vctrl 0 0.6",
             "xrefdiv vdd 0 ref refdiv refdivb div2", "xfbdiv vdd 0 fb fbdiv fbdivb div2"]
    # the charge error is the up pulse's width less the down pulse's, so the four switch edges carry signs
    up, down = "switch:sg13_lv_pmos", "switch:sg13_lv_nmos"
    edges = [(up, -1, 2.7e-9, -1.0), (up, 1, 2.7e-9, 1.0), (down, 1, 2.7e-9, 1.0), (down, -1, 2.7e-9, -1.0)]
    return lines, 4.2e-9, ("xpfd.", "xcp."), edges


def steering_gate(elements, scope, output, polarity):
    """Gate of the switch of the given polarity in scope whose channel reaches output."""
    for name, kind, nodes, _ in elements:
        if name.startswith(scope) and kind == polarity and output in (nodes[0], nodes[2]):
            return nodes[1]
    raise BenchError(f"no {polarity} switch in {scope} reaches {output}")


def node_edges(vectors, threshold_share=0.3, vdd=1.2):
    """Crossing times of every node that swings by more than threshold_share of the supply."""
    time = vectors["time"]
    edges, voltages = {}, {}
    for key, value in vectors.items():
        if not (key.startswith("v(") and key.endswith(")")):
            continue
        node = key[2:-1]
        voltages[node] = value
        if np.ptp(value) < threshold_share * vdd:
            continue
        level = (np.max(value) + np.min(value)) / 2
        when, direction = measure_noise.crossings(time, value, level)
        edges[node] = (when, direction, level)
    voltages["0"] = np.zeros_like(time)
    return edges, voltages


def bias_times(time, value, crossing, previous):
    """Times along an edge, from before its start up to its crossing."""
    earliest = max(previous, crossing - 1e-9, time[0])
    window = (time >= earliest) & (time <= crossing)
    if np.sum(window) < 3:
        raise BenchError("an edge has too few points before its crossing")
    rising = np.interp(crossing, time, np.gradient(value, time)) > 0
    segment = value[window]
    start = time[window][np.argmin(segment) if rising else np.argmax(segment)]
    span = max(crossing - start, 2 * EDGE_STEP)
    times = sorted({max(crossing - share * span, earliest) for share in EDGE_FRACTIONS})
    if len(times) < 2:
        raise BenchError("an edge leaves fewer than two bias times")
    return times


def mini_circuits(elements, touching, voltages, time, requests):
    """Each node alone at each bias time with a meter on it: the elements that reach it directly or
    through transistor stacks, stack nodes free and every other neighbour held."""
    lines, count = [], 0
    for tag, (node, moment) in enumerate(requests):
        value = {name: float(np.interp(moment, time, wave)) for name, wave in voltages.items()}
        indices, inner = measure_noise.stack(node, elements, touching)
        names = {node: f"n{tag}"}
        names.update({other: f"f{tag}_{position}" for position, other in enumerate(sorted(inner))})
        for index in indices:
            name, kind, nodes, params = elements[index]
            if kind in ("v", "i"):
                raise BenchError(f"node {node} is driven by a source of the bench")
            for other in nodes:
                if other in names:
                    continue
                if other not in value:
                    raise BenchError(f"no waveform for {other}, next to {node}")
                names[other] = f"h{tag}_{len(names)}"
                lines.append(f"v{names[other]} {names[other]} 0 dc {value[other]:.6f}")
            mapped = " ".join(names[other] for other in nodes)
            count += 1
            if kind in ("r", "c", "l"):
                lines.append(f"{kind}m{count} {mapped} {params['value']}")
            else:
                settings = " ".join(f"{key}={setting}" for key, setting in params.items())
                lines.append(f"xm{count} {mapped} {kind} {settings}")
        lines += [f"vm{tag} n{tag} 0 dc {value[node]:.6f} ac 1", f"hm{tag} o{tag} 0 vm{tag} 1"]
    return lines


def edge_path(run, path, definitions):
    body, stop, scope, targets = edge_deck(run, path)
    start, notes = "", []
    if path == "dividers":
        start, notes = " uic", ["* the tspc nodes float in dc, so the run starts from rest as at power-up"]
    lines = [f"{path} edges", *run.includes(kit=True), "", *body, "", ".option rshunt=1e9", *notes,
             f".tran {EDGE_STEP:.3e} {stop:.3e} 0 {EDGE_STEP:.3e}{start}",
             ".control", "run", f"write {path}_edges.raw", ".endc", ".end"]
    run.simulate(f"{path}_edges", lines)
    try:
        vectors = measure.read_raw(run.folder / f"{path}_edges.raw")
    except MeasureError as problem:
        raise BenchError(f"{path} edges: {problem}") from None
    (run.folder / f"{path}_edges.raw").unlink()
    time = vectors["time"]
    if time[-1] < 0.999 * stop:
        raise BenchError(f"{path} edges: the transient stops at {time[-1]:.3g} s")

    elements = measure_noise.flatten(measure_noise.logical_lines("\n".join(body)), definitions)
    touching = measure_noise.connections(elements)
    fixed = {nodes[0] for _, kind, nodes, _ in elements if kind == "v"} | {"vdd", "0"}
    edges, voltages = node_edges(vectors, vdd=run.vdd)
    crossings = {node: when for node, (when, _, _) in edges.items()}

    # every edge of the path, traced back through the blocks in scope
    signs = {}
    for output, direction, after, weight in targets:
        if output.startswith("switch:"):
            output = steering_gate(elements, scope[-1], "vctrl", output.split(":")[1])
        if output not in edges:
            raise BenchError(f"{path} edges: {output} does not switch")
        when, turn, _ = edges[output]
        chosen = when[(when > after) & (turn == direction)]
        if len(chosen) == 0:
            raise BenchError(f"{path} edges: no edge of {output} after {after:.3g} s")
        for node, moment in measure_noise.edge_cone(output, chosen[0], crossings, elements, scope, HOP_S, fixed):
            key = (node, round(moment * 1e15))
            signs[key] = signs.get(key, 0.0) + weight
    nodes = [(node, moment / 1e15) for (node, moment), sign in signs.items() if sign != 0]
    if len(nodes) < 2:
        raise BenchError(f"{path} edges: the traced path holds {len(nodes)} nodes")

    requests, spans = [], []
    for node, moment in nodes:
        when = edges[node][0]
        previous = when[when < moment - 1e-15]
        times = bias_times(time, voltages[node], moment, previous[-1] if len(previous) else time[0])
        slew = abs(np.interp(moment, time, np.gradient(voltages[node], time)))
        spans.append((len(requests), times, slew))
        requests += [(node, moment_) for moment_ in times]

    spectra, admittance = [], []
    for first in range(0, len(requests), NOISE_BATCH):
        batch = requests[first:first + NOISE_BATCH]
        circuits = mini_circuits(elements, touching, voltages, time, batch)
        control = []
        for tag in range(len(batch)):
            control += [f"noise v(o{tag}) vm{tag} dec 1 {NODE_FREQUENCIES[0]:.0e} {NODE_FREQUENCIES[-1]:.0e}",
                        f"let spectrum = noise{2 * tag + 1}.onoise_spectrum", f"echo spectrum {tag} $&spectrum"]
        control.append(f"ac lin 1 {AC_FREQUENCY:.0e} {AC_FREQUENCY:.0e}")
        for tag in range(len(batch)):
            control += [f"let admittance = -1 * i(vm{tag})", "let part = real(admittance)",
                        "let other = imag(admittance)", f"echo admittance {tag} $&part $&other"]
        deck = [f"{path} edge nodes {first}", f'.include "{run.env["SIGNOFF_HEADER"]}"', "", *circuits,
                ".control", *control, ".endc", ".end"]
        log = run.simulate(f"{path}_nodes_{first // NOISE_BATCH}", deck)
        spectra.append(measure_noise.read_tagged(log, "spectrum", len(batch)) ** 2)
        admittance.append(measure_noise.read_tagged(log, "admittance", len(batch)))
    spectra = np.vstack(spectra)
    admittance = np.vstack(admittance)
    frequencies = np.array(NODE_FREQUENCIES)
    if spectra.shape[1] != len(frequencies):
        raise BenchError(f"{path} edges: node spectra have {spectra.shape[1]} points")

    variance, flicker = 0.0, 0.0
    for (node, moment), (first, times, slew) in zip(nodes, spans):
        rows = range(first, first + len(times))
        conductance = admittance[rows, 0]
        capacitance = admittance[rows, 1] / (2 * math.pi * AC_FREQUENCY)
        if np.any(capacitance <= 0):
            raise BenchError(f"{path} edges: node {node} shows no capacitance")
        parts = [measure_noise.white_and_flicker(frequencies, spectra[row], WHITE_FROM, FLICKER_AT) for row in rows]
        order = np.argsort(times)
        white_part, flicker_part = measure_noise.edge_noise(
            np.asarray(times)[order], conductance[order], capacitance[order],
            np.array([part[0] for part in parts])[order], np.array([part[1] for part in parts])[order], slew)
        sign = signs[(node, round(moment * 1e15))]
        variance += sign ** 2 * white_part
        flicker += sign ** 2 * flicker_part
    return {"variance_s2": variance, "flicker_s2": flicker, "nodes": len(nodes)}


# the estimate

def densities(frequencies, point, target, vco, ilfd, pump, filtering, edges):
    """Time-error density of the divided clock from every source, after the loop's shaping."""
    reference = target / RATIO
    output = target / DIVIDE
    shaping = measure_noise.transfers(frequencies, point["icp"], point["resistance"], point["c1"], point["c2"],
                                      point["kvco"], RATIO, point["lock_corner"])
    to_time = 1 / (point["icp"] * reference) ** 2
    duty = point["on_time"] * reference
    pump_frequencies, pump_spectrum = pump
    filter_frequencies, filter_spectrum = filtering
    filter_current = np.exp(np.interp(np.log(frequencies), np.log(filter_frequencies), np.log(filter_spectrum)))
    result = {
        "vco": shaping["vco"] * oscillator_time_density(frequencies, vco, point["kvco"]),
        "ilfd": shaping["ilfd"] * oscillator_time_density(frequencies, ilfd, point["kvco"] / DIVIDE),
        "pump": shaping["input"] * to_time * measure_noise.pulsed_density(
            frequencies, pump_frequencies, pump_spectrum, duty, 1e8),
        "filter": shaping["input"] * to_time * filter_current,
        "detector": shaping["input"] * measure_noise.sampled_density(
            frequencies, edges["detector"]["variance_s2"], edges["detector"]["flicker_s2"], reference),
        "dividers": shaping["input"] * measure_noise.sampled_density(
            frequencies, edges["dividers"]["variance_s2"], edges["dividers"]["flicker_s2"], reference),
        "output": measure_noise.sampled_density(
            frequencies, edges["output"]["variance_s2"], edges["output"]["flicker_s2"], output),
    }
    reference_density = measure_noise.time_density(np.full(len(frequencies), REFERENCE_FLOOR_DBC), reference)
    result["reference"] = shaping["input"] * reference_density
    return result


def figures_of(frequencies, parts):
    figures = {f"jitter_{name}_ps": measure_noise.rms_jitter(frequencies, parts[name], *BAND) * 1e12
               for name in SOURCES}
    total = sum(parts[name] for name in SOURCES)
    figures["jitter_ps"] = measure_noise.rms_jitter(frequencies, total, *BAND) * 1e12
    figures["jitter_with_reference_ps"] = measure_noise.rms_jitter(frequencies, total + parts["reference"],
                                                                   *BAND) * 1e12
    return figures


def worst_band(results):
    """The band whose total jitter is largest, as (index, figures)."""
    if not results:
        raise NoiseError("no band to judge")
    index = max(range(len(results)), key=lambda position: results[position]["jitter_ps"])
    return index, results[index]


def write_table(path, frequencies, parts, carrier):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        names = [*SOURCES, "reference"]
        writer.writerow(["frequency_hz", "total_dbc_hz", *[f"{name}_dbc_hz" for name in names]])
        total = sum(parts[name] for name in SOURCES)
        columns = [measure_noise.phase_noise_dbc(total, carrier)]
        columns += [measure_noise.phase_noise_dbc(np.maximum(parts[name], 1e-60), carrier) for name in names]
        for row, frequency in enumerate(frequencies):
            writer.writerow([f"{frequency:.6e}", *[f"{column[row]:.3f}" for column in columns]])


def jitter(env, parameters, folder):
    """Random jitter of the 2.0 GHz clock, 10 kHz to 100 MHz, estimated from .noise at the bias points of
    each block's cycle and the oscillators' impulse sensitivities, shaped by the fitted loop."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(name):
            raise BenchError(f"{name} is unset")
    run = Run(env, folder)
    try:
        target, points = loop_points(parameters)
        home = points[0]
        definitions = run.definitions()
        vco = oscillator(run, "vco", home["code"], home["vtune"], target, definitions)
        ilfd = oscillator(run, "ilfd", home["code"], home["vtune"], target / DIVIDE, definitions)
        pump_code = int(parameters["pump"]["code"])
        pump_frequencies, pump, filtering = pump_filter_noise(run, home, pump_code, definitions)
        edges = {path: edge_path(run, path, definitions) for path in ("output", "dividers", "detector")}

        frequencies = np.geomspace(*PLOT_BAND, 241)
        results, tables = [], []
        for point in points:
            parts = densities(frequencies, point, target, vco, ilfd, (pump_frequencies, pump),
                              (pump_frequencies, filtering), edges)
            results.append(figures_of(frequencies, parts))
            tables.append(parts)
        index, figures = worst_band(results)
    except (NoiseError, MeasureError) as problem:
        raise BenchError(f"jitter estimate: {problem}") from None

    write_table(Path(folder) / "phase_noise.csv", frequencies, tables[index], target / DIVIDE)
    carrier = 1 / vco["sensitivity"]["period_s"]
    free_running = oscillator_time_density(np.array([1e6]), vco, home["kvco"])[0]
    figures = dict(figures)
    figures.update({
        "jitter_band_code": points[index]["code"],
        "vco_phase_noise_1mhz_dbc": float(measure_noise.phase_noise_dbc(free_running, carrier)),
        "vco_isf_misfit_pct": 100 * vco["sensitivity"]["misfit"],
        "ilfd_isf_misfit_pct": 100 * ilfd["sensitivity"]["misfit"],
        "ilfd_lock_corner_mhz": points[index]["lock_corner"] / 1e6,
        "jitter_edge_nodes": sum(edge["nodes"] for edge in edges.values()),
        "jitter_cpu_s": run.cpu,
    })
    return figures

