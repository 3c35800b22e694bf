"""Stage-1 parameters of the converter model: OTA transfer, capacitances, settling and gain."""

import pathlib
import re
import sys

import numpy as np

BENCH = "model"
UNITS = 16
MISMATCH_SEED = 7
# The DC closure feeds back a tenth of the output, so the swept offset spans a tenth of the residue
# range. With the whole output fed back the operating point found a stuck output at some corners.
DC_FEEDBACK = 0.1
SWEEP_STEP = 0.0025
SWEEP_SPAN = 0.05
AC_FREQUENCY = 1e6

# gain deck: the first conversion after the supply ramp with r = -1, then one with r = +1. A third
# conversion read 8 uV from the first at typical, so no warm-up conversion is spent.
GAIN_BITS = (0, 1, 0)
PLATE = ("plate", "v(xstage1.bpd)-v(xstage1.bnd)")


def mismatch_header(header_path, folder, seed=MISMATCH_SEED, name="header_mismatch.spice"):
    """Copy of the corner header with the kit's mismatch sections and a fixed seed."""
    text = pathlib.Path(header_path).read_text()
    text = re.sub(r"(?m)^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+[a-z]+_[a-z]+)\s*$", r"\1_mismatch", text)
    for kind in ("MOSlv", "CAP"):
        if not re.search(rf"(?m)^\.lib\s+\S+/corner{kind}\.lib\s+\w+_mismatch$", text):
            sys.exit(f"{BENCH}: the corner header has no corner{kind}.lib section to draw mismatch from")
    text, seeded = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if not seeded:
        text += f"\n.option seed={seed}\n"
    path = pathlib.Path(folder) / name
    path.write_text(text)
    return str(path)


def core_subcircuit(netlist_path):
    """Lines of the extracted stage-1 core in the cell netlist."""
    text = pathlib.Path(netlist_path).read_text()
    found = re.search(r"(?ms)^\.subckt mdac1_core\b.*?^\.ends", text)
    if not found:
        sys.exit(f"{BENCH}: no mdac1_core in {netlist_path}")
    lines = found.group(0).splitlines()
    if not any(line.startswith("Cw") for line in lines):
        sys.exit(f"{BENCH}: mdac1_core carries no extracted wiring; the model needs the drawn core")
    return lines


def wiring(lines):
    """Extracted wiring capacitances as {(net, net): farads}."""
    found = {}
    for line in lines:
        if line.startswith("Cw"):
            _, first, second, value = line.split()[:4]
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + float(value)
    return found


def input_devices(lines, gate):
    """Instance names of the MOS fingers whose gate is the given net."""
    names = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("X") and fields[5].startswith("sg13_lv_") and fields[2] == gate:
            names.append(fields[0].lower())
    if not names:
        sys.exit(f"{BENCH}: no device on {gate} in the extracted core")
    return names


def ladder_load():
    """Stage-1 load in hold: stage 2 tracking through its input switches and its sixteen comparators."""
    taps = " ".join(f"t{k}" for k in range(1, 32))
    lines = ["rladderp vrefp ladderp 50", "rladdern vrefn laddern 50",
             f"xladder ladderp laddern {taps} 0 ladder",
             "xbiasload ibias2 ibspare vcmispare vdd 0 bias",
             "xspare ibspare ibspare vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
             "rs2p outp s2p 31", "rs2n outn s2n 31",
             "xs2 " + " ".join(["s2p"] * UNITS + ["s2n"] * UNITS)
             + " outp2 outn2 vcmi vcm hi lo hi lo lo hi ibias2 vdd 0 mdac2"]
    for k in range(UNITS):
        lines.append(f"xcmp{k} outp outn t{2 * k + 1} t{31 - 2 * k} vcmi hi lo hi lo hi hi d2_{k} d2b_{k} vdd 0 comparator")
        lines.append(f"xgate_d2_{k} d2_{k} 0 cparasitic c=8f")
        lines.append(f"xgate_d2b_{k} d2b_{k} 0 cparasitic c=8f")
    nodesets = " ".join(f"v(d2_{k})=1 v(d2b_{k})=0" for k in range(UNITS))
    lines.append(f".nodeset {nodesets}")
    lines.append(".nodeset v(xbiasload.vbn)=0.37 v(xbiasload.vbp)=0.45 v(vcmispare)=0.38 v(ibias2)=0.6")
    lines.append(".nodeset v(xs2.xota.o1a)=0.4 v(xs2.xota.o1b)=0.4 v(xs2.xota.vb6)=0.75 v(xs2.xota.cmsense)=0.75")
    return "\n".join(lines)


def hold_deck(env, header, devices, loaded, name):
    """DC sweep of the held stage-1 core's output against its summing node, or its closed-loop bandwidth with its load.

    The summing nodes and the CMFB sense nodes float in hold. A 1 TH inductor closes each at DC
    only, near the level that the reset leaves, and a swept offset on the summing-node side moves
    the output over the residue range. Above 1 kHz the loop is the capacitive one. The sweep runs
    from zero offset outward in both directions, because a sweep from one end found a stuck output
    over its first half at slow_cold with the mismatch drawn.
    """
    probes = " ".join(f"@n.xs1.{device}.n{kind}[{quantity}]" for device, kind in devices
                      for quantity in ("cgg", "gm"))
    if loaded:
        analysis = """op
ac dec 40 1k 1g
let h = mag(v(outp) - v(outn))
let h0 = h[0]
let level = h0 / sqrt(2)
meas ac f3db when h=level fall=1
print h0 f3db"""
    else:
        analysis = f"""set wr_singlescale
set wr_vecnames
dc vdiff 0 {SWEEP_SPAN} {SWEEP_STEP}
let vo = v(outp) - v(outn)
let vs = v(xs1.topp) - v(xs1.topn)
wrdata {name}_transfer_up.txt vo vs
dc vdiff 0 {-SWEEP_SPAN} {-SWEEP_STEP}
let vo = v(outp) - v(outn)
let vs = v(xs1.topp) - v(xs1.topn)
wrdata {name}_transfer_down.txt vo vs
op
print {probes}"""
    return f"""model: stage-1 core in hold, OTA transfer
.include {header}
.include {env['netlist']}
.option itl2=500

vsupply vdd 0 {{vdd}}
vcmsrc vcmsrc 0 {{vcm}}
rcm vcmsrc vcm 50
vrefpsrc vrefp 0 {{vrefp}}
vrefnsrc vrefn 0 {{vrefn}}
vhi hi 0 {{vdd}}
vlo lo 0 0

* bias and vcmi
xbias ibias1 ibias2b vcmi vdd 0 bias
xspare1 ibias2b ibias2b vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bottom plates at vcm through 100 ohm, driven differentially for the bandwidth
vbp bpsrc 0 dc {{vcm}} ac 0.5
vbn bnsrc 0 dc {{vcm}} ac -0.5
rbp bpsrc bp 100
rbn bnsrc bn 100
xs1 {" ".join(["bp"] * (UNITS + 1) + ["bn"] * (UNITS + 1))} outp outn vcmi vcm lo hi lo hi hi lo ibias1 vdd 0 mdac1_core
{ladder_load() if loaded else ""}

* DC closure of the floating nodes, with the swept offset
vdiff vd 0 0
edcp dcp 0 vol='{DC_FEEDBACK}*(v(outp)-v(vcm))+v(vcmi)+v(vd)/2'
edcn dcn 0 vol='{DC_FEEDBACK}*(v(outn)-v(vcm))+v(vcmi)-v(vd)/2'
ldcp dcp xs1.topp 1e12
ldcn dcn xs1.topn 1e12
ecm cmdc 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(xs1.xota_vb6)'
lcm cmdc xs1.xota_cmsense 1e12
efs fsdc 0 vol='(v(xs1.xota_o1a)+v(xs1.xota_o1b))/2'
lfs fsdc xs1.xota_cm1s 1e12
.nodeset v(xbias.vbn)=0.37 v(xbias.vbp)=0.45 v(vcmi)=0.38 v(ibias1)=0.6
.nodeset v(xs1.xota_o1a)=0.4 v(xs1.xota_o1b)=0.4 v(xs1.xota_cm1)=0.4 v(xs1.xota_cm1s)=0.4 v(xs1.xota_c1a)=0.2 v(xs1.xota_c1b)=0.2
.nodeset v(xs1.xota_vb6)=0.75 v(xs1.xota_cmsense)=0.75 v(xs1.xota_cmgate)=0.75 v(xs1.xota_tail)=0.8

.control
{analysis}
rusage time
.endc
.end
"""


def cdac_deck(env, header):
    """Every capacitor group of both stage-1 arrays from the current it draws at 1 MHz."""
    ports = [f"b{k}" for k in range(UNITS)] + ["bd", "fb"]
    sources, prints = [], []
    for side in ("p", "n"):
        sources.append(f"xc{side} top {' '.join(f'{port}{side}' for port in ports)} 0 cdac1")
        for port in ports:
            sources.append(f"v{port}{side} {port}{side} 0 0")
            prints.append(f"let c_{port}{side} = imag(i(v{port}{side})) / (2 * pi * {AC_FREQUENCY:g})")
            prints.append(f"print c_{port}{side}")
    return f"""model: stage-1 capacitor arrays
.include {header}
.include {env['netlist']}

* top plates driven, every bottom group held at AC ground
vtop top 0 dc {{vcm}} ac 1
{chr(10).join(sources)}

.control
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
{chr(10).join(prints)}
rusage time
.endc
.end
"""


# A summing node this far from its output's share of the closure means a stuck output stage.
SUMMING_LIMIT = 5e-3


def transfer(folder, name):
    """Output and summing-node voltages of the two DC sweeps that a hold deck wrote, by rising output."""
    points = round(SWEEP_SPAN / SWEEP_STEP) + 1
    halves = []
    for half in ("up", "down"):
        path = pathlib.Path(folder) / f"{name}_transfer_{half}.txt"
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            sys.exit(f"{BENCH}: no DC transfer in {path}: {error}")
        if table.shape != (points, 3) or not np.all(np.isfinite(table)):
            sys.exit(f"{BENCH}: the DC transfer in {path} has {table.shape[0]} rows of {points}")
        halves.append(table)
    table = np.vstack([halves[0], halves[1][1:]])
    if np.max(np.abs(table[:, 2])) > SUMMING_LIMIT:
        sys.exit(f"{BENCH}: the DC transfer of {name} has a summing node {np.max(np.abs(table[:, 2])) * 1e3:.1f} mV "
                 "from its closure, so the output was stuck")
    order = np.argsort(table[:, 0])
    if np.any(np.diff(table[order, 1]) >= 0):
        sys.exit(f"{BENCH}: the output of {name} does not fall steadily as the offset rises")
    order = np.argsort(table[:, 1])
    return table[order, 1], table[order, 2]


def capacitances(values, side):
    units = np.array([values[f"c_b{k}{side}"] for k in range(UNITS)])
    dither, feedback = values[f"c_bd{side}"], values[f"c_fb{side}"]
    if np.any(units <= 0) or dither <= 0 or feedback <= 0:
        sys.exit(f"{BENCH}: a capacitance of side {side} is not positive")
    return units, dither, feedback


def summing_wiring(couplings, side):
    """Wiring on one summing node: the feedback and dither couplings and everything else."""
    top, other, sum_node, other_sum = ("topp", "topn", "sump", "sumn") if side == "p" else ("topn", "topp", "sumn", "sump")
    out, opposite_out = ("outp", "outn") if side == "p" else ("outn", "outp")
    dither, opposite_dither = ("bpd", "bnd") if side == "p" else ("bnd", "bpd")

    def between(a, b):
        return couplings.get(tuple(sorted((a, b))), 0.0)

    total = sum(value for pair, value in couplings.items() if top in pair or sum_node in pair)
    # count the coupling to the opposite summing node twice, because it sees the whole differential swing
    total += between(top, other) + between(sum_node, other_sum) + between(top, other_sum) + between(sum_node, other)
    units_coupled = sum(between(top, f"b{side}{k}") - between(top, f"b{'n' if side == 'p' else 'p'}{k}")
                        for k in range(UNITS))
    return {"total": total - between(top, sum_node),
            "feedback": between(top, out) - between(top, opposite_out),
            "dither": between(top, dither) - between(top, opposite_dither),
            "units": units_coupled}
