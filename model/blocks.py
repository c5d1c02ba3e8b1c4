# ==========================================================================
# blocks.py  block benches that give the loss model its parameters
# ==========================================================================

import re
import subprocess
from pathlib import Path

import numpy as np

from model import harvest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NMOS_GATE = (-1.2, 1.8)
NMOS_DRAIN = (-1.5, 3.0)
PMOS_GATE = (-1.8, 1.2)
PMOS_DRAIN = (-3.0, 1.5)
GRID_STEP = 0.01
RAILS = (0.4, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8, 3.2)


class BenchError(RuntimeError):
    """A block bench did not run or did not give every value it should."""


# --------------------------------------------------------------------------
# Numbers and design files
# --------------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with its scale suffix, 14.7p -> 1.47e-11."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[tgkmunpf])?[a-z]*\s*", text.lower())
    if not found:
        raise BenchError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def design_param(path, name):
    """A plain .param value of a bench include (a number, or a number inside braces times a name)."""
    for line in Path(path).read_text().splitlines():
        found = re.match(rf"\s*\.param\s+{name}\s*=\s*\{{?\s*([-+.\w]+)", line, re.IGNORECASE)
        if found:
            return spice_number(found.group(1))
    raise BenchError(f"{path} sets no .param {name}")


def match_from_design():
    """The L-match of benches/lmatch.inc and the carrier of benches/rfsource.inc."""
    return harvest.Match(inductance=design_param(BENCHES / "lmatch.inc", "lmatch"),
                         q_inductor=design_param(BENCHES / "lmatch.inc", "qind"),
                         c_shunt=design_param(BENCHES / "lmatch.inc", "cshunt"),
                         frequency=design_param(BENCHES / "rfsource.inc", "frf"))


def photocurrent_per_irradiance():
    """Photocurrent of one cell per W/m2, the factor of iph in benches/light.inc."""
    return design_param(BENCHES / "light.inc", "iph")


# --------------------------------------------------------------------------
# Netlist under test
# --------------------------------------------------------------------------
def instances(netlist_text):
    """Kit device instances of a netlist: (name, nodes, model, parameters)."""
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        index = models[0]
        values = {}
        for word in words[index + 1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = value
        found.append((words[0], words[1:index], words[index], values))
    return found


def internal_node(node):
    return re.search(r"(^|[._])[ab]$", node) is not None


def rectifier_device(netlist_text, model):
    """Size and junctions of a rectifying device (L = 0.35 um), drain on a stage's internal node."""
    for _, nodes, name, values in instances(netlist_text):
        if name.endswith(model) and abs(spice_number(values.get("l", "0")) - 0.35) < 1e-3 and internal_node(nodes[0]):
            return values
    raise BenchError(f"no {model} of L = 0.35 um with its drain on an internal node in the netlist")


def isolator_devices(netlist_text):
    """The isolator pair's two PMOS, told apart by their lengths (2 um down, 3 um up)."""
    pair = {}
    for _, _, name, values in instances(netlist_text):
        if name.endswith("pfet_01v8_lvt"):
            length = spice_number(values.get("l", "0"))
            for role, target in (("down", 2.0), ("up", 3.0)):
                if abs(length - target) < 1e-3:
                    pair.setdefault(role, values)
    if set(pair) != {"down", "up"}:
        raise BenchError("the netlist has no isolator pair of 2 um and 3 um PMOS")
    return pair


def photocell(netlist_text, model):
    for _, _, name, values in instances(netlist_text):
        if name.endswith(model):
            return values
    raise BenchError(f"no {model} photocell in the netlist")


def parasitic_pin_capacitance(netlist_text):
    """Extracted capacitance from each RF pin to every net but the other pin, averaged over both pins."""
    total = {"rfp": 0.0, "rfn": 0.0}
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and not words[0].lower().startswith("cwire"):
            pins = [node for node in words[1:3] if node in total]
            if len(pins) == 1:
                total[pins[0]] += spice_number(words[3])
    return 0.5 * (total["rfp"] + total["rfn"])


def probe(netlist_text, stage, node):
    """The bench name of a stage's inner node, flattened in an extracted core."""
    extracted = re.search(rf"\bxs{stage}_{node}\b", netlist_text) is not None
    return f"xdut.xs{stage}_{node}" if extracted else f"xdut.xs{stage}.{node}"


def device_line(name, nodes, model, values):
    keep = " ".join(f"{key}={values[key]}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps", "area", "perim", "rs_int") if key in values)
    return f"{name} {nodes} sky130_fd_pr__{model} {keep}"


# --------------------------------------------------------------------------
# Running ngspice
# --------------------------------------------------------------------------
def simulate(folder, name, deck, timeout=1800, tolerate=None):
    """Run one deck in batch mode in folder; return its log, failing on any ngspice error.

    tolerate is a pattern of error lines that the caller checks for itself.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) or "fatal" in line.lower()]
    errors = [line for line in errors if not (tolerate and re.search(tolerate, line))]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): " + "; ".join(errors[:3]))
    return log


def read_columns(path, columns):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} does not parse: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2:
        raise BenchError(f"{path.name} holds {data.shape}, not {columns} columns")
    return data


def grid(span):
    return np.round(np.arange(span[0], span[1] + GRID_STEP / 2, GRID_STEP), 6)


# --------------------------------------------------------------------------
# Devices, isolator and photocells
# --------------------------------------------------------------------------
DEVICE_DECK = """\
* device I-V of the rectifier, isolator and photocells
.include {header}

* rectifier NMOS, source and bulk on vin (0 V)
{nmos}
vnd nd 0 0
vng ng 0 0

* rectifier PMOS, source and bulk on vout (0 V)
{pmos}
vpd pd 0 0
vpg pg 0 0

* isolator pair, bias terminal and nwell at 0 V
{down}
{up}
vgate gate 0 0

* photocells, anode swept
{cell_n}
{cell_p}
vcn an 0 0
vcp ap 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vnd {nd0} {nd1} {step} vng {ng0} {ng1} {step}
let current = -i(vnd)
wrdata nmos.txt current
dc vpd {pd0} {pd1} {step} vpg {pg0} {pg1} {step}
let current = -i(vpd)
wrdata pmos.txt current
dc vgate -0.8 0.8 0.002
let current = -i(vgate)
wrdata isolator.txt current
dc vcn -0.3 0.8 0.001
let current = -i(vcn)
wrdata photocell_n.txt current
dc vcp -0.3 0.8 0.001
let current = -i(vcp)
wrdata photocell_p.txt current
.endc
.end
"""


def device_tables(folder, header, netlist_text):
    """Run the device bench; return the NMOS and PMOS tables, the isolator and both photocells."""
    pair = isolator_devices(netlist_text)
    deck = DEVICE_DECK.format(
        header=header,
        nmos=device_line("xn", "nd ng 0 0", "nfet_01v8_lvt", rectifier_device(netlist_text, "nfet_01v8_lvt")),
        pmos=device_line("xp", "pd pg 0 0", "pfet_01v8_lvt", rectifier_device(netlist_text, "pfet_01v8_lvt")),
        down=device_line("xdown", "gate gate 0 0", "pfet_01v8_lvt", pair["down"]),
        up=device_line("xup", "0 0 gate 0", "pfet_01v8_lvt", pair["up"]),
        cell_n=device_line("xcn", "an 0", "diode_pd2nw_05v5", photocell(netlist_text, "diode_pd2nw_05v5")),
        cell_p=device_line("xcp", "ap 0", "diode_pw2nd_05v5", photocell(netlist_text, "diode_pw2nd_05v5")),
        nd0=NMOS_DRAIN[0], nd1=NMOS_DRAIN[1], ng0=NMOS_GATE[0], ng1=NMOS_GATE[1],
        pd0=PMOS_DRAIN[0], pd1=PMOS_DRAIN[1], pg0=PMOS_GATE[0], pg1=PMOS_GATE[1], step=GRID_STEP)
    simulate(folder, "devices", deck)
    tables = {}
    for name, gate_span, drain_span in (("nmos", NMOS_GATE, NMOS_DRAIN), ("pmos", PMOS_GATE, PMOS_DRAIN)):
        gates, drains = grid(gate_span), grid(drain_span)
        data = read_columns(Path(folder) / f"{name}.txt", 2)
        if data.shape[0] != gates.size * drains.size:
            raise BenchError(f"{name}.txt holds {data.shape[0]} points, not {gates.size * drains.size}")
        tables[name] = harvest.DeviceTable(gates, drains, data[:, 1].reshape(gates.size, drains.size))
    for name in ("isolator", "photocell_n", "photocell_p"):
        data = read_columns(Path(folder) / f"{name}.txt", 2)
        tables[name] = harvest.CurveTable(data[:, 0], data[:, 1])
    return tables


# --------------------------------------------------------------------------
# Coupling dividers and input admittance of the core
# --------------------------------------------------------------------------
COUPLING_DECK = """\
* coupling dividers and pin admittance of the core at its DC point
.include {header}
.include {netlist}

xdut rfp rfn 0 vrail v1 v2 v3 nb1 nb2 nb3 nb4 pb1 pb2 pb3 pb4 rect_core
vrail vrail 0 dc 1.2
e1 v1 0 vrail 0 0.25
e2 v2 0 vrail 0 0.5
e3 v3 0 vrail 0 0.75
vrfp rfp 0 dc 0 ac 0.5
vrfn rfn 0 dc 0 ac 0.5 180

* photocurrents at 1 W/m2
iphn1 0  nb1 {iph}
iphn2 v1 nb2 {iph}
iphn3 v2 nb3 {iph}
iphn4 v3 nb4 {iph}
iphp1 pb1 v1 {iph}
iphp2 pb2 v2 {iph}
iphp3 pb3 v3 {iph}
iphp4 pb4 vrail {iph}
.nodeset v(nb1)=0.2 v(nb2)=0.5 v(nb3)=0.8 v(nb4)=1.1 v(pb1)=0.15 v(pb2)=0.45 v(pb3)=0.75 v(pb4)=1.05

.control
set num_threads=1
foreach rail {rails}
  alter vrail dc = $rail
  ac lin 1 {frequency} {frequency}
{measures}
  let yd = -i(vrfp)
  let y_real = real(yd)
  let y_imag = imag(yd)
  echo "coupling rail $rail y $&y_real $&y_imag"
  destroy all
end
.endc
.end
"""


def coupling(folder, header, netlist, netlist_text, frequency, iph):
    """Run the AC bench over the rail; return the Coupling table."""
    lines = []
    for stage in range(1, harvest.STAGES + 1):
        a, b = probe(netlist_text, stage, "a"), probe(netlist_text, stage, "b")
        gates = {name: probe(netlist_text, stage, name) for name in ("gn1", "gn2", "gp1", "gp2")}
        lines += [
            f"  let alpha = (mag(v({a})) + mag(v({b})))",
            f"  let beta_n = 0.5*(mag(v({gates['gn1']}))/mag(v({b})) + mag(v({gates['gn2']}))/mag(v({a})))",
            f"  let beta_p = 0.5*(mag(v({gates['gp1']}))/mag(v({b})) + mag(v({gates['gp2']}))/mag(v({a})))",
            f"  echo \"coupling rail $rail stage {stage} $&alpha $&beta_n $&beta_p\"",
        ]
    deck = COUPLING_DECK.format(header=header, netlist=netlist, iph=iph, frequency=frequency,
                                rails=" ".join(str(rail) for rail in RAILS), measures="\n".join(lines))
    log = simulate(folder, "coupling", deck)
    number = r"([-+]?\d[\d.]*(?:e[-+]?\d+)?)"
    stages = re.findall(rf"coupling rail {number} stage (\d) {number} {number} {number}", log, re.IGNORECASE)
    admittance = re.findall(rf"coupling rail {number} y {number} {number}", log, re.IGNORECASE)
    if len(stages) != harvest.STAGES * len(RAILS) or len(admittance) != len(RAILS):
        raise BenchError(f"coupling bench gave {len(stages)} stage lines and {len(admittance)} admittances")
    alpha = np.zeros((harvest.STAGES, len(RAILS)))
    beta_n, beta_p = np.zeros_like(alpha), np.zeros_like(alpha)
    for rail, stage, a, bn, bp in stages:
        column = RAILS.index(float(rail))
        alpha[int(stage) - 1, column] = float(a)
        beta_n[int(stage) - 1, column] = float(bn)
        beta_p[int(stage) - 1, column] = float(bp)
    y_diff = np.array([float(real) + 1j * float(imag) for _, real, imag in admittance])
    return harvest.Coupling(np.array(RAILS), alpha, beta_n, beta_p, y_diff)


# --------------------------------------------------------------------------
# All parameters at one corner
# --------------------------------------------------------------------------
def parameters(folder, header, netlist):
    """Every model parameter at the corner of header, for the core in netlist."""
    netlist_text = Path(netlist).read_text()
    match = match_from_design()
    iph = photocurrent_per_irradiance()
    values = device_tables(folder, header, netlist_text)
    values["coupling"] = coupling(folder, header, netlist, netlist_text, match.frequency, iph)
    values["match"] = match
    values["photocurrent_per_irradiance"] = iph
    values["parasitic_pin_c"] = parasitic_pin_capacitance(netlist_text)
    return harvest.Parameters.from_dict(values)


# --------------------------------------------------------------------------
# Control blocks on a slow rail ramp
# --------------------------------------------------------------------------
CONTROL_DECK = """\
* rail current of the control blocks, DC sweep of the rail
.include {header}
{cells}

vsupply   vrail 0 dc 0
xref      vrail 0 vref nbias ref_ok                 ref_beta
xdivider  vrail 0 t_lim t_on t_off                  divider
xlimiter  vrail 0 vref t_lim nbias ref_ok           limiter
xpgcomp   vrail 0 vref t_on t_off nbias ref_ok pg   pgcomp
xloadsw   vrail 0 pg vsw                            loadsw

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vsupply 0 {top} {step}
let current = -i(vsupply)
let rail = v(vrail)
let flag = v(pg)
wrdata control.txt rail current flag
.endc
.end
"""
CONTROL_CELLS = ("ref_beta", "divider", "limiter", "clamp_detect", "pgcomp", "loadsw")
CONTROL_TOP = 2.2
CONTROL_STEP = 0.001
OVERFLOW = r"out of range for \^"


def control_chain(folder, header):
    """Rail current of the schematic control blocks against rail, and the rail at which pg rises.

    A rising DC sweep, which starts each point from the last, so pg follows
    its rising branch. The load switch is open, so the current is the blocks'
    quiescent current plus the limiter's shunt. Capacitors are open at DC, so
    the lead capacitor's kick of the shunt gate when ref_ok rises, a
    transient, is not in this curve.
    """
    cells = "\n".join(f".include {ROOT / 'cells' / (name + '.spice')}" for name in CONTROL_CELLS)

    # At ss and ff a Newton step of the sweep overflows the power law of a
    # res_xhigh_po body and ngspice retries the point by gmin stepping. Such
    # points are kept, and the sweep must still give every point.
    log = simulate(folder, "control", CONTROL_DECK.format(header=header, cells=cells, top=CONTROL_TOP, step=CONTROL_STEP),
                   tolerate=OVERFLOW)
    retried = len(re.findall(OVERFLOW, log))
    if retried:
        print(f"control sweep: {retried} Newton steps overflowed a res_xhigh_po body and were retried")
    data = read_columns(Path(folder) / "control.txt", 4)
    rail, current, flag = data[:, 1], data[:, 2], data[:, 3]
    if rail.size != round(CONTROL_TOP / CONTROL_STEP) + 1:
        raise BenchError(f"control sweep gave {rail.size} points")
    return harvest.CurveTable(rail, current), rising_threshold(rail, flag)


def rising_threshold(rail, flag, hold=0.05):
    """First rail above 0.5 V from which pg stays above half the rail for at least hold volts.

    Near its threshold the comparator's positive feedback lets single DC
    points settle on the other branch, so a lone high point is not taken.
    """
    high = (flag > 0.5 * rail) & (rail > 0.5)
    span = int(round(hold / (rail[1] - rail[0])))
    for index in np.nonzero(high)[0]:
        if index + span < high.size and high[index:index + span + 1].all():
            return float(rail[index])
    raise BenchError("pg never rose and stayed high on the control sweep")
