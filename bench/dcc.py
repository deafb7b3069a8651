import re
import sys
from pathlib import Path

import measure_dcc as measure
import ngspice
from ngspice import BenchError, kit_cells


NS = 1e-9
SETTLE = 80
DECISION = 40
WINDOW = 15
STOP = SETTLE + 2 * measure.BITS * DECISION + 3 * WINDOW
STEP = "2p"
LONGEST = "10p"



def set_code(vdd, name):
    """Control lines that put the vector name on the trim sources, bit by bit."""
    return [f"alter vtrim{bit} dc = {vdd} * (floor({name} / {2 ** bit}) - 2 * floor({name} / {2 ** (bit + 1)}))"
            for bit in range(measure.BITS)]


def control(vdd):
    """The trim search, run in simulated time: one decision every DECISION ns, read from hi at its end."""
    lines = ["save v(out) v(tree) v(hi) i(vsupply_dcc) i(vsupply_dcomp)",
             f"stop when time = {SETTLE}n",
             f"tran {STEP} {STOP}n 0 {LONGEST}"]
    moment = SETTLE
    for phase in range(2):
        lines += [f"alter vchop dc = {vdd * phase}", "let code = 0"]
        for bit in reversed(range(measure.BITS)):
            moment += DECISION
            lines += [f"let trial = code + {2 ** bit}", *set_code(vdd, "trial"),
                      f"stop when time = {moment}n", "resume",
                      "let answer = v(hi)[length(v(hi)) - 1]",
                      f'echo "decision {phase} $&trial $&answer"',
                      f"if answer < {vdd / 2}", "let code = trial", "end"]
        lines += [f"let code{phase} = code"]

    # neighbours for the step, then the final code
    lines += ["let final = floor((code0 + code1 + 1) / 2)",
              "let below = final - 1", "if below < 0", "let below = 0", "end",
              "let above = final + 1", "if above > 63", "let above = 63", "end",
              'echo "codes $&code0 $&code1 $&final $&below $&above"']
    for name in ("below", "above", "final"):
        moment += WINDOW
        lines += [*set_code(vdd, name), f"stop when time = {moment}n", "resume"]
    lines += [f"meas tran current_dcc avg i(vsupply_dcc) from={STOP - WINDOW + 3}n to={STOP - 2}n",
              f"meas tran current_dcomp avg i(vsupply_dcomp) from={SETTLE + 2 * DECISION}n to={SETTLE + 8 * DECISION}n",
              "wrdata waves.txt v(out) v(tree)"]
    return lines


def deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    logic = [f"vtrim{bit} trim{bit}_src 0 dc {vdd if bit == 5 else 0}" for bit in range(measure.BITS)]
    logic += [f"xtrim{bit} trim{bit} trim{bit}_src vlogic 0 sg13g2_buf_1" for bit in range(measure.BITS)]
    lines = [
        "dcc bench: c2c, dcc and dcomp with the chopped trim search",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f'.include "{kit_cells()}"',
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
        "vtankp tankp 0 sin({vdd} 0.4 2e9)",
        "vtankn tankn 0 sin({vdd} -0.4 2e9)",
        "rtankp tankp inp 50",
        "rtankn tankn inn 50",
        "",
        "* 100 MHz logic clock and logic inputs through kit cells",
        "vclock clock_src 0 pulse({vdd} 0 5n 30p 30p 4.97n 10n)",
        "xclock ck clock_src vlogic 0 sg13g2_inv_1",
        "vchop chop_src 0 dc 0",
        "xchop chop chop_src vlogic 0 sg13g2_buf_1",
        *logic,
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
        "",
        ".control",
        *control(vdd),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log, vdd):
    """Decisions, codes and supply currents from the log, each checked."""
    decisions = [[], []]
    for phase, trial, answer in re.findall(r"^decision (\d) (\d+) (\S+)", log, re.M):
        level = float(answer)
        if vdd * 0.2 < level < vdd * 0.8:
            raise BenchError(f"hi sat at {level:.3f} V at trial {trial}, no logic level")
        decisions[int(phase)].append((int(trial), level > vdd / 2))
    codes = re.findall(r"^codes (\d+) (\d+) (\d+) (\d+) (\d+)", log, re.M)
    currents = dict(re.findall(r"^(current_dcc|current_dcomp)\s*=\s*(\S+)", log, re.M))
    if len(codes) != 1 or any(len(phase) != measure.BITS for phase in decisions) or len(currents) != 2:
        raise BenchError("the trim search log lacks decisions, codes or currents")
    return decisions, [int(code) for code in codes[0]], {name: float(value) for name, value in currents.items()}


def replay(decisions):
    """The code that the logic's search reaches from the logged answers, which must match the logged trials."""
    answers = dict(decisions)
    code, trials = measure.search(lambda trial: answers[trial])
    if trials != [trial for trial, _ in decisions]:
        raise BenchError(f"logged trials {[trial for trial, _ in decisions]} are not the search's {trials}")
    return code


def run(env):
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    log, seconds = ngspice.run(folder, "dcc_search", deck(env))
    decisions, codes, currents = parse(log, vdd)
    code0, code1, final, below, above = codes
    if [replay(decisions[0]), replay(decisions[1])] != [code0, code1] or final != measure.mean_code(code0, code1):
        raise BenchError(f"codes {codes} do not follow from the logged decisions")

    columns = measure.read_columns(folder / "waves.txt", 2)
    edges = {"untrimmed": SETTLE - 20}
    moment = SETTLE + 2 * measure.BITS * DECISION
    for name in ("below", "above", "final"):
        edges[name] = moment + 3
        moment += WINDOW
    duties = {}
    for name, start in edges.items():
        end = start + (20 if name == "untrimmed" else WINDOW - 4)
        time, out, tree = measure.window(columns, start * NS, end * NS)
        duties[name] = measure.duty(time, out, vdd / 2)
        if name == "final":
            duties["tree"] = measure.duty(time, tree, vdd / 2)
            frequency = 1 / measure.period(time, out, vdd / 2)
    if not 1.9e9 < frequency < 2.1e9:
        raise BenchError(f"clk_out runs at {frequency / 1e9:.3f} GHz, not 2.0 GHz")
    step = (duties["above"] - duties["below"]) / max(above - below, 1)
    power = -vdd * (currents["current_dcc"] + currents["current_dcomp"]) * 1e3

    print(f"duty_pct = {duties['final']:.3f}")
    print(f"duty_tree_pct = {duties['tree']:.3f}")
    print(f"trim_code = {final}")
    print(f"trim_code_chop0 = {code0}")
    print(f"trim_code_chop1 = {code1}")
    print(f"duty_untrimmed_pct = {duties['untrimmed']:.3f}")
    print(f"duty_step_pct = {step:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"power_dcc_mw = {-vdd * currents['current_dcc'] * 1e3:.4f}")
    print(f"power_dcomp_mw = {-vdd * currents['current_dcomp'] * 1e3:.4f}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    sys.exit(ngspice.main("dcc", run, (ValueError, OSError)))
