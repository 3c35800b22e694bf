"""Comparator and sampling figures of the converter model"""

import concurrent.futures
import pathlib
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import model_stage1  # noqa: E402
import ngspice_run  # noqa: E402

BENCH = "model"
CONCURRENT = 2
UNITS = 16
TAPS = 32

# offset deck: comparators with their own taps, drives and bias cells, one comparison every 40 ns
# Six comparisons from a 12 mV step reach 23.6 mV either side and end within 0.375 mV. Each
# comparator is one sample as the comparator_offset bench draws it (30 of them), bias cell
# included, because the bias cell's mismatch moves vcmi and with it the kick offset. With one
# shared bias cell, 16 comparators gave 2.0 mV at fast_cold against 3.7 mV there.
OFFSET_COMPARATORS = 30
OFFSET_SEED = 11
OFFSET_PERIOD = 40e-9
OFFSET_COMPARISONS = 6
OFFSET_FIRST_STEP = 12e-3
OFFSET_WINDOW = (36.5e-9, 2.5e-9)

# converter timing of the threshold and lag decks
PERIOD = 500e-9
FIRST_CLOCK = 200e-9
GUIDE_WINDOW = (8, 30)

# threshold deck: each target with the comparator that shares its taps, on a ladder of its own
# Four conversions from a 4 mV step reach 7.5 mV either side and end within 0.5 mV.
TARGETS = {"outer": 15, "inner": 8}
PARTNERS = {"outer": 0, "inner": 7}
THRESHOLD_CONVERSIONS = 4
THRESHOLD_FIRST_STEP = 4e-3
THRESHOLD_WINDOW = (60e-9, 2.5e-9)

# lag deck: the input falls on a parabola to its vertex and rises again, so its slope passes
# linearly through zero while the networks track, just before the sampling edge
PARABOLA_START = 395e-9
PARABOLA_VERTEX = 435e-9
PARABOLA_SLOPE = 3e6
LAG_FIT = (420e-9, 446e-9)
LAG_STEP = 1e-9


def fail(reason):
    sys.exit(f"{BENCH}: {reason}")


def tap_level(env, tap):
    return env["vrefn"] + tap * (env["vrefp"] - env["vrefn"]) / TAPS


def taps(index):
    """Ladder taps of stage-1 comparator index, as refp and refn."""
    return 2 * index + 1, TAPS - 1 - 2 * index


def threshold(env, index):
    high, low = taps(index)
    return tap_level(env, high) - tap_level(env, low)


def resistor(name, first, second, ohms):
    """Kit rsil, 4 um wide, 50 ohm for every 27.6 um as in the ladder."""
    return f"x{name} {first} {second} 0 rsil w=4u l={27.6 * ohms / 50:.3f}u"


def search_step(first, period, window):
    """Current into a 1 F node that moves it by first in the first window, halving every period."""
    _, width = window
    return first * np.log(2) / (period * (1 - 2 ** (-width / period)))


def offset_deck(env, header, count=OFFSET_COMPARATORS):
    vdd, period = env["vdd"], OFFSET_PERIOD
    stop = OFFSET_COMPARISONS * period
    level = threshold(env, TARGETS["outer"])
    start, width = OFFSET_WINDOW
    gain = search_step(OFFSET_FIRST_STEP, period, OFFSET_WINDOW)
    high, low = taps(TARGETS["outer"])
    lines = []
    for k in range(count):
        lines += [
            f"* comparator {k}",
            resistor(f"rhigh{k}", "taphigh", f"high{k}", 50),
            f"xdechigh{k} high{k} 0 cap_cmim w=36.5u l=36.5u",
            resistor(f"rlow{k}", "taplow", f"low{k}", 50),
            f"xdeclow{k} low{k} 0 cap_cmim w=36.5u l=36.5u",
            f"bsearch{k} search{k} 0 i={{{gain:.6e}*v(gate)*(2*v(q{k})/{vdd}-1)"
            f"*exp(-ln(2)*(time-{start:.4e})/{period:.4e})*u({stop:.4e}-time)}}",
            f"csearch{k} search{k} 0 1",
            f"rsearch{k} search{k} 0 1e12",
            f"bdrivep{k} drivep{k} 0 v={{{env['vcm']}+({level:.6f}+v(search{k}))/2}}",
            f"bdriven{k} driven{k} 0 v={{{env['vcm']}-({level:.6f}+v(search{k}))/2}}",
            resistor(f"rinp{k}", f"drivep{k}", f"inp{k}", 100),
            resistor(f"rinn{k}", f"driven{k}", f"inn{k}", 100),
            f"xloadp{k} inp{k} 0 cap_cmim w=36.5u l=36.5u",
            f"xloadn{k} inn{k} 0 cap_cmim w=36.5u l=36.5u",
            f"xbias{k} vdd vdd vcmi{k} vdd 0 bias",
            f"xcmp{k} inp{k} inn{k} high{k} low{k} vcmi{k} track trackb sample settle settleb strobeb "
            f"q{k} qb{k} vdd 0 comparator",
            f"xloadq{k} q{k} 0 cparasitic c=8f",
            f"xloadqb{k} qb{k} 0 cparasitic c=8f",
        ]
    measures = [f"meas tran threshold{k} find v(search{k}) at={stop:.4e}" for k in range(count)]
    return f"""comparator offset, {count} mismatch draws at taps {high} and {low}
.include {header}
.include {env['netlist']}
.option klu

* supply, each bias cell's OTA sinks on it
vsupply vdd 0 {vdd}

* tap levels, each comparator behind its own 50 ohm and 2 pF
vtaphigh taphigh 0 {tap_level(env, high):.6f}
vtaplow taplow 0 {tap_level(env, low):.6f}

* phases through kit inverters
* Each cycle tracks for 20 ns, samples, moves the plates to the taps at 23 ns and strobes 10 ns later.
vtracksrc trackin 0 pulse({vdd} 0 21n 200p 200p 19n {period:.4e})
xtrackb trackb trackin vdd 0 sg13g2_inv_16
xtrack track trackb vdd 0 sg13g2_inv_16
vsamplesrc samplein 0 pulse(0 {vdd} 20n 200p 200p 20n {period:.4e})
xsample sample samplein vdd 0 sg13g2_inv_4
vsettlesrc settlein 0 pulse(0 {vdd} 23n 200p 200p 15n {period:.4e})
xsettle settleb settlein vdd 0 sg13g2_inv_16
xsettleb settle settleb vdd 0 sg13g2_inv_16
vstrobesrc strobein 0 pulse(0 {vdd} 33n 200p 200p 5n {period:.4e})
xstrobe strobeb strobein vdd 0 sg13g2_inv_8

* search window after each decision
* The input moves against the decision by a step that halves every comparison.
vwindow gate 0 pulse(0 1 {start:.4e} 100p 100p {width - 1e-10:.4e} {period:.4e})

{chr(10).join(lines)}

.control
save {' '.join(f'v(search{k})' for k in range(count))}
tran 2n {stop + 2e-9:.4e}
{chr(10).join(measures)}
{chr(10).join(f'print threshold{k}' for k in range(count))}
rusage time
.endc
.end
"""


def clock_edge(cycle):
    """Falling clock edge of a conversion, where stage 1 samples."""
    return FIRST_CLOCK + PERIOD / 2 + cycle * PERIOD


def strobe_guide(cycles):
    """PWL with a corner every nanosecond where the stage-1 strobes fall."""
    points = ["0 0"]
    for cycle in range(cycles):
        for step in range(GUIDE_WINDOW[0], GUIDE_WINDOW[1] + 1):
            points.append(f"{clock_edge(cycle) + step * 1e-9:.4e} {0.1 * (step % 2):.1f}")
    return " ".join(points)


def converter_common(env, title):
    vdd = env["vdd"]
    return f"""{title}
.include {env['header']}
.include {env['netlist']}

* tolerances of the converter decks, which carry the strobes of the switched-capacitor comparators
.option klu trtol=7 vntol=1e-7 abstol=1e-13

* supply ramp, references and common mode through their source impedances
* Every source starts at 0 V, so the transient starts from all nodes at 0 V without an operating
* point. With the MDAC's floating plates, gmin and source stepping both failed at slow_cold.
vsupply vdd 0 pwl(0 0 20n {vdd})
vrp vrefpsrc 0 pwl(0 0 20n {env['vrefp']})
vrn vrefnsrc 0 pwl(0 0 20n {env['vrefn']})
vcms vcmsrc 0 pwl(0 0 20n {env['vcm']})
{resistor('rcm', 'vcmsrc', 'vcm', 2)}

* clock, phases and top-plate bias
vclock clocksrc 0 pulse(0 {vdd} {FIRST_CLOCK - 0.5e-9:.4e} 1n 1n {PERIOD / 2 - 1e-9:.4e} {PERIOD:.4e})
{resistor('rclock', 'clocksrc', 'clk', 50)}
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb stb1b stb2b vdd 0 clockgen
xbias ib1 vdd vcmi vdd 0 bias
"""


def ladder(suffix=""):
    nodes = " ".join(f"t{k}{suffix}" for k in range(1, TAPS))
    return f"""{resistor('rrp' + suffix, 'vrefpsrc', 'vrefp' + suffix, 2)}
{resistor('rrn' + suffix, 'vrefnsrc', 'vrefn' + suffix, 2)}
xladder{suffix} vrefp{suffix} vrefn{suffix} {nodes} 0 ladder"""


def comparator(index, inputs, suffix=""):
    high, low = taps(index)
    return "\n".join([
        f"xcmp{index}{suffix} {inputs[0]} {inputs[1]} t{high}{suffix} t{low}{suffix} vcmi p1 p1b p1e p2 p2b stb1b "
        f"d{index}{suffix} db{index}{suffix} vdd 0 comparator",
        f"xloadd{index}{suffix} d{index}{suffix} 0 cparasitic c=8f",
        f"xloaddb{index}{suffix} db{index}{suffix} 0 cparasitic c=8f"])


def threshold_deck(env):
    vdd = env["vdd"]
    start = clock_edge(0) + THRESHOLD_WINDOW[0]
    stop = start + (THRESHOLD_CONVERSIONS - 1) * PERIOD + THRESHOLD_WINDOW[1] + 2e-9
    gain = search_step(THRESHOLD_FIRST_STEP, PERIOD, THRESHOLD_WINDOW)
    groups = []
    for name, index in TARGETS.items():
        groups.append(f"""* {name} comparator and the one that shares its taps
{ladder('_' + name)}
bsearch_{name} search_{name} 0 i={{{gain:.6e}*v(gate)*(2*v(d{index}_{name})/{vdd}-1)*exp(-ln(2)*(time-{start:.4e})/{PERIOD:.4e})*u({stop:.4e}-time)}}
csearch_{name} search_{name} 0 1
rsearch_{name} search_{name} 0 1e12
binp_{name} inpsrc_{name} 0 v={{v(vcmsrc)+({threshold(env, index):.6f}+v(search_{name}))/2}}
binn_{name} innsrc_{name} 0 v={{v(vcmsrc)-({threshold(env, index):.6f}+v(search_{name}))/2}}
{resistor('rinp_' + name, 'inpsrc_' + name, 'vinp_' + name, 50)}
{resistor('rinn_' + name, 'innsrc_' + name, 'vinn_' + name, 50)}
{comparator(index, ('vinp_' + name, 'vinn_' + name), '_' + name)}
{comparator(PARTNERS[name], ('vinp_' + name, 'vinn_' + name), '_' + name)}""")
    measures = []
    for name in TARGETS:
        measures += [f"meas tran shift_{name} find v(search_{name}) at={stop:.4e}", f"print shift_{name}"]
    return f"""{converter_common(env, 'stage-1 comparator thresholds on the ladder')}
* search timing
* The input starts on the ideal threshold and the first decision already counts. 60 ns after each
* sampling edge the input moves against the target's decision by a step that halves every conversion.
vwindow gate 0 pulse(0 1 {start:.4e} 100p 100p {THRESHOLD_WINDOW[1] - 1e-10:.4e} {PERIOD:.4e})

* time-step guide, connected to nothing else
* Without breakpoints in the strobe windows the step grew to about 1 ns over the quiet part of a
* phase, and the first step into a strobe failed with a too small time step at the cold corners.
vguide guide 0 pwl({strobe_guide(THRESHOLD_CONVERSIONS)})

{chr(10).join(groups)}

.control
save {' '.join(f'v(search_{name})' for name in TARGETS)}
tran 2n {stop:.4e} 0 2n uic
{chr(10).join(measures)}
rusage time
.endc
.end
"""


def lag_deck(env, step=LAG_STEP):
    vdd = env["vdd"]
    curvature = PARABOLA_SLOPE / (PARABOLA_VERTEX - PARABOLA_START)
    parabola = f"{curvature / 4:.6e}*(max(time,{PARABOLA_START:.4e})-{PARABOLA_VERTEX:.4e})**2"
    decisions = " ".join("high" if k < UNITS // 2 else "low" for k in range(UNITS))
    inverse = " ".join("low" if k < UNITS // 2 else "high" for k in range(UNITS))
    bottoms = {side: " ".join(f"b{side}{k}" for k in range(UNITS)) for side in "pn"}
    columns = ["v(vinp)-v(vinn)", "v(xcore.topp)-v(xcore.topn)"]
    columns += [f"v(xcmp{index}.gatep)-v(xcmp{index}.gaten)" for index in TARGETS.values()]
    saves = ["v(vinp)", "v(vinn)", "v(xcore.topp)", "v(xcore.topn)"]
    saves += [f"v(xcmp{index}.gatep) v(xcmp{index}.gaten)" for index in TARGETS.values()]
    return f"""{converter_common(env, 'stage-1 tracking lags')}
{ladder()}

* differential input through 50 ohm a side
binp inpsrc 0 v={{v(vcmsrc)+{parabola}}}
binn innsrc 0 v={{v(vcmsrc)-{parabola}}}
{resistor('rinp', 'inpsrc', 'vinp', 50)}
{resistor('rinn', 'innsrc', 'vinn', 50)}

* decisions of a mid-scale input and the dither bit, held from logic outputs
vhigh highsrc 0 pwl(0 0 20n {vdd})
{resistor('rhigh', 'highsrc', 'high', 200)}
vlow lowsrc 0 0
{resistor('rlow', 'lowsrc', 'low', 200)}
{resistor('rdither', 'lowsrc', 'dither', 200)}

* stage-1 MDAC with its input and reference switches
xbootp vinp {bottoms['p']} p1 p1b vdd 0 bootstrap
xbootn vinn {bottoms['n']} p1 p1b vdd 0 bootstrap
xdac {bottoms['p']} bpd {bottoms['n']} bnd {decisions} {inverse} dither p1 p2 p2b stb1b vrefp vrefn vcm vdd 0 dac_switches
xcore {bottoms['p']} bpd {bottoms['n']} bnd res1p res1n vcmi vcm p1 p1b p1e p1eb p2 p2b ib1 vdd 0 mdac1_core

* comparators of the outer and inner tap pairs
{comparator(TARGETS['outer'], ('vinp', 'vinn'))}
{comparator(TARGETS['inner'], ('vinp', 'vinn'))}

.control
save {' '.join(saves)}
tran {step:.4e} {LAG_FIT[1] + 2e-9:.4e} 0 {step:.4e} uic
wrdata sampling_lag.txt {' '.join(columns)}
rusage time
.endc
.end
"""


def offset_figure(values):
    found = np.array([values[f"threshold{k}"] for k in range(OFFSET_COMPARATORS)])
    reach = OFFSET_FIRST_STEP * (2 - 2 ** (1 - OFFSET_COMPARISONS))
    last = OFFSET_FIRST_STEP * 2 ** (1 - OFFSET_COMPARISONS)
    outside = np.flatnonzero(np.abs(found) > reach - last)
    if outside.size:
        fail(f"offset search of comparator {outside[0]} ended at its reach of {reach * 1e3:.1f} mV")
    print(f"{BENCH}: comparator offsets {np.round(found * 1e3, 2).tolist()} mV", flush=True)
    return float(np.std(found, ddof=1) * 1e3)


def threshold_figures(values):
    reach = THRESHOLD_FIRST_STEP * (2 - 2 ** (1 - THRESHOLD_CONVERSIONS))
    last = THRESHOLD_FIRST_STEP * 2 ** (1 - THRESHOLD_CONVERSIONS)
    figures = {}
    for name in TARGETS:
        shift = values[f"shift_{name}"]
        if abs(shift) > reach - last:
            fail(f"threshold search of the {name} comparator ended at its reach of {reach * 1e3:.2f} mV")
        figures[f"threshold_{name}_mv"] = shift * 1e3
    return figures


def lag_figures(path):
    """Tracking lags from the zero crossings of the top-plate voltages against the input's vertex."""
    if not path.exists():
        fail(f"the lag deck wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8:
        fail(f"{path.name} holds {data.shape[1]} columns, not 8")
    time = data[:, 0]
    inside = (time >= LAG_FIT[0]) & (time <= LAG_FIT[1])
    if inside.sum() < 10 or not np.all(np.isfinite(data[inside])):
        fail(f"{path.name} holds too few points between {LAG_FIT[0] * 1e9:.0f} and {LAG_FIT[1] * 1e9:.0f} ns")
    offset = (time[inside] - PARABOLA_VERTEX) * 1e9

    # input vertex at the pins
    pin = np.polyfit(offset, data[inside, 1], 2)
    if pin[0] <= 0:
        fail("the pins show no parabola in the fit window")
    vertex = -pin[1] / (2 * pin[0])

    # top plates cross zero one lag after the vertex
    # The crossing is taken from a quadratic, because the top-plate switches still slow down as vcmi
    # recovers from the start of phase 1, and that bends the line.
    lags = []
    for column in (3, 5, 7):
        fit = np.polyfit(offset, data[inside, column], 2)
        roots = np.roots(fit)
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots > offset[0]) & (roots < offset[-1])]
        if roots.size != 1 or np.polyval(np.polyder(fit), roots[0]) <= 0:
            fail(f"column {column} of {path.name} has no single rising zero crossing in the fit window")
        lags.append(float(roots[0] - vertex))
    mdac, outer, inner = lags
    print(f"{BENCH}: lags {mdac:.3f} ns (MDAC), {outer:.3f} ns (outer comparator), "
          f"{inner:.3f} ns (inner comparator)", flush=True)
    comparator = outer if abs(mdac - outer) >= abs(mdac - inner) else inner
    return {"lag_mdac_ns": mdac, "lag_comparator_ns": comparator}


def measure(env, folder):
    folder = pathlib.Path(folder)
    header = model_stage1.mismatch_header(env["header"], folder, OFFSET_SEED, "comparator_mismatch_header.spice")
    decks = {
        "comparator_offset": offset_deck(env, header),
        "comparator_threshold": threshold_deck(env),
        "sampling_lag": lag_deck(env),
    }
    needed = {
        "comparator_offset": [f"threshold{k}" for k in range(OFFSET_COMPARATORS)],
        "comparator_threshold": [f"shift_{name}" for name in TARGETS],
        "sampling_lag": [],
    }
    (folder / "sampling_lag.txt").unlink(missing_ok=True)

    # run the decks
    with concurrent.futures.ThreadPoolExecutor(max_workers=CONCURRENT) as pool:
        futures = {name: pool.submit(ngspice_run.simulate, BENCH, text, name, folder) for name, text in decks.items()}
        results = {name: future.result() for name, future in futures.items()}
    values = {name: ngspice_run.parse(BENCH, name, returncode, text, needed[name])
              for name, (returncode, text, _) in results.items()}

    # figures
    figures = {"offset_sigma_mv": offset_figure(values["comparator_offset"])}
    figures.update(threshold_figures(values["comparator_threshold"]))
    figures.update(lag_figures(folder / "sampling_lag.txt"))
    figures["cpu_s"] = sum(cpu for _, _, cpu in results.values())
    return figures


def main():
    env = ngspice_run.environment("model_comparator")
    figures = measure(env, pathlib.Path(env["dir"]))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
