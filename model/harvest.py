# ==========================================================================
# harvest.py  loss model of the PV-biased rectifier front end
# ==========================================================================
"""Where the power goes between a 100 ohm source and the rail.

Each stage is solved quasi-statically over one carrier cycle with the
devices' own I-V tables, so the conduction and reverse currents of every
rectifying device follow from its gate drive at each phase. The stages are
stacked into the rail, the core's input admittance is fed back into the
L-match, and the power that does not reach the load is split into one term a
loss.

Symbols used throughout:

    theta       carrier phase, one cycle sampled at CYCLE points
    A           amplitude of a stage's internal node (a or b) against its DC
    V_side      amplitude of one RF pin against vss, half the pin-to-pin swing
    alpha       A / V_side, the coupling divider Cc / (Cc + C_node)
    beta        gate amplitude over its driving node's amplitude
    V_s         DC voltage across one stage, vout - vin
    V_m         DC level of the internal node above vin
    V_PV        open-circuit photocell voltage
    delta       DC offset of a gate from its bias node, set by the isolator
    I_N, I_P    rectifier NMOS and PMOS currents, drain (node a) to source
"""

from dataclasses import MISSING, dataclass, field, fields

import numpy as np
from scipy.optimize import brentq

CYCLE = 64
THETA = 2 * np.pi * np.arange(CYCLE) / CYCLE
COS = np.cos(THETA)
STAGES = 4
BISECTIONS = 44


class MissingParameter(ValueError):
    """A parameter that the benches should have made is absent or unusable."""


# --------------------------------------------------------------------------
# Parameter tables
# --------------------------------------------------------------------------
@dataclass
class DeviceTable:
    """Drain-to-source current I(v_g, v_d) of one rectifying device.

    Both voltages are taken from the device's source and bulk terminal, which
    is the stage's vin for the NMOS and its vout for the PMOS. Along the drain
    the table is interpolated in current, which is linear through v_d = 0.
    Across the gate it is interpolated in asinh(I / I_SCALE), nearly log |I|
    in weak inversion, so a 10 mV grid holds the exponential.
    """

    gate: np.ndarray
    drain: np.ndarray
    current: np.ndarray

    I_SCALE = 1e-15

    def __post_init__(self):
        self.gate = np.asarray(self.gate, float)
        self.drain = np.asarray(self.drain, float)
        self.current = np.asarray(self.current, float)
        if self.current.shape != (self.gate.size, self.drain.size):
            raise MissingParameter(f"device table is {self.current.shape}, grids are {self.gate.size} x {self.drain.size}")
        if not np.all(np.isfinite(self.current)):
            raise MissingParameter("device table holds a value that is not a number")
        for grid in (self.gate, self.drain):
            steps = np.diff(grid)
            if grid.size < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
                raise MissingParameter("device table grids must be uniform and rising")

    def __call__(self, v_gate, v_drain):
        v_gate, v_drain = np.broadcast_arrays(np.asarray(v_gate, float), np.asarray(v_drain, float))
        fx = np.clip((v_gate - self.gate[0]) / (self.gate[1] - self.gate[0]), 0, self.gate.size - 1.000001)
        fy = np.clip((v_drain - self.drain[0]) / (self.drain[1] - self.drain[0]), 0, self.drain.size - 1.000001)
        ix, iy = fx.astype(int), fy.astype(int)
        wx, wy = fx - ix, fy - iy
        below = (1 - wy) * self.current[ix, iy] + wy * self.current[ix, iy + 1]
        above = (1 - wy) * self.current[ix + 1, iy] + wy * self.current[ix + 1, iy + 1]
        scaled = (1 - wx) * np.arcsinh(below / self.I_SCALE) + wx * np.arcsinh(above / self.I_SCALE)
        return self.I_SCALE * np.sinh(scaled)

    def covers(self, v_gate, v_drain):
        """True when every point lies inside the table, where no value is clamped."""
        return bool(self.gate[0] <= np.min(v_gate) and np.max(v_gate) <= self.gate[-1]
                    and self.drain[0] <= np.min(v_drain) and np.max(v_drain) <= self.drain[-1])

    def on_resistance(self, v_gate, v_step=0.01):
        """On-resistance dV/dI at v_d = 0 for a gate drive v_g."""
        return 2 * v_step / (self(v_gate, v_step) - self(v_gate, -v_step))


@dataclass
class CurveTable:
    """A current against one voltage on a uniform grid (photocell, isolator, control blocks)."""

    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, float)
        self.current = np.asarray(self.current, float)
        if self.voltage.size < 2 or self.voltage.shape != self.current.shape:
            raise MissingParameter("curve table is empty or its columns differ in length")
        if not np.all(np.isfinite(self.current)) or np.any(np.diff(self.voltage) <= 0):
            raise MissingParameter("curve table is not a rising grid of numbers")

    def __call__(self, v):
        return np.interp(v, self.voltage, self.current)


@dataclass
class Coupling:
    """Small-signal coupling of the core at its DC operating point, against rail voltage.

    alpha[k], beta_n[k], beta_p[k] are stage k's node and gate dividers, and
    y_diff the pin-to-pin admittance at the carrier, each tabulated on rail.
    """

    rail: np.ndarray
    alpha: np.ndarray
    beta_n: np.ndarray
    beta_p: np.ndarray
    y_diff: np.ndarray

    def __post_init__(self):
        self.rail = np.asarray(self.rail, float)
        for name in ("alpha", "beta_n", "beta_p"):
            value = np.asarray(getattr(self, name), float)
            if value.shape != (STAGES, self.rail.size) or not np.all((value > 0) & (value <= 1.05)):
                raise MissingParameter(f"{name} must hold {STAGES} stages of dividers between 0 and 1")
            setattr(self, name, value)
        self.y_diff = np.asarray(self.y_diff, complex)
        if self.y_diff.shape != self.rail.shape or not np.all(np.isfinite(self.y_diff)):
            raise MissingParameter("y_diff must be a number at every rail point")

    def at(self, rail):
        point = lambda table: np.array([np.interp(rail, self.rail, row) for row in table])
        y = np.interp(rail, self.rail, self.y_diff.real) + 1j * np.interp(rail, self.rail, self.y_diff.imag)
        return point(self.alpha), point(self.beta_n), point(self.beta_p), y


@dataclass
class Match:
    """Off-chip L-match: series inductance split over both legs, shunt C at the pins."""

    inductance: float
    q_inductor: float
    c_shunt: float
    r_source: float = 100.0
    frequency: float = 920e6

    @property
    def omega(self):
        return 2 * np.pi * self.frequency

    @property
    def r_inductor(self):
        """Series loss resistance of the inductor, R_L = omega L / Q."""
        return self.omega * self.inductance / self.q_inductor if np.isfinite(self.q_inductor) else 0.0


@dataclass
class Parameters:
    """Every figure the model needs at one corner; each comes from a block bench or a design file."""

    nmos: DeviceTable
    pmos: DeviceTable
    isolator: CurveTable
    photocell_n: CurveTable
    photocell_p: CurveTable
    photocurrent_per_irradiance: float
    coupling: Coupling
    match: Match
    control: CurveTable = None
    parasitic_pin_c: float = 0.0

    @classmethod
    def from_dict(cls, values):
        """Build from a mapping, failing on any required entry that is absent or None."""
        required = [item.name for item in fields(cls) if item.default is MISSING]
        missing = [name for name in required if values.get(name) is None]
        if missing:
            raise MissingParameter("missing model parameters: " + ", ".join(missing))
        if not values["photocurrent_per_irradiance"] > 0:
            raise MissingParameter("photocurrent per irradiance must be positive")
        known = {item.name for item in fields(cls)}
        return cls(**{name: value for name, value in values.items() if name in known})


# --------------------------------------------------------------------------
# Gate bias
# --------------------------------------------------------------------------
def photocell_voltage(photocell, photocurrent):
    """Open-circuit V_PV where the junction's forward current equals the photocurrent.

    I_d(V_PV) = I_ph, with I_ph = 14.7 pA per W/m2 for the 49 um2 cell. Dark
    gives V_PV = 0.
    """
    if photocurrent <= 0:
        return 0.0
    high = photocell.voltage[-1]
    if photocell(high) < photocurrent:
        raise MissingParameter("photocell table ends below its open-circuit voltage")
    return brentq(lambda v: photocell(v) - photocurrent, 0.0, high, xtol=1e-6)


def gate_offset(isolator, swing):
    """Gate DC offset delta from its bias node, where the isolator's cycle-averaged current is zero.

    <I_iso(delta + G cos theta)> = 0 for a gate amplitude G.
    """
    balance = lambda delta: np.mean(isolator(delta + swing * COS))
    low, high = -0.4, 0.4
    if balance(low) * balance(high) > 0:
        return 0.0
    return brentq(balance, low, high, xtol=1e-6)


# --------------------------------------------------------------------------
# One stage over one cycle
# --------------------------------------------------------------------------
@dataclass
class StageDrive:
    """The drive of one stage: node amplitude, gate amplitudes and gate DC levels.

    gate_n is the NMOS gate's DC above vin (V_PV + delta_n) and gate_p the
    PMOS gate's DC against vout (-V_PV + delta_p).
    """

    amplitude: float
    swing_n: float
    swing_p: float
    gate_n: float
    gate_p: float


def stage_currents(params, drive, v_stage, v_mid):
    """I_N and I_P over the cycle for stage voltage V_s and node level V_m (arrays broadcast on cycle)."""
    v_stage = np.asarray(v_stage, float)[..., None]
    v_mid = np.asarray(v_mid, float)[..., None]
    node = v_mid + drive.amplitude * COS
    i_n = params.nmos(drive.gate_n - drive.swing_n * COS, node)
    i_p = params.pmos(drive.gate_p - drive.swing_p * COS, node - v_stage)
    return i_n, i_p, node


def stage_balance(params, drive, v_stage):
    """Node level V_m at which node a carries no DC, <I_N + I_P> = 0, and the half-stage current.

    The coupling capacitor blocks DC, so what the NMOS brings in from vin the
    PMOS takes out to vout. Returns V_m and I_half = <I_P>.
    """
    v_stage = np.atleast_1d(np.asarray(v_stage, float))
    low = np.full(v_stage.shape, -drive.amplitude - 0.6)
    high = v_stage + drive.amplitude + 0.6
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        i_n, i_p, _ = stage_currents(params, drive, v_stage, middle)
        net = np.mean(i_n + i_p, axis=-1)
        low = np.where(net < 0, middle, low)
        high = np.where(net < 0, high, middle)
    v_mid = 0.5 * (low + high)
    _, i_p, _ = stage_currents(params, drive, v_stage, v_mid)
    return v_mid, np.mean(i_p, axis=-1)


# --------------------------------------------------------------------------
# Losses of one stage
# --------------------------------------------------------------------------
def conduction_loss(params, drive, v_stage, v_mid):
    """Power dissipated in the on-resistance of the four rectifying devices over their conduction angle.

    P_cond = 2 <I_N (a - vin) [I_N < 0] + I_P (a - vout) [I_P > 0]>: forward
    current through the channel while the gate is driven on.
    """
    i_n, i_p, node = stage_currents(params, drive, v_stage, v_mid)
    forward_n = np.where(i_n < 0, i_n * node, 0.0)
    forward_p = np.where(i_p > 0, i_p * (node - v_stage), 0.0)
    return float(2 * np.mean(forward_n + forward_p))


def reverse_leakage_loss(params, drive, v_stage, v_mid):
    """Power lost to current that flows back through a device while it is off.

    P_rev = 2 <I_N (a - vin) [I_N > 0] + I_P (a - vout) [I_P < 0]>. Each
    reverse coulomb also has to be brought forward again, which shows up as
    extra conduction loss and a lower rail.
    """
    i_n, i_p, node = stage_currents(params, drive, v_stage, v_mid)
    reverse_n = np.where(i_n > 0, i_n * node, 0.0)
    reverse_p = np.where(i_p < 0, i_p * (node - v_stage), 0.0)
    return float(2 * np.mean(reverse_n + reverse_p))


def within_tables(params, drive, v_stage, v_mid):
    """True when the stage's gate and drain voltages over the cycle stay inside both device tables."""
    node = v_mid + drive.amplitude * COS
    return (params.nmos.covers(drive.gate_n - drive.swing_n * COS, node)
            and params.pmos.covers(drive.gate_p - drive.swing_p * COS, node - v_stage))


def conduction_angle(params, drive, v_stage, v_mid):
    """Share of the cycle, in degrees, in which the NMOS carries forward current above 5% of its peak."""
    i_n, _, _ = stage_currents(params, drive, v_stage, v_mid)
    forward = np.clip(-i_n, 0, None)
    return float(360 * np.mean(forward > 0.05 * forward.max())) if forward.max() > 0 else 0.0


def bias_path_loss(params, drive):
    """Power that the gate swing drives into the four isolators of a stage.

    P_bias = 2 <I_iso(delta_n + G_n cos) (delta_n + G_n cos)> + the same for
    the PMOS gates. The photocells carry only their own photocurrent and draw
    nothing from the RF.
    """
    total = 0.0
    for swing in (drive.swing_n, drive.swing_p):
        delta = gate_offset(params.isolator, swing)
        v = delta + swing * COS
        total += 2 * np.mean(params.isolator(v) * v)
    return float(total)


def node_power(params, drive, v_stage, v_mid):
    """RF power taken by both internal nodes of a stage, P = 2 <A cos theta (I_N + I_P)> plus the bias path."""
    i_n, i_p, _ = stage_currents(params, drive, v_stage, v_mid)
    return float(2 * np.mean(drive.amplitude * COS * (i_n + i_p))) + bias_path_loss(params, drive)


# --------------------------------------------------------------------------
# L-match and parasitics
# --------------------------------------------------------------------------
def pin_voltage(match, v_open, y_core):
    """Pin-to-pin amplitude V_p = V_oc Z_p / (Z_p + R_s + R_L + j omega L), Z_p = 1 / (j omega C_sh + Y_core)."""
    z_pins = 1 / (1j * match.omega * match.c_shunt + y_core)
    return v_open * z_pins / (z_pins + match.r_source + match.r_inductor + 1j * match.omega * match.inductance)


def match_losses(match, available, v_open, y_core):
    """Inductor loss and the mismatch (reflected) power of the L-match.

    P_ind = |I|^2 R_L / 2 with I = V_oc / Z_total; what the source does not
    deliver, P_av - Re(V_oc I*) / 2 + |I|^2 R_s / 2, is reflected.
    """
    z_pins = 1 / (1j * match.omega * match.c_shunt + y_core)
    current = v_open / (z_pins + match.r_source + match.r_inductor + 1j * match.omega * match.inductance)
    delivered = 0.5 * (np.real(v_open * np.conj(current)) - abs(current) ** 2 * match.r_source)
    inductor = 0.5 * abs(current) ** 2 * match.r_inductor
    return float(inductor), float(available - delivered)


def parasitic_loss(match, inductor_loss, core_power, alpha):
    """Share of the inductor loss that the coupling divider's parasitics cause.

    The node conductance reaches the pins as alpha^2 g, so the pins' input
    resistance R_in is 1 / alpha^2 times the nodes' own. The inductor loss of a
    matched L-section grows with its loaded Q, sqrt(R_in / R_s - 1), so the
    part above the alpha = 1 case is charged to the parasitics.
    """
    if inductor_loss <= 0 or core_power <= 0:
        return 0.0
    q_actual = match.q_inductor * inductor_loss / core_power
    q_ideal = np.sqrt(max((q_actual ** 2 + 1) * float(np.mean(np.square(alpha))) - 1, 0.0))
    return float(inductor_loss * (1 - q_ideal / q_actual))


def limiter_loss(params, rail):
    """Power the control blocks and the shunt limiter draw from the rail, V_rail I_ctrl(V_rail)."""
    return float(rail * params.control(rail)) if params.control is not None else 0.0


# --------------------------------------------------------------------------
# Operating point
# --------------------------------------------------------------------------
@dataclass
class OperatingPoint:
    """The solved front end at one input power, with its loss breakdown in watts."""

    available: float
    rail: float
    load_current: float
    pin_amplitude: float
    stage_voltages: np.ndarray
    node_amplitudes: np.ndarray
    v_pv_n: float
    v_pv_p: float
    losses: dict = field(default_factory=dict)
    conduction_angles: np.ndarray = None
    within_tables: bool = True

    @property
    def output_power(self):
        return self.rail * self.load_current

    @property
    def pce(self):
        return self.output_power / self.available

    @property
    def balance(self):
        """Available power less output and every loss; near zero when the books close."""
        return self.available - self.output_power - sum(self.losses.values())


def drives(params, v_side, rail, v_pv_n, v_pv_p):
    """Stage drives for a pin amplitude, from the coupling dividers at that rail."""
    alpha, beta_n, beta_p, _ = params.coupling.at(rail)
    result = []
    for k in range(STAGES):
        amplitude = alpha[k] * v_side
        swing_n, swing_p = beta_n[k] * amplitude, beta_p[k] * amplitude
        result.append(StageDrive(amplitude, swing_n, swing_p,
                                 v_pv_n + gate_offset(params.isolator, swing_n),
                                 -v_pv_p + gate_offset(params.isolator, swing_p)))
    return result, alpha


def stage_curve(params, drive, points=90):
    """Stage current I_stage = 2 I_half against V_s, from short circuit to open circuit."""
    v_stage = np.linspace(0.0, 2 * drive.amplitude + 0.8, points)
    _, half = stage_balance(params, drive, v_stage)
    return v_stage, 2 * half


def cascade(params, stage_drives, load=None, held=None):
    """Rail and current where the stacked stages meet their load.

    Sum_k V_s,k(I) = V_rail, with I = load(V_rail) for a load line, or with
    V_rail fixed at held. Each stage carries the same DC current.
    """
    curves = [stage_curve(params, drive) for drive in stage_drives]

    def stage_voltage(curve, current):
        v_stage, stage_current = curve
        order = np.argsort(stage_current)
        return np.interp(current, stage_current[order], v_stage[order])

    def rail(current):
        return sum(stage_voltage(curve, current) for curve in curves)

    def mismatch(current):
        return held - rail(current) if held is not None else current - load(rail(current))

    top = min(curve[1].max() for curve in curves)
    floor = max(curve[1].min() for curve in curves)
    if top <= 0:
        return 0.0, 0.0, np.zeros(STAGES)
    if mismatch(top) < 0:
        # a rail held below the stages' short-circuit level takes their whole current
        if held is None:
            return 0.0, 0.0, np.zeros(STAGES)
        return float(rail(top)), float(top), np.array([stage_voltage(curve, top) for curve in curves])
    current = floor if mismatch(floor) > 0 else brentq(mismatch, floor, top, xtol=1e-13)
    voltages = np.array([stage_voltage(curve, current) for curve in curves])
    return float(voltages.sum()), float(current), voltages


def solve(params, p_dbm, r_load, irradiance, with_control=False, held_rail=None):
    """Operating point at input power p_dbm (available from the 100 ohm source) into r_load.

    With held_rail the rail is held there instead, as a storage capacitor
    holds it, and the current into it is solved for.

    The pin amplitude is found where the L-match, loaded by the core's own
    admittance Y_d = Y_ss + 1/2 Sum_k alpha_k^2 g_k, delivers exactly the
    swing that the stages need: |V_p,net(V_side)| = 2 V_side.
    """
    available = 1e-3 * 10 ** (p_dbm / 10)
    v_open = np.sqrt(8 * params.match.r_source * available)
    photocurrent = params.photocurrent_per_irradiance * irradiance
    v_pv_n = photocell_voltage(params.photocell_n, photocurrent)
    v_pv_p = photocell_voltage(params.photocell_p, photocurrent)
    state = {}

    def load(rail):
        current = rail / r_load if np.isfinite(r_load) else 0.0
        return current + (params.control(rail) if with_control else 0.0)

    def evaluate(v_side):
        rail_guess = state.get("rail", 1.0)
        for _ in range(3):
            stage_drives, alpha = drives(params, v_side, rail_guess, v_pv_n, v_pv_p)
            rail, current, voltages = cascade(params, stage_drives, load, held_rail)
            if abs(rail - rail_guess) < 1e-3:
                break
            rail_guess = rail
        # the small-signal conductance at the DC point is left out, so the books close
        _, _, _, y_small = params.coupling.at(rail)
        conductance = 0.0
        mids = []
        for drive, v_stage, a in zip(stage_drives, voltages, alpha):
            mids.append(stage_balance(params, drive, v_stage)[0][0])
            power = node_power(params, drive, v_stage, mids[-1])
            conductance += a ** 2 * max(power, 0.0) / drive.amplitude ** 2 if drive.amplitude > 0 else 0.0
        y_core = 1j * y_small.imag + 0.5 * conductance
        state.update(rail=rail, current=current, voltages=voltages, mids=mids, drives=stage_drives, alpha=alpha,
                     y_core=y_core)
        return abs(pin_voltage(params.match, v_open, y_core)) - 2 * v_side

    low, high = 1e-4, 0.5 * v_open * 40
    if evaluate(low) < 0:
        raise ValueError("the match delivers less swing than the smallest trial")
    while evaluate(high) > 0:
        high *= 2
        if high > 100:
            raise ValueError("no pin amplitude found")
    v_side = brentq(evaluate, low, high, xtol=1e-6)
    evaluate(v_side)

    losses = {"conduction": 0.0, "reverse": 0.0, "bias_path": 0.0}
    angles = []
    covered = True
    for drive, v_stage, v_mid in zip(state["drives"], state["voltages"], state["mids"]):
        losses["conduction"] += conduction_loss(params, drive, v_stage, v_mid)
        losses["reverse"] += reverse_leakage_loss(params, drive, v_stage, v_mid)
        losses["bias_path"] += bias_path_loss(params, drive)
        angles.append(conduction_angle(params, drive, v_stage, v_mid))
        covered = covered and within_tables(params, drive, v_stage, v_mid)
    inductor, reflected = match_losses(params.match, available, v_open, state["y_core"])
    core_power = available - inductor - reflected
    parasitic = parasitic_loss(params.match, inductor, core_power, state["alpha"])
    losses["inductor"] = inductor - parasitic
    losses["parasitic"] = parasitic
    losses["mismatch"] = reflected
    losses["limiter"] = limiter_loss(params, state["rail"]) if with_control else 0.0
    delivered = state["current"] - (params.control(state["rail"]) if with_control else 0.0)
    return OperatingPoint(available, state["rail"], delivered,
                          2 * v_side, state["voltages"], np.array([d.amplitude for d in state["drives"]]),
                          v_pv_n, v_pv_p, losses, np.array(angles), covered)
