#!/usr/bin/env python3
"""Whole converter on transistors: stage-1 gain, then 12 corrected conversions."""

import concurrent.futures
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice_run  # noqa: E402
from measure import gain, rampfit  # noqa: E402
from model import calibration  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 500e-9
# The supply's PWL has a corner every nanosecond through the ramp, which holds ngspice's step
# there to 1 ns: with its 5 ns largest step the decks lost convergence in the ramp at
# slow_cold and fast_cold (see doc/notes/adc-ramp-supply-ramp.md). The conversions keep 5 ns.
# A 2 us ramp took a third of a deck's time steps, so the ramp is 0.5 us.
RAMP = 0.5e-6
RAMP_STEP = 1e-9
# A source on a node of its own puts time-step breakpoints from 8 to 40 ns after every clock
# edge, where the strobes fall and the DACs connect at every corner. After a quiet stretch the
# step had grown to about 1 ns, and the first step into a strobe then failed with a too small
# time step (see doc/notes/reference-decoupling.md).
GUIDE_WINDOW = (8e-9, 40e-9)
GUIDE_STEP = 1e-9
LSB = 1.0 / 1024
UNITS, FLASH = 16, 15

# inputs in mV, four of them within 5 mV of a stage-1 threshold (-343.75, -31.25, 156.25, 406.25)
LEVELS_MV = [60.0, -480.0, 402.75, -120.0, 250.0, -340.75, 470.0, -33.75, 330.0, -420.0, 160.25, -250.0]
WARMUP = 1

# Each converter deck takes six conversions after its own supply ramp and warm-up, and the
# two decks run beside the gain deck, one ngspice thread each, so all three take about as long.
DECK_CONVERSIONS = 6
CONCURRENT = 3
CONVERT_CYCLES = WARMUP + DECK_CONVERSIONS + 1

# gain deck: r per conversion at one input. A residue is taken as stage 2 samples it, when
# p2e falls. A nanosecond later the switches that open with p2 kick the stage-1 output
# by several percent of the residue, which stage 2 no longer sees. Whether r toggled is then
# judged against the next conversion's r, launched on the clock edge just after. The eight
# counted conversions take each of the eight triples of previous, own and next r once, because
# the residue also remembers the r before it, and a plan that ties the previous r to the next
# one reads that memory as a toggle.
GAIN_INPUT_MV = 10.0
GAIN_BITS = (0, 0, 0, 1, 0, 1, 1, 1, 0, 0)

# The decks run at reltol 1e-4 with KLU. At 3e-4, which took about half the steps, the cold
# corners lost Newton convergence on vdd where the clock generator and the latches wake up,
# and ngspice keeps the tolerance of the start when an option is changed before a resume.
# The tighter vntol and abstol and the default trtol carry the decks through the strobes of
# the switched-capacitor comparators, where they stopped with a too small time step
# (see doc/notes/adc-ramp-supply-ramp.md).
DECK_OPTIONS = ".option klu reltol=1e-4 trtol=7 vntol=1e-7 abstol=1e-13"
STIMULUS = "logic_clock.txt"
LOGIC = "dither_source_{deck}.vvp"
RUNNING = {}

# sources whose power is counted, and their nodes
SUPPLIES = {"vsup": "vdd", "vrp": "vrefp_src", "vrn": "vrefn_src", "vcms": "vcm_src"}


def environment():
    return ngspice_run.environment("adc_ramp", ["HEADER", "NETLIST", "DIR", "VDD", "VCM", "VREFP", "VREFN", "CORNER"])


def clock_edge(cycle):
    return RAMP + 100e-9 + cycle * PERIOD


def staircase(levels_v, offset_v):
    """PWL of one level a conversion, changing in the middle of the previous phi2."""
    points = [(0.0, 0.0), (RAMP, offset_v + levels_v[0])]
    for cycle, level in enumerate(levels_v):
        change = clock_edge(cycle) - 0.3 * PERIOD
        if cycle:
            points += [(change, points[-1][1]), (change + 2e-9, offset_v + level)]
    return " ".join(f"{time:.4e} {value:.6f}" for time, value in points)


def bits_pwl(bits, vdd):
    """PWL of a digital input that changes 5 ns after each rising clock edge."""
    points = [(0.0, 0.0), (RAMP, vdd * bits[0])]
    for cycle, bit in enumerate(bits[1:], start=1):
        change = clock_edge(cycle) + 5e-9
        points += [(change, points[-1][1]), (change + 1e-9, vdd * bit)]
    return " ".join(f"{time:.4e} {value:.4f}" for time, value in points)


def gain_instances():
    taps = " ".join(f"t{k}" for k in range(1, 32))
    return f"""xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd vss clockgen
xbias ib1 ib2 vcmi vdd vss bias
xladder vrefp vrefn {taps} vss ladder
xstage1 vinp vinn res1p res1n {" ".join(f"d1_{k}" for k in range(UNITS))} {" ".join(f"d1b_{k}" for k in range(UNITS))} dither vrefp vrefn vcm vcmi ib1
+ p1 p1b p1e p1eb p2 p2b stb1b {taps} vdd vss stage1
xstage2 res1p res1n res2p res2n {" ".join(f"d2_{k}" for k in range(UNITS))} {" ".join(f"d2b_{k}" for k in range(UNITS))} vss vrefp vrefn vcm vcmi ib2
+ p2 p2b p2e p2eb p1 p1b stb2b {taps} vdd vss stage2"""


def convert_ports():
    return [f"d1_{k}" for k in range(UNITS)] + [f"d2_{k}" for k in range(UNITS)] + [f"d3_{k}" for k in range(FLASH)]


def convert_instances():
    return f"xadc vinp vinn vrefp vrefn vcm clk dither {' '.join(convert_ports())} vdd vss adc"


def supply_ramp(vdd):
    """PWL pairs of a linear ramp from 0 V to vdd with a corner every RAMP_STEP."""
    points = round(RAMP / RAMP_STEP)
    return " ".join(f"{k * RAMP_STEP:.4e} {vdd * k / points:.6f}" for k in range(points + 1))


def strobe_guide():
    """PWL of one half period with a corner every GUIDE_STEP in the strobe window, repeated."""
    points = [(0.0, 0.0)]
    count = round((GUIDE_WINDOW[1] - GUIDE_WINDOW[0]) / GUIDE_STEP)
    for k in range(count + 1):
        points.append((GUIDE_WINDOW[0] + k * GUIDE_STEP, 0.1 * (k % 2)))
    points.append((PERIOD / 2, 0.0))
    pairs = " ".join(f"{time:.4e} {value:.1f}" for time, value in points)
    return f"pwl({pairs} r=0 td={clock_edge(0):.4e})"


def common(env):
    return f"""* models, corner and cells
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/ip/stage1.sp
.include {ROOT}/ip/stage2.sp
.include {ROOT}/ip/flash.sp
.include {ROOT}/ip/adc.sp
{DECK_OPTIONS}

* supply ramp, references and clock through their source impedances
* The references, vcm and inputs ramp with the supply, so that the deck starts from all nodes
* at 0 V, where the operating point always converges. The supply drives vdd directly, because
* with 0.5 ohm in series the strobes stopped the decks with a too small time step.
vsup vdd 0 pwl({supply_ramp(env['vdd'])})
vrp vrefp_src 0 pwl(0 0 {RAMP:.3e} {env['vrefp']})
rrp vrefp_src vrefp 2
vrn vrefn_src 0 pwl(0 0 {RAMP:.3e} {env['vrefn']})
rrn vrefn_src vrefn 2
vcms vcm_src 0 pwl(0 0 {RAMP:.3e} {env['vcm']})
rcm vcm_src vcm 2
vclk clk_src 0 pulse(0 {env['vdd']} {clock_edge(0) - 0.5e-9:.4e} 1n 1n {PERIOD / 2 - 1e-9:.4e} {PERIOD:.4e})
rclk clk_src clk 50

* time-step guide, connected to nothing else
vguide guide 0 {strobe_guide()}
"""


def gain_deck(env, bits=GAIN_BITS, probes=()):
    """Stage 1 at one input with r set per conversion; probes are (name, expression) pairs also read as p2e falls."""
    cycles = len(bits) - 1
    levels = [GAIN_INPUT_MV / 1000] * len(bits)
    stop = clock_edge(cycles) + 20e-9
    measures = ["let res = v(res1p) - v(res1n)"] + [f"let {name} = {expression}" for name, expression in probes]
    for cycle in range(cycles):
        start = clock_edge(cycle) + PERIOD / 2
        measures.append(f"meas tran tp2_{cycle} when v(p2e)={env['vdd'] / 2} fall=1 from={start:.4e}")
        measures.append(f"meas tran res_{cycle} find res at=$&tp2_{cycle}")
        measures += [f"meas tran {name}_{cycle} find {name} at=$&tp2_{cycle}" for name, _ in probes]
    saves = " ".join(["v(res1p) v(res1n) v(p2e)"] + sorted(set(re.findall(r"v\([\w.]+\)", " ".join(e for _, e in probes)))))
    return f"""stage-1 gain with its real loads
{common(env)}
* differential input through 50 ohm a side
vinp inp_src 0 pwl({staircase([level / 2 for level in levels], env['vcm'])})
vinn inn_src 0 pwl({staircase([-level / 2 for level in levels], env['vcm'])})
rinp inp_src vinp 50
rinn inn_src vinn 50

* dither bit from a logic output, 1 ns edges
vr r_src 0 pwl({bits_pwl(bits, env['vdd'])})
rr r_src dither 200

* stage 1 loaded by stage 2
{gain_instances()}
vss vss 0 0

.control
save {saves}
tran 1n {stop:.4e} 0 5n
{chr(10).join(measures)}
rusage time
.endc
.end
"""


def gain_figures(values, vref):
    """Dither-path gain over every counted conversion, and apart for r toggled and r held."""
    kinds = {kind: {0: [], 1: []} for kind in ("toggled", "held")}
    for cycle in range(1, len(GAIN_BITS) - 1):
        bit, following = GAIN_BITS[cycle], GAIN_BITS[cycle + 1]
        kinds["toggled" if following != bit else "held"][bit].append(values[f"res_{cycle}"])
    if any(len(residues) < 2 for sides in kinds.values() for residues in sides.values()):
        sys.exit("adc_ramp: the gain plan needs two toggled and two held conversions of each r")

    def mean(items):
        return sum(items) / len(items)

    figures = {f"gain_dither_{kind}": gain.step_gain(mean(sides[1]), mean(sides[0]), vref) for kind, sides in kinds.items()}
    figures["gain_dither"] = gain.step_gain(mean(kinds["toggled"][1] + kinds["held"][1]),
                                            mean(kinds["toggled"][0] + kinds["held"][0]), vref)
    figures["dither_step_pct"] = 100 * abs(figures["gain_dither_toggled"] - figures["gain_dither_held"]) / figures["gain_dither_held"]
    return figures


def deck_levels(deck):
    """Input levels in mV of one converter deck's conversions."""
    return LEVELS_MV[deck * DECK_CONVERSIONS:(deck + 1) * DECK_CONVERSIONS]


def power_window():
    """Whole clock cycles after the warm-up, over which the power is averaged."""
    return clock_edge(WARMUP), clock_edge(CONVERT_CYCLES - 1)


def convert_deck(env, deck):
    levels_mv = deck_levels(deck)
    levels = [levels_mv[0] / 1000] * WARMUP + [mv / 1000 for mv in levels_mv] + [levels_mv[-1] / 1000]
    stop = clock_edge(CONVERT_CYCLES) + 10e-9
    measures = []
    for index in range(len(levels_mv)):
        cycle = WARMUP + index
        captures = {"d1": ("d1_", UNITS, clock_edge(cycle + 1) + 2e-9),
                    "d2": ("d2_", UNITS, clock_edge(cycle + 1) + PERIOD / 2 + 2e-9),
                    "d3": ("d3_", FLASH, clock_edge(cycle + 2) + 2e-9)}
        for name, (prefix, width, instant) in captures.items():
            for bit in range(width):
                measures.append(f"meas tran {name}_{index}_{bit} find v({prefix}{bit}) at={instant:.5e}")
        measures.append(f"meas tran r_{index} find v(dither) at={clock_edge(cycle) + 100e-9:.5e}")

        # read the residue as stage 2 samples it, where p2e falls
        measures.append(f"meas tran tp2_{index} when v(xadc.p2e)={env['vdd'] / 2} fall=1 from={clock_edge(cycle) + PERIOD / 2:.5e}")
        measures.append(f"meas tran res_{index} find res at=$&tp2_{index}")

    window = power_window()
    for source, node in SUPPLIES.items():
        measures.append(f"let power_{source} = -v({node}) * i({source})")
        measures.append(f"meas tran p_{source} avg power_{source} from={window[0]:.5e} to={window[1]:.5e}")
    saved = " ".join(f"v({node})" for node in convert_ports() + ["dither", "xadc.res1p", "xadc.res1n", "xadc.p2e",
                                                                   *SUPPLIES.values()])
    return f"""whole converter, conversions {deck * DECK_CONVERSIONS} to {deck * DECK_CONVERSIONS + len(levels_mv) - 1}
{common(env)}
* differential input through 50 ohm a side
vinp inp_src 0 pwl({staircase([level / 2 for level in levels], env['vcm'])})
vinn inn_src 0 pwl({staircase([-level / 2 for level in levels], env['vcm'])})
rinp inp_src vinp 50
rinn inn_src vinn 50

* PRBS from the calibration RTL in Icarus, reset released during the supply ramp
* The logic's clock and reset come from a digital stimulus on the bench clock's edges. Bridged
* from the analog clock, every edge event doubled the time steps around it.
.model logic_clock d_source(input_file="{STIMULUS}")
.model to_analog dac_bridge(out_low=0 out_high={env['vdd']} t_rise=1n t_fall=1n)
.model prbs_logic d_cosim simulation="ivlng" sim_args=["{LOGIC.format(deck=deck)}"]
aclock [clk_d rst_d] logic_clock
aprbs [clk_d rst_d] [r_d] prbs_logic
abridge_out [r_d] [r_drv] to_analog
rdither r_drv dither 200

{convert_instances()}
vss vss 0 0

.control
save {saved} {" ".join(f"i({source})" for source in SUPPLIES)}
tran 1n {stop:.4e} 0 5n
let res = v(xadc.res1p) - v(xadc.res1n)
{chr(10).join(measures)}
rusage time
.endc
.end
"""


def logic_stimulus():
    """Clock and reset of the logic: reset pulsed low, released during the ramp, then the clock edges."""
    lines = ["* time clk rst_n", "0 0s 1s", "20e-9 0s 0s", f"{RAMP * 0.7:.4e} 0s 1s"]
    for cycle in range(CONVERT_CYCLES + 1):
        lines.append(f"{clock_edge(cycle):.5e} 1s 1s")
        lines.append(f"{clock_edge(cycle) + PERIOD / 2:.5e} 0s 1s")
    return "\n".join(lines) + "\n"


def build_logic(deck, folder):
    """Compiles the PRBS for one deck, its seed advanced past the conversions of the decks before.

    Extra clock pulses during the ramp did the same, but Icarus then saw time run backwards
    whenever ngspice rejected a time step after one of them.
    """
    command = ["iverilog", "-g2012", f"-Pdither_source.SKIP={deck * DECK_CONVERSIONS}", "-o", LOGIC.format(deck=deck),
               str(ROOT / "benches/cosim/dither_source.sv"), str(ROOT / "rtl/prbs.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"adc_ramp: iverilog failed for deck {deck}: {done.stderr.strip()}")


def parse(name, returncode, text):
    error = ngspice_run.failure("adc_ramp", name, returncode, text)
    if error:
        return None, error
    values = {}
    for key, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        values[key.lower()] = float(number)
    return values, None


def run_all(decks, folder):
    """Runs every deck concurrently, stops them all once one fails, and then exits."""
    results, stopped = {}, False
    with concurrent.futures.ThreadPoolExecutor(max_workers=CONCURRENT) as pool:
        futures = {pool.submit(ngspice_run.simulate, "adc_ramp", text, name, folder, RUNNING): name
                   for name, text in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name] = future.result()

            # stop the other decks, because no figure can be formed without this one
            if not stopped and parse(name, *results[name][:2])[1]:
                stopped = True
                for other, process in list(RUNNING.items()):
                    print(f"adc_ramp: stopping {other}, because {name} failed", flush=True)
                    process.terminate()

    # report CPU time, then every failure
    values, errors, total = {}, [], 0.0
    for name, (returncode, text, cpu) in results.items():
        total += cpu
        print(f"adc_ramp: {name} took {cpu:.1f} s of CPU")
        values[name], error = parse(name, returncode, text)
        if error:
            errors.append(error)
    print(f"cpu_s = {total:.1f}")
    if errors:
        sys.exit("\n".join(errors))
    return values


def decode(values, vdd, count):
    rows = []
    for index in range(count):
        bits = {}
        for name, width in (("d1", UNITS), ("d2", UNITS), ("d3", FLASH)):
            levels = [values[f"{name}_{index}_{bit}"] for bit in range(width)]
            if any(0.2 * vdd < level < 0.8 * vdd for level in levels):
                sys.exit(f"adc_ramp: {name} of conversion {index} is not a logic level: {levels}")
            bits[name] = [int(level > vdd / 2) for level in levels]
        dither = values[f"r_{index}"]
        if 0.2 * vdd < dither < 0.8 * vdd:
            sys.exit(f"adc_ramp: dither of conversion {index} is not a logic level: {dither}")
        rows.append((rampfit.thermometer(bits["d1"], UNITS) - UNITS // 2, rampfit.back_end(bits["d2"], bits["d3"]),
                     1 if dither > vdd / 2 else -1, bits))
    return rows


def record(path, inputs, rows, alpha):
    """Keeps each conversion's codes and dither for a replay through the correction logic."""
    lines = ["input_lsb,d1,d2,d3,r,gain"]
    for x, (_, _, r, bits) in zip(inputs, rows):
        words = ["".join(map(str, reversed(bits[name]))) for name in ("d1", "d2", "d3")]
        lines.append(f"{x:.3f},{words[0]},{words[1]},{words[2]},{r},{alpha:.6f}")
    path.write_text("\n".join(lines) + "\n")


def check_dither_pattern(deck_signs):
    """Both values and both transitions of r, transitions counted within a deck only."""
    signs = [sign for run in deck_signs for sign in run]
    transitions = {(a, b) for run in deck_signs for a, b in zip(run, run[1:]) if a != b}
    if set(signs) != {1, -1} or transitions != {(1, -1), (-1, 1)}:
        sys.exit(f"adc_ramp: the dither took {deck_signs}, which lacks a value or a transition")


def power(deck_values):
    """Average power of each source, signed, over the windows of every converter deck."""
    shares = {}
    for source in SUPPLIES:
        shares[source] = sum(values[f"p_{source}"] for values in deck_values) / len(deck_values)
    return shares


def main():
    env = environment()
    folder = pathlib.Path(env["dir"])
    vref = env["vrefp"] - env["vrefn"]

    # write the stimuli and run all decks
    count = -(-len(LEVELS_MV) // DECK_CONVERSIONS)
    decks = {"stage1_gain": gain_deck(env)}
    (folder / STIMULUS).write_text(logic_stimulus())
    for deck in range(count):
        build_logic(deck, folder)
        decks[f"convert_{deck}"] = convert_deck(env, deck)
    values = run_all(decks, folder)

    figures = gain_figures(values["stage1_gain"], vref)
    for name in ("gain_dither", "gain_dither_toggled", "gain_dither_held"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"dither_step_pct = {figures['dither_step_pct']:.5f}")

    # power over whole cycles after the warm-up
    converts = [values[f"convert_{deck}"] for deck in range(count)]
    shares = power(converts)
    for source, watts in shares.items():
        print(f"power_{source}_mw = {watts * 1e3:.4f}")
    print(f"power_mw = {sum(shares.values()) * 1e3:.4f}")

    # decode and check the dither
    deck_rows = [decode(converts[deck], env["vdd"], len(deck_levels(deck))) for deck in range(count)]
    check_dither_pattern([[row[2] for row in rows] for rows in deck_rows])
    rows = [row for rows in deck_rows for row in rows]

    # fit the input, DAC and dither paths to the converter's own residues
    residues = [converts[deck][f"res_{index}"] for deck in range(count) for index in range(len(deck_levels(deck)))]
    try:
        paths = gain.path_gains([mv / 1000 for mv in LEVELS_MV], [row[0] for row in rows], [row[2] for row in rows],
                                residues, vref)
    except ValueError as error:
        sys.exit(f"adc_ramp: {error}")
    for name in ("gain_input", "gain_dac"):
        print(f"{name} = {paths[name]:.6f}")
    print(f"gain_dither_converter = {paths['gain_dither']:.6f}")
    print(f"residue_fit_rms_mv = {paths['fit_rms_v'] * 1e3:.4f}")

    # correct with the gain deck's dither gain and fit the line
    inputs = [mv / 1000 / (vref * 2 * LSB) for mv in LEVELS_MV]
    codes = [rampfit.corrected_code(k1, b, r, figures["gain_dither"]) for k1, b, r, _ in rows]
    raw = [rampfit.corrected_code(k1, b, r, 1.0) for k1, b, r, _ in rows]
    errors = rampfit.line_errors(inputs, codes)
    record(folder / "conversions.csv", inputs, rows, figures["gain_dither"])
    print("adc_ramp: input_lsb k1 B r residue_mv code error")
    for x, (k1, b, r, _), residue, code, error in zip(inputs, rows, residues, codes, errors):
        print(f"adc_ramp: {x:9.2f} {k1:3d} {b:6.1f} {r:+d} {residue * 1e3:9.3f} {code:9.2f} {error:+6.2f}")
    print(f"uncorrected_error_lsb = {rampfit.max_line_error(inputs, raw):.4f}")
    print(f"max_error_lsb = {rampfit.max_line_error(inputs, codes):.4f}", flush=True)

    # replay the recorded codes through the correction RTL with the measured gain
    try:
        mismatches = calibration.replay(folder / "conversions.csv", folder / "replay")
    except (ValueError, RuntimeError) as error:
        sys.exit(f"adc_ramp: {error}")
    print(f"replay_mismatches = {mismatches}")


if __name__ == "__main__":
    main()
