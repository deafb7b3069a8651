import re
import resource
import subprocess
import sys
from pathlib import Path

import measure_dcc as measure
import ngspice
from ngspice import ERRORS, BenchError, kit_cells

CYCLE = 0.5e-9
WARM = 6 * CYCLE
EDGE = 2 * CYCLE
FIRST_LOOK = CYCLE
NEXT_LOOK = CYCLE / 2
LONGEST_EVALUATION = 9 * CYCLE
SETTLE = CYCLE
FINAL = EDGE + 2 * CYCLE
LIMIT = EDGE + LONGEST_EVALUATION + SETTLE + CYCLE
STEP = "2p"
LONGEST = "10p"
PHASE = 270
START_CODE = 32
TOLERANCE = 0.5e-3
ATTEMPTS = 5
MARGIN = 2.0
REFERENCE_START = 80e-9
REFERENCE_HOLD = 40e-9
REFERENCE_WINDOW = 15e-9
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_16")

# bench sources and logic inputs, which each operating point solves afresh
UNHELD = ("vc2c", "vdcc", "vdcomp", "vlogic", "vtree", "en", "tankp", "tankn", "clock_src", "ck", "chop_src",
          "chop", "xdcomp.chopb")
UNHELD_PREFIXES = ("trim", "xclock.")

AVERAGE1 = ("xdcomp.avg1", "xdcomp.xcc1.")
AVERAGE = ("xdcomp.avg", "xdcomp.xcc2.")
HALF1 = ("xdcomp.half1", "xdcomp.xch1.")
HALF = ("xdcomp.half", "xdcomp.xch2.")
PLUS = ("xdcomp.inp", "xdcomp.xkickp.")
MINUS = ("xdcomp.inn", "xdcomp.xkickn.")
LATCH = ["v(xdcomp.outp)", "v(xdcomp.outn)", "v(xdcomp.setp)", "v(xdcomp.rstp)", "v(xdcomp.q)", "v(xdcomp.qb)",
         "v(xdcomp.sel)", "v(hi)"]
WAVES = ["v(out)", "v(tree)", "i(vsupply_c2c)", "i(vsupply_dcc)", "i(vsupply_dcomp)"]


def kit_subcircuits(folder):
    """The kit cells that the bench itself places, copied from the kit's netlist so that every reset
    parses a few cells and not the whole library."""
    text = kit_cells().read_text()
    blocks = []
    for name in KIT_CELLS:
        found = re.search(rf"^\.subckt {name}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not found:
            raise BenchError(f"the kit netlist has no {name}")
        blocks.append(found.group(0))
    path = folder / "dcc_kit_cells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


def deck(env, cells, held=()):
    lines = [
        "dcc bench: c2c, dcc and dcomp with the chopped trim search",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{cells}"',
        f".param code={START_CODE} chop=0",
        "",
        "* supplies, one a block for power",
        "vsupply_c2c vc2c 0 {vdd}",
        "vsupply_dcc vdcc 0 {vdd}",
        "vsupply_dcomp vdcomp 0 {vdd}",
        "vsupply_logic vlogic 0 {vdd}",
        "vsupply_tree vtree 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        "* divider tank, 0.8 V peak differential around vdd through 50 ohm",
        "* each run starts at the trough of tankp, away from the input crossings, where a restart disturbs the chain least",
        f"vtankp tankp 0 sin({{vdd}} 0.4 2e9 0 0 {PHASE})",
        f"vtankn tankn 0 sin({{vdd}} -0.4 2e9 0 0 {PHASE})",
        "rtankp tankp inp 50",
        "rtankn tankn inn 50",
        "",
        "* logic clock through a kit inverter, switched at run time",
        "vclock clock_src 0 dc {vdd}",
        "xclock ck clock_src vlogic 0 sg13g2_inv_1",
        "",
        "* static logic inputs through 1 kohm, set before each run",
        "vchop chop_src 0 dc {vdd*chop}",
        "rchop chop_src chop 1k",
    ]
    for bit in range(measure.BITS):
        lines += [f"vtrim{bit} trim{bit}_src 0 dc {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}",
                  f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
    lines += [
        "",
        "* chain",
        "xc2c vc2c 0 inp inn clk_in clk_inb en c2c",
        "xdcc vdcc 0 clk_in out outb trim0 trim1 trim2 trim3 trim4 trim5 en dcc",
        "xdcomp vdcomp 0 out ck chop hi dcomp",
        "xroot tree out vtree 0 sg13g2_buf_16",
        "",
        "* loads, estimated wire and the divider on the c2c complement",
        "cwire_in clk_in 0 5f",
        "xdivider divider_in clk_inb vlogic 0 sg13g2_inv_2",
        "cwire_out out 0 50f",
        "cwire_tree tree 0 100f",
        "xcomplement outb_load outb vlogic 0 sg13g2_inv_1",
    ]
    if held:
        lines += ["", "* state carried from one run to the next"]
        lines.append(".param " + " ".join(f"state{index}=0" for index in range(len(held))))
        lines += [f".ic v({node})={{state{index}}}" for index, node in enumerate(held)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Simulator:
    """ngspice in pipe mode, driven one batch of commands at a time."""

    def __init__(self, folder, name, text):
        self.folder = folder
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.batches = 0

    def send(self, *commands):
        self.batches += 1
        marker = f"batch {self.batches} done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice quit before {commands[0]}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise BenchError(f"ngspice quit during {commands[0]}")
        text = "".join(lines)
        if ERRORS.search(text):
            raise BenchError(f"ngspice failed during {commands[0]}; see {self.log.name}")
        return text

    def values(self, text):
        return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.M)}

    def table(self, name, vectors):
        self.send("set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(vectors))
        return measure.read_table(self.folder / f"{name}.txt", ["time", *vectors])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def held_nodes(values):
    return sorted(name for name in values if "#" not in name and name not in UNHELD
                  and not name.startswith(UNHELD_PREFIXES))


def members(nodes, group):
    found = [node for node in nodes if node == group[0] or node.startswith(group[1])]
    if group[0] not in found:
        raise BenchError(f"node {group[0]} is missing from the netlist")
    return found


class Chain:
    """The chain in one ngspice session, as a sequence of short runs. The code changes once the comparator
    has decided, and the next run starts from the state a cycle or more later, with the comparator's input
    networks moved to their settled levels at the new code."""

    def __init__(self, simulator, vdd, nodes, operating):
        self.simulator = simulator
        self.vdd = vdd
        self.nodes = nodes
        self.operating = operating
        self.code = START_CODE
        self.chop = 0
        self.now = 0.0
        self.paused = False
        self.snapshot = None
        self.quiet = None
        self.decisions = []
        self.levels = {}
        self.reruns = 0
        self.longest = 0.0

    def restart(self, state):
        commands = [f"alterparam state{index}={state[node]:.12g}" for index, node in enumerate(self.nodes)]
        commands += [f"alterparam code={self.code}", f"alterparam chop={self.chop}", "reset"]
        self.simulator.send(*commands)

    def advance(self, moment, *commands):
        self.simulator.send(*commands, f"stop when time = {moment:.4g}", "resume")
        self.now = moment

    def record(self, name):
        self.snapshot = self.simulator.table(name, ["v(out)", *[f"v({node})" for node in self.nodes]])
        return self.snapshot

    def warm(self):
        state = dict(self.operating)
        for group in (AVERAGE1, AVERAGE, PLUS):
            for node in members(self.nodes, group):
                state[node] = self.operating[HALF[0]]
        self.restart(state)
        self.simulator.send(f"tran {STEP} {WARM} 0 {LONGEST}")
        self.quiet = self.record("warm")
        end = self.snapshot["time"][-1]
        return measure.mean(self.snapshot["time"], self.snapshot["v(out)"], end - CYCLE, end)

    def move(self, code, chop):
        """Apply the next code (and chop) where the last decision paused, and run on for the settling time
        to a whole number of cycles."""
        if (code, chop) == (self.code, self.chop):
            return
        if not self.paused:
            raise BenchError(f"code {code} and chop {chop} follow no decision")
        self.code, self.chop = code, chop
        moment = -(-round((self.now + SETTLE) / (CYCLE / 4)) // 4) * CYCLE
        self.advance(moment, *[f"alter vtrim{bit} dc = {self.vdd * ((code >> bit) & 1)}" for bit in range(measure.BITS)],
                     f"alter vchop dc = {self.vdd * chop}", f"alter vclock dc = {self.vdd}")
        self.paused = False
        self.record("change")

    def precharged(self, target):
        """The last state with the averaging network moved to target and the half-supply network to its
        operating point, each latch input following the network that chop connects it to. The first
        averaging node keeps the ripple of the last state. The second keeps the ripple it had at the last
        clock edge, because the comparator's kickback since then has moved it by a few mV."""
        data, quiet = self.snapshot, self.quiet
        state = {node: data[f"v({node})"][-1] for node in self.nodes}
        end = quiet["time"][-1]
        ripple = quiet["v(xdcomp.avg)"][-1] - measure.mean(quiet["time"], quiet["v(xdcomp.avg)"], end - CYCLE, end)
        shifts = [
            (AVERAGE1, target - measure.level_at_end(data["time"], data["v(xdcomp.avg1)"], CYCLE)),
            (AVERAGE, target + ripple - state[AVERAGE[0]]),
            (HALF1, self.operating[HALF1[0]] - state[HALF1[0]]),
            (HALF, self.operating[HALF[0]] - state[HALF[0]]),
        ]
        for group, shift in shifts:
            for node in members(self.nodes, group):
                state[node] += shift
        for side, network in ((PLUS, AVERAGE), (MINUS, HALF)) if self.chop == 0 else ((PLUS, HALF), (MINUS, AVERAGE)):
            for node in members(self.nodes, side):
                state[node] = state[network[0]]
        return state

    def settle(self, target):
        """Run up to the clock edge from a pre-charge at target. Returns the means of clk_out and of the
        averaging node over the last cycle."""
        self.restart(self.precharged(target))
        self.simulator.send(f"stop when time = {EDGE}", f"tran {STEP} {LIMIT} 0 {LONGEST}")
        self.now = EDGE
        data = self.quiet = self.record("settle")
        return [measure.mean(data["time"], data[name], EDGE - CYCLE, EDGE) for name in ("v(out)", "v(xdcomp.avg)")]

    def evaluate(self, code, chop):
        """Raise the logic clock and wait until the StrongARM, its buffers, the latch and hi all hold the decision.
        Returns hi and the duty of the first cycle that the restart has not touched."""
        self.advance(EDGE + FIRST_LOOK, "alter vclock dc = 0")
        while True:
            levels = self.simulator.values(self.simulator.send("print " + " ".join(f"{vector}[length(time)-1]"
                                                                                 for vector in LATCH)))
            try:
                volts = {name[9:-1] if name.startswith("v(xdcomp.") else "hi": levels[f"{name}[length(time)-1]"]
                         for name in LATCH}
            except KeyError:
                raise BenchError(f"the latch nodes were not printed at code {code}") from None
            high = {name: value > self.vdd / 2 for name, value in volts.items()}
            logic = all(abs(value / self.vdd - 0.5) > 0.4 for value in volts.values())
            # both strongarm outputs fall together before one recovers, so each stage must agree with the one before
            taken = high["outp"] != high["outn"] and high["setp"] == high["outp"] != high["rstp"] and \
                high["q"] == high["setp"] != high["qb"]
            passed = high["sel"] == high["qb" if chop == 0 else "q"] != high["hi"]
            if logic and taken and passed:
                break
            if self.now >= EDGE + LONGEST_EVALUATION and logic and taken:
                raise BenchError(f"hi does not follow the latch side that chop {chop} selects, so its sign is wrong")
            if self.now >= EDGE + LONGEST_EVALUATION:
                raise BenchError(f"the comparator did not resolve at code {code}, chop {chop}")
            self.advance(self.now + NEXT_LOOK)
        self.longest = max(self.longest, self.now - EDGE)
        run = self.simulator.table("decision", ["v(out)"])
        moments, volts = measure.window(run["time"], run["v(out)"], CYCLE, EDGE + CYCLE)
        return high["hi"], measure.duty(moments, volts, self.vdd / 2)

    def decide(self, code, chop, known=False):
        """The comparator's answer at code. A decision taken with the averaging node off its settled
        level stands when the offset could only have worked against it; otherwise the run is repeated
        from the measured level. A known answer starts halfway from the half-supply level to the
        predicted one, so that its first run usually stands."""
        self.move(code, chop)
        target = measure.predict(self.levels, code)
        if known:
            target = (target + self.operating[HALF[0]]) / 2
        for _ in range(ATTEMPTS):
            level, average = self.settle(target)
            self.levels[code] = level
            above, duty = self.evaluate(code, chop)
            self.paused = True
            if (above and average - level <= TOLERANCE) or (not above and average - level >= -TOLERANCE):
                self.decisions.append({"code": code, "chop": chop, "duty": duty, "level": level, "hi": above})
                return above
            self.reruns += 1
            target = level
        raise BenchError(f"the averaging nodes at code {code} did not settle within {ATTEMPTS} runs")

    def finish(self, code):
        self.move(code, self.chop)
        target = measure.predict(self.levels, code)
        for _ in range(ATTEMPTS):
            level, average = self.settle(target)
            if abs(average - level) <= TOLERANCE:
                self.advance(FINAL)
                self.paused = True
                return self.simulator.table("final", WAVES)
            self.reruns += 1
            target = level
        raise BenchError(f"the averaging nodes at the final code {code} did not settle within {ATTEMPTS} runs")


def phase_decisions(decisions, chop):
    return [(entry["code"], entry["duty"], entry["hi"]) for entry in decisions if entry["chop"] == chop]


def run(env):
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    cells = kit_subcircuits(folder)

    # nodes of this netlist, from a first session
    probe = Simulator(folder, "dcc_nodes", deck(env, cells))
    try:
        operating = probe.values(probe.send("op", "print all"))
    finally:
        probe.close()
    nodes = held_nodes(operating)
    for group in (AVERAGE1, AVERAGE, HALF1, HALF, PLUS, MINUS):
        members(nodes, group)

    simulator = Simulator(folder, "dcc_search", deck(env, cells, nodes))
    try:
        again = simulator.values(simulator.send("op", "print all"))
        drift = max(abs(again.get(name, float("inf")) - value) for name, value in operating.items())
        if drift > 1e-9:
            raise BenchError(f"the second session's operating point differs by {drift:.3g} V, so its mismatch differs")
        chain = Chain(simulator, vdd, nodes, operating)
        chain.levels[START_CODE] = chain.warm()

        codes = [measure.search(lambda trial: chain.decide(trial, chop))[0] for chop in (0, 1)]
        final = measure.mean_code(*codes)
        last = chain.finish(final)

        # known answers left after the searches, taken last so that the searches take small steps
        for chop in (0, 1):
            for side in measure.unchecked_sides(phase_decisions(chain.decisions, chop), MARGIN):
                chain.decide(0 if side == "low" else measure.TOP_CODE, chop, known=True)
        measure.check_trim_sign([(entry["code"], entry["duty"]) for entry in chain.decisions])
        for chop in (0, 1):
            missing = measure.unchecked_sides(phase_decisions(chain.decisions, chop), MARGIN)
            if missing:
                raise BenchError(f"no code gives a duty clearly {missing[0]} of 50% in chop phase {chop}")
    finally:
        simulator.close()
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    seconds = sum(item.ru_utime + item.ru_stime for item in usage)

    time = last["time"]
    figures = {}
    for name, vector in (("duty_pct", "v(out)"), ("duty_tree_pct", "v(tree)")):
        moments, volts = measure.window(time, last[vector], CYCLE, FINAL)
        figures[name] = measure.duty(moments, volts, vdd / 2)
    frequency = 1 / measure.period(time, last["v(out)"], vdd / 2)
    if not 1.9e9 < frequency < 2.1e9:
        raise BenchError(f"clk_out runs at {frequency / 1e9:.3f} GHz, not 2.0 GHz")
    power = {block: -vdd * measure.mean(time, last[f"i(vsupply_{block})"], CYCLE, FINAL) * 1e3
             for block in ("c2c", "dcc", "dcomp")}
    steps = []
    for chop in (0, 1):
        first, second = [entry for entry in chain.decisions if entry["chop"] == chop][measure.BITS - 2:measure.BITS]
        steps.append(100 * abs(second["level"] - first["level"]) / vdd / abs(second["code"] - first["code"]))

    figures.update({
        "trim_code": final,
        "trim_code_chop0": codes[0],
        "trim_code_chop1": codes[1],
        "duty_untrimmed_pct": chain.decisions[0]["duty"],
        "duty_step_pct": sum(steps) / 2,
        "power_mw": power["dcc"] + power["dcomp"],
        "power_dcc_mw": power["dcc"],
        "power_dcomp_mw": power["dcomp"],
        "power_c2c_mw": power["c2c"],
        "decisions": len(chain.decisions),
        "reruns": chain.reruns,
        "evaluation_ns": chain.longest * 1e9,
        "cpu_s": seconds,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def reference(env):
    """The same searches in one continuous run with the logic clock free-running at 100 MHz and each code
    held for REFERENCE_HOLD, for comparison with the bench's restarted runs."""
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    text = deck(env, kit_subcircuits(folder)).replace("vclock clock_src 0 dc {vdd}",
                                                      "vclock clock_src 0 pulse({vdd} 0 5n 30p 30p 4.97n 10n)")
    simulator = Simulator(folder, "dcc_reference", text)
    moment = [REFERENCE_START]

    def hold(code, chop):
        command = [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(measure.BITS)]
        simulator.send(*command, f"alter vchop dc = {vdd * chop}", f"stop when time = {moment[0] + REFERENCE_HOLD:.4g}",
                       "resume")
        moment[0] += REFERENCE_HOLD

    def decide(code, chop):
        hold(code, chop)
        hi = simulator.table("reference", ["v(hi)"])["v(hi)"][-1]
        if abs(hi / vdd - 0.5) < 0.4:
            raise BenchError(f"hi sat at {hi:.3f} V at code {code}, no logic level")
        print(f"# reference chop {chop} code {code} hi {int(hi > vdd / 2)}", file=sys.stderr)
        return hi > vdd / 2

    try:
        simulator.send(f"stop when time = {REFERENCE_START:.4g}", f"tran {STEP} 2u 0 {LONGEST}")
        codes = [measure.search(lambda trial: decide(trial, chop))[0] for chop in (0, 1)]
        final = measure.mean_code(*codes)
        hold(final, 1)
        data = simulator.table("reference", ["v(out)"])
    finally:
        simulator.close()
    moments, volts = measure.window(data["time"], data["v(out)"], moment[0] - REFERENCE_WINDOW, moment[0])
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"duty_pct = {measure.duty(moments, volts, vdd / 2):.4f}")
    print(f"trim_code = {final}")
    print(f"trim_code_chop0 = {codes[0]}")
    print(f"trim_code_chop1 = {codes[1]}")
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")


if __name__ == "__main__":
    bench = reference if sys.argv[1:] == ["reference"] else run
    sys.exit(ngspice.main("dcc", bench, (ValueError, OSError)))
