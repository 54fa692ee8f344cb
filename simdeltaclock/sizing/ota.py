"""OTA sizing from the gm/ID tables"""

import math
from functools import partial
from typing import NamedTuple

import numpy as np

from simdeltaclock import parallel
from simdeltaclock.config import SpecError, need, number
from simdeltaclock.sizing import integrators, lut

GRID_UM = 0.01
MAX_FINGERS = 16
MAX_PAIR_GM_ID = 24.0
MAX_MILLER = 4.0
MILLER_STEPS = 8
CROSSING_POINTS = 4001
DIODE_PASSES = 4
HEADROOM_CORNERS = ("ss_cold", "ss_hot")
BAND_HZ = (11.7e3, 250e3)

# virtual-ground wiring besides the pair's gates
WIRING_F = 50e-15

# The pair's drain current lags its gate by a pole at gm / (TRANSIT cgg), about 2.5 times its fT. An .ac of one
# sg13_lv_nmos with its drain held put the pole at 670 MHz for 15/2 um at 27.5 uA, 1.9 GHz for 8/1 um and 4.4 GHz
# for 4/0.5 um, against 2.2 to 3 times the fT of the tables; the quasi-static tables leave it out.
TRANSIT = 0.4

# The tables hold a 10 um finger, and a narrower one has a higher threshold. The .op of a pair of 4.45 um units
# at 0.5 um put the tail 17 mV lower at ss_cold than the tables did, so the tail keeps this much more headroom.
HEADROOM_MARGIN_V = 0.025

# fixed and trim loads against half the tail, before the CMFB pulls them
BALANCE = 0.15

class SizingError(ArithmeticError):
    """An OTA that the rules cannot size within their bounds."""


class Settings(NamedTuple):
    gbw_hz: float
    unit_ua: float
    gbw_margin: float
    phase_margin_deg: float
    cm_phase_margin_deg: float
    dc_gain_margin_db: float
    nulling_factor: float
    pair_l_um: float
    pair_gm_id: float
    mirror_l_um: float
    mirror_gm_id: float
    load_l_um: float
    load_gm_id: float
    trim_l_um: float
    trim_gm_id: float
    trim_share: float
    second_l_um: float
    second_gm_id: float
    finger_max_um: float
    cmfb_l_um: float
    cmfb_gm_id: float
    cmfb_fingers: float
    pbias_fingers: float
    miller_min_pf: float
    nulling_w_um: float


class Corner(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float
    cap_ratio: float
    res_ratio: float


class Load(NamedTuple):
    """What the OTA drives: the integrator's feedback C into its virtual ground, wiring and a resistor to vcm (or none).

    vground_ohm is every resistor on the virtual ground in parallel. Above a few MHz the feedback C is a short,
    so the output sees that resistance.
    """

    cf_f: float
    load_f: float
    rload_ohm: float | None
    vground_ohm: float


class Device(NamedTuple):
    finger_um: float
    l: float
    fingers: int

    @property
    def w(self):
        return self.finger_um * self.fingers


class Point(NamedTuple):
    """Operating point and small-signal figures of one OTA at one corner, as the tables predict them."""

    corner: str
    tail_a: float
    gm1: float
    gm6: float
    gbw_hz: float
    pole_hz: float
    phase_margin_deg: float
    bare_gbw_hz: float
    bare_phase_margin_deg: float
    cm_phase_margin_deg: float
    dc_gain_db: float
    tail_margin_v: float
    noise_v: float
    current_a: float
    fixed_a: float
    trim_a: float
    gate_f: float


class Sized(NamedTuple):
    name: str
    devices: dict
    points: list
    required_hz: float
    rz_ohm: float
    pair_gm_id: float
    miller_f: float


def read_settings(spec, name):
    where = f"design/spec.toml [modulator.{name}]"
    table = need(need(spec, "modulator", "design/spec.toml"), name, "design/spec.toml [modulator]")
    values = Settings(*(number(table, field, where) for field in Settings._fields))
    for field, value in values._asdict().items():
        if field != "dc_gain_margin_db" and not value > 0:
            raise SpecError(f"{where}: field '{field}' must be above 0")
    if not 0 < values.trim_share < 1:
        raise SpecError(f"{where}: field 'trim_share' must lie between 0 and 1")
    for field in ("cmfb_fingers", "pbias_fingers"):
        if getattr(values, field) != int(getattr(values, field)):
            raise SpecError(f"{where}: field '{field}' must be a whole number")
    return values


def snap(width_um):
    return round(width_um / GRID_UM) * GRID_UM


CURVES = {}
TABLES = {}


def tables_at(device, process, temp):
    """lut.load once per device, process and temperature of a run."""
    key = (device, process, temp)
    if key not in TABLES:
        TABLES[key] = lut.load(device, process, temp)
    return TABLES[key]


def curve(table, name, l, vds, vsb):
    """table.curve, kept for the calls that a search repeats with the same arguments."""
    key = (id(table), name, l, vds, vsb)
    if key not in CURVES:
        if len(CURVES) > 200_000:
            CURVES.clear()
        CURVES[key] = table.curve(name, l, vds, vsb)
    return CURVES[key]


def read(table, name, l, vds, vsb, vgs):
    """table.value through the kept curves."""
    index, t = table.bracket("vgs", vgs)
    values = curve(table, name, l, vds, vsb)
    return float(lut.blend(values[index], values[index + 1], t, log=True))


def density_vgs(table, l, vds, vsb, density):
    """VGS magnitude at which the device carries density A per um, geometric between grid points as the table reads."""
    vgs = table.axes["vgs"]
    curve_id = curve(table, "id", l, vds, vsb)
    index = int(np.searchsorted(curve_id, density))
    if index < 2 or index >= len(curve_id) or not np.all(np.diff(curve_id[index - 1 : index + 1]) > 0):
        raise SizingError(f"{density * 1e6:.4g} uA/um is outside the table at length {l:g} um, vds {vds:g} V")
    low, high = curve_id[index - 1], curve_id[index]
    t = math.log(density / low) / math.log(high / low)
    return float(vgs[index - 1] + t * (vgs[index] - vgs[index - 1]))


def clamp(vds):
    return min(max(vds, 0.0), 1.35)


class Stages(NamedTuple):
    """Small-signal model of the two stages: the first-stage drain and the output, joined by Cc in series with Rz."""

    gm1: float
    g1: float
    c1: float
    gm6: float
    g2: float
    c2: float
    cc: float
    rz: float
    cf: float
    vground_g: float
    vground_c: float
    delay: float
    second_delay: float

    def gain(self, omega):
        """Output over the differential input at each omega, by nodal analysis of the two nodes."""
        s = 1j * np.asarray(omega, dtype=float)
        branch = 1 / (self.rz + 1 / (s * self.cc))
        feedback = 1 / (1 / (s * self.cf) + 1 / (self.vground_g + s * self.vground_c))
        first = self.g1 + s * self.c1 + branch
        output = self.g2 + s * self.c2 + feedback + branch
        drive = self.gm1 / (1 + s * self.delay)
        second = self.gm6 / (1 + s * self.second_delay)
        return (second - branch) * drive / (first * output + branch * (second - branch))

    def crossing(self):
        """Unity-gain frequency in Hz and the phase margin in degrees there, on a fine log grid from 1 kHz."""
        omega = 2 * math.pi * np.geomspace(1e3, 1e11, CROSSING_POINTS)
        gain = self.gain(omega)
        above = np.abs(gain) >= 1
        if not above[0] or above[-1]:
            raise SizingError("the open-loop gain does not cross 0 dB between 1 kHz and 100 GHz")
        index = int(np.flatnonzero(above)[-1])

        # interpolate log |gain| to 0 dB, then read the unwrapped phase there
        low, high = np.log(np.abs(gain[index : index + 2]))
        t = low / (low - high)
        crossing = math.exp(math.log(omega[index]) + t * math.log(omega[index + 1] / omega[index]))
        phase = np.unwrap(np.angle(gain[: index + 2]))
        angle = phase[index] + t * (phase[index + 1] - phase[index])
        return crossing / (2 * math.pi), 180 + math.degrees(angle)


class Predictor:
    """Operating point and small-signal figures of one sized OTA at one corner, read from the tables.

    The tables hold a 10 um finger. A mirror and its diode share one finger width, so their ratio is read at
    the diode's VGS, and gm/ID is read against the current per um, which the finger width barely moves.
    """

    def __init__(self, corner, vcm, ibias_a, devices, load, settings, miller_f, nulling_ohm=None):
        self.corner, self.vcm, self.ibias, self.devices, self.miller = corner, vcm, ibias_a, devices, miller_f
        self.nulling = nulling_ohm
        self.load, self.settings = load, settings
        self.nmos = tables_at("nmos", corner.process, int(corner.temp))
        self.pmos = tables_at("pmos", corner.process, int(corner.temp))

    def table(self, kind):
        return self.nmos if kind == "nmos" else self.pmos

    def diode_vgs(self, kind, device, current):
        """VGS of a diode-connected device, where VDS = VGS."""
        vgs = 0.4
        for _ in range(DIODE_PASSES):
            vgs = density_vgs(self.table(kind), device.l, clamp(vgs), 0.0, current / device.w)
        return vgs

    def mirrored(self, kind, device, vds, vgs):
        """Current of a mirror device at its own VDS with its diode's VGS."""
        return read(self.table(kind), "id", device.l, clamp(vds), 0.0, vgs) * device.w

    def value(self, kind, quantity, device, vds, vgs, vsb=0.0):
        return read(self.table(kind), quantity, device.l, clamp(vds), vsb, vgs) * device.w

    def point(self):
        devices, corner, settings = self.devices, self.corner, self.settings
        vdd = corner.vdd

        # bias diode and the tail, with the pair's source node found in a few passes
        vgs_b = self.diode_vgs("nmos", devices["bias"], self.ibias)
        pair = devices["pair"]._replace(fingers=2 * devices["pair"].fingers)
        tail_node, tail = 0.25, 0.0
        for _ in range(DIODE_PASSES):
            tail = self.mirrored("nmos", devices["tail"], tail_node, vgs_b)
            vsb = min(max(tail_node, 0.0), 0.4)
            vgs1 = density_vgs(self.nmos, pair.l, 0.35, vsb, tail / 2 / pair.w)
            tail_node = self.vcm - vgs1

        # second stage: its sink sets the current, its gate sets the first-stage drains
        sink = self.mirrored("nmos", devices["sink"], self.vcm, vgs_b)
        vsg6 = density_vgs(self.pmos, devices["second"].l, vdd - self.vcm, 0.0, sink / devices["second"].w)
        drain1 = vdd - vsg6
        vsb = min(max(tail_node, 0.0), 0.4)
        vds1 = drain1 - tail_node
        vgs1 = density_vgs(self.nmos, pair.l, clamp(vds1), vsb, tail / 2 / pair.w)
        gm1 = self.value("nmos", "gm", pair, vds1, vgs1, vsb)
        gds1 = self.value("nmos", "gds", pair, vds1, vgs1, vsb)
        gm6 = self.value("pmos", "gm", devices["second"], vdd - self.vcm, vsg6)
        gds6 = self.value("pmos", "gds", devices["second"], vdd - self.vcm, vsg6)
        gds7 = self.value("nmos", "gds", devices["sink"], self.vcm, vgs_b)

        # first-stage loads: fixed part from the pbias diode, trim part from the CMFB diode at balance
        pbias = self.mirrored("nmos", devices["pbias_sink"], vdd - 0.55, vgs_b)
        vsg_pb = self.diode_vgs("pmos", devices["pbias"], pbias)
        cmfb = self.mirrored("nmos", devices["cmfb_tail"], 0.3, vgs_b)
        vsg_d = self.diode_vgs("pmos", devices["cmfb_load"], cmfb)
        gds3 = self.value("pmos", "gds", devices["load"], vsg6, vsg_pb)
        gds3c = self.value("pmos", "gds", devices["load_trim"], vsg6, vsg_d)

        # gain
        rload = self.load.rload_ohm * corner.res_ratio if self.load.rload_ohm else math.inf
        first = gm1 / (gds1 + gds3 + gds3c)
        second = gm6 / (gds6 + gds7 + 1 / rload)
        dc_gain_db = 20 * math.log10(first * second)

        # unity-gain frequency and second pole with the real load
        cc = self.miller * corner.cap_ratio + self.value("pmos", "cgd", devices["second"], vdd - self.vcm, vsg6)
        virtual = self.value("nmos", "cgg", pair, vds1, vgs1, vsb) + WIRING_F
        feedback = self.load.cf_f * corner.cap_ratio
        drains = self.value("pmos", "cdd", devices["second"], vdd - self.vcm, vsg6) + self.value("nmos", "cdd", devices["sink"], self.vcm, vgs_b)
        sense = self.value("nmos", "cgg", devices["cmfb_pair"], 0.4, 0.3)
        load = self.load.load_f + drains + sense
        pole = gm6 / (2 * math.pi * (load + feedback * virtual / (feedback + virtual)))

        # unity-gain frequency and phase margin of both stages with the nulling resistor and the real load
        drain_c = (
            self.value("pmos", "cgg", devices["second"], vdd - self.vcm, vsg6)
            + self.value("nmos", "cdd", pair, vds1, vgs1, vsb)
            + self.value("pmos", "cdd", devices["load"], vsg6, vsg_pb)
            + self.value("pmos", "cdd", devices["load_trim"], vsg6, vsg_d)
        )
        rz = self.nulling * corner.res_ratio if self.nulling else settings.nulling_factor / gm6
        vground = 1 / (self.load.vground_ohm * corner.res_ratio)
        # The pair's gates load the virtual ground. Without them (bare) the GBW is higher and the phase margin can be
        # lower, so the phase margin held is the lesser of both.
        cgg1 = self.value("nmos", "cgg", pair, vds1, vgs1, vsb)
        cgg6 = self.value("pmos", "cgg", devices["second"], vdd - self.vcm, vsg6)
        stages = Stages(
            gm1, gds1 + gds3 + gds3c, drain_c, gm6, gds6 + gds7 + 1 / rload, load, cc, rz, feedback, vground, virtual,
            TRANSIT * cgg1 / gm1, TRANSIT * cgg6 / gm6,
        )
        gbw, phase = stages.crossing()
        bare_gbw, bare_phase = stages._replace(vground_c=0.0).crossing()
        self.stages = stages

        # common-mode loop: the sense pairs steer the CMFB diode, whose node pole delays the trim devices
        sense_vds = vdd - vsg_d - (self.vcm - 0.35)
        vgs_s = density_vgs(self.nmos, devices["cmfb_pair"].l, clamp(sense_vds), 0.2, cmfb / 2 / devices["cmfb_pair"].w)
        gm_s = self.value("nmos", "gm", devices["cmfb_pair"], sense_vds, vgs_s, 0.2)
        gm_d = self.value("pmos", "gm", devices["cmfb_load"], vsg_d, vsg_d)
        gm_t = self.value("pmos", "gm", devices["load_trim"], vsg6, vsg_d)
        node = (
            self.value("pmos", "cgg", devices["cmfb_load"], vsg_d, vsg_d)
            + 2 * self.value("pmos", "cgg", devices["load_trim"], vsg6, vsg_d)
            + 2 * self.value("nmos", "cdd", devices["cmfb_pair"], sense_vds, vgs_s, 0.2)
        )
        common = stages._replace(gm1=gm_s * gm_t / gm_d, delay=node / gm_d, vground_c=0.0)
        cm_phase = common.crossing()[1]

        # tail headroom
        vdsat_t = read(self.nmos, "vdsat", devices["tail"].l, clamp(tail_node), 0.0, vgs_b)
        margin = tail_node - vdsat_t

        # noise at the input over the band: the pair and both load devices of one side
        parts = [
            ("nmos", pair, vds1, vgs1, vsb),
            ("pmos", devices["load"], vsg6, vsg_pb, 0.0),
            ("pmos", devices["load_trim"], vsg6, vsg_d, 0.0),
        ]
        noise = self.band_noise(parts, gm1)

        current = self.ibias + tail + 2 * sink + pbias + 2 * cmfb
        fixed = pbias * devices["load"].w / devices["pbias"].w
        trim = cmfb * devices["load_trim"].w / devices["cmfb_load"].w
        return Point(
            corner.name, tail, gm1, gm6, gbw, pole, min(phase, bare_phase), bare_gbw, bare_phase, cm_phase,
            dc_gain_db, margin, noise, current, fixed, trim, cgg1,
        )

    def band_noise(self, parts, gm1):
        """Differential input noise in V/rtHz, rms over the band, from the white and 1/f drain noise of one side's devices."""
        white = sum(self.value(kind, "sid", device, vds, vgs, body) for kind, device, vds, vgs, body in parts)
        flicker = sum(self.value(kind, "sfl", device, vds, vgs, body) for kind, device, vds, vgs, body in parts)
        low, high = BAND_HZ
        mean = white + flicker * math.log(high / low) / (high - low)
        return math.sqrt(2 * mean) / gm1


def nmos_finger(settings):
    """Finger width of every NMOS mirror: the unit current at the mirror gm/ID, at tt."""
    vds = lut.lookup("nmos", "vgs", l=settings.mirror_l_um, vds=0.35, gm_id=settings.mirror_gm_id)
    density = lut.lookup("nmos", "id/w", l=settings.mirror_l_um, vds=vds, gm_id=settings.mirror_gm_id)
    return snap(settings.unit_ua * 1e-6 / density)


def pmos_finger(current_a, l, gm_id, vds):
    return snap(current_a / lut.lookup("pmos", "id/w", l=l, vds=vds, gm_id=gm_id))


def ratio_fingers(ratio):
    """Fingers of a diode and of its mirror, one of them a single finger, whose ratio mirror / diode is nearest ratio."""
    if not ratio > 0:
        raise SizingError(f"mirror ratio {ratio!r} is not above 0")
    if ratio >= 1:
        return 1, max(1, round(ratio))
    counts = {max(1, math.floor(1 / ratio)), math.ceil(1 / ratio)}
    return min(sorted(counts), key=lambda count: abs(1 / count - ratio)), 1


def whole(value, name):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-9:
        raise SizingError(f"{name} = {value:g} is not a whole number of fingers")
    return int(count)


def devices_for(settings, ibias_a, tail_fingers, sink_fingers, pair_gm_id, vdd, vcm):
    """Every device at tt, each mirror family on one finger width with whole-finger ratios."""
    unit = settings.unit_ua * 1e-6
    finger, l_m = nmos_finger(settings), settings.mirror_l_um
    bias_fingers = whole(ibias_a / unit, "ibias over the unit current")
    tail, sink = tail_fingers * unit, sink_fingers * unit
    pbias = settings.pbias_fingers * unit
    cmfb = settings.cmfb_fingers * unit

    # fixed loads from the pbias diode and trim devices from the CMFB diode, each pair on one finger width
    fixed_target = (1 - settings.trim_share) * tail / 2
    pbias_diode, load_fingers = ratio_fingers(fixed_target / pbias)
    fixed = pbias * load_fingers / pbias_diode
    trim_target = tail / 2 - fixed
    if trim_target <= 0:
        raise SizingError(f"the fixed loads carry {fixed * 1e6:.2f} uA, all of the {tail / 2 * 1e6:.2f} uA of one side")
    cmfb_diode, trim_fingers = ratio_fingers(trim_target / cmfb)
    trim = cmfb * trim_fingers / cmfb_diode
    if abs(fixed + trim - tail / 2) > BALANCE * tail / 2:
        raise SizingError(
            f"the loads carry {(fixed + trim) * 1e6:.2f} uA of the {tail / 2 * 1e6:.2f} uA of one side, "
            f"more than {BALANCE:.0%} apart, so the CMFB would have to pull them"
        )
    vsg_pb = lut.lookup("pmos", "vgs", l=settings.load_l_um, vds=0.55, gm_id=settings.load_gm_id)
    load_finger = pmos_finger(pbias / pbias_diode, settings.load_l_um, settings.load_gm_id, vsg_pb)
    vsg_d = lut.lookup("pmos", "vgs", l=settings.trim_l_um, vds=0.45, gm_id=settings.trim_gm_id)
    trim_finger = pmos_finger(cmfb / cmfb_diode, settings.trim_l_um, settings.trim_gm_id, vsg_d)

    # second stage in fingers of at most finger_max_um
    second_w = sink / lut.lookup("pmos", "id/w", l=settings.second_l_um, vds=vdd - vcm, gm_id=settings.second_gm_id)
    second_fingers = max(1, math.ceil(second_w / settings.finger_max_um))

    # pair: two units a side, and the CMFB pairs at their own gm/ID
    pair_density = lut.lookup("nmos", "id/w", l=settings.pair_l_um, vds=0.35, vsb=0.2, gm_id=pair_gm_id)
    sense_density = lut.lookup("nmos", "id/w", l=settings.cmfb_l_um, vds=0.4, vsb=0.2, gm_id=settings.cmfb_gm_id)
    return {
        "bias": Device(finger, l_m, bias_fingers),
        "tail": Device(finger, l_m, int(tail_fingers)),
        "pair": Device(snap(tail / 4 / pair_density), settings.pair_l_um, 1),
        "load": Device(load_finger, settings.load_l_um, load_fingers),
        "load_trim": Device(trim_finger, settings.trim_l_um, trim_fingers),
        "pbias": Device(load_finger, settings.load_l_um, pbias_diode),
        "pbias_sink": Device(finger, l_m, int(settings.pbias_fingers)),
        "second": Device(snap(second_w / second_fingers), settings.second_l_um, second_fingers),
        "sink": Device(finger, l_m, int(sink_fingers)),
        "cmfb_pair": Device(snap(cmfb / 2 / sense_density), settings.cmfb_l_um, 1),
        "cmfb_tail": Device(finger, l_m, int(settings.cmfb_fingers)),
        "cmfb_load": Device(trim_finger, settings.trim_l_um, cmfb_diode),
    }


def predict(corners, vcm, ibias_a, devices, load, settings, miller_f, nulling_ohm=None):
    """Points at every corner. Without nulling_ohm, the nulling resistor is nulling_factor / gm6 at tt."""
    if nulling_ohm is None:
        typical = [corner for corner in corners if corner.name == "tt"]
        if not typical:
            raise SizingError("no tt corner to set the nulling resistor at")
        gm6 = Predictor(typical[0], vcm, ibias_a, devices, load, settings, miller_f).point().gm6
        nulling_ohm = settings.nulling_factor / gm6
    return [Predictor(corner, vcm, ibias_a, devices, load, settings, miller_f, nulling_ohm).point() for corner in corners]


def size(name, settings, corners, load, required_hz, dc_gain_min_db, headroom_min_v, vcm, ibias_a, vdd=1.2):
    """Fingers, gm/ID and widths of one OTA that meet its GBW, phase margin, gain and headroom at every corner.

    The tail, in two equal halves, takes the fewest fingers, and then each sink the fewest, with which the square
    cap_cmim that keeps the required GBW times the margin at the slowest corner (the largest such within 1 %) also
    gives the phase margin, the common-mode phase margin and the DC gain, with its margin, at every corner. The
    pair's gm/ID rises from its setting until the tail keeps its headroom at the slow corners. The fixed loads are
    trimmed last, and the OTA is checked once more as trimmed.
    """
    headroom = [corner for corner in corners if corner.name in HEADROOM_CORNERS]
    pair_gm_id = settings.pair_gm_id
    least_f = settings.miller_min_pf * 1e-12
    target = required_hz * settings.gbw_margin

    kept = {}

    def figures(tail, sink, miller_f):
        key = (tail, sink, miller_f, pair_gm_id)
        if key not in kept:
            devices = devices_for(settings, ibias_a, tail, sink, pair_gm_id, vdd, vcm)
            kept[key] = devices, predict(corners, vcm, ibias_a, devices, load, settings, miller_f)
        return kept[key]

    def slowest(tail, sink, miller_f):
        return min(point.gbw_hz for point in figures(tail, sink, miller_f)[1])

    def fitted(tail, sink):
        """The largest square Miller capacitor from the least one up that keeps the GBW, or None.

        The GBW falls nearly as 1/Cc, so a few proportional steps land close.
        """
        try:
            gbw = slowest(tail, sink, least_f)
        except SizingError:
            return None
        if gbw < target:
            return None
        miller_f = least_f
        for _ in range(MILLER_STEPS):
            trial = miller_f * gbw / target
            gbw_trial = slowest(tail, sink, trial)
            if gbw_trial >= target:
                miller_f, gbw = trial, gbw_trial
                if gbw_trial < target * 1.01:
                    break
            else:
                trial = miller_f + 0.5 * (trial - miller_f)
                if slowest(tail, sink, trial) < target:
                    break
                miller_f = trial
        return integrators.square_capacitance(math.floor(integrators.square_side(miller_f) / GRID_UM) * GRID_UM)

    def holds(points):
        return all(
            point.phase_margin_deg >= settings.phase_margin_deg
            and point.cm_phase_margin_deg >= settings.cm_phase_margin_deg
            and point.dc_gain_db >= dc_gain_min_db + settings.dc_gain_margin_db
            for point in points
        )

    def search():
        """The fewest tail fingers, then the fewest sink fingers, that meet everything with their fitted capacitor."""
        for tail in range(2, MAX_FINGERS + 1, 2):
            for sink in range(1, MAX_FINGERS + 1):
                try:
                    gains = [point.dc_gain_db for point in figures(tail, sink, least_f)[1]]
                except SizingError:
                    continue
                if min(gains) < dc_gain_min_db + settings.dc_gain_margin_db:
                    continue
                miller_f = fitted(tail, sink)
                if miller_f is None:
                    continue
                devices, points = figures(tail, sink, miller_f)
                if holds(points):
                    return devices, points, miller_f
        raise SizingError(f"{name}: no tail and sink up to {MAX_FINGERS} fingers meet {target / 1e6:.1f} MHz, the phase margin and the gain")

    while True:
        devices, points, miller_f = search()

        # headroom of the tail at the slow corners
        slow = [point for point in points if point.corner in HEADROOM_CORNERS]
        if len(slow) == len(headroom) and all(point.tail_margin_v >= headroom_min_v + HEADROOM_MARGIN_V for point in slow):
            break
        pair_gm_id += 1.0
        if pair_gm_id > MAX_PAIR_GM_ID:
            raise SizingError(f"{name}: the tail has no headroom even with the pair at gm/ID {MAX_PAIR_GM_ID:g}")

    # Trim the fixed loads' finger width so that at tt the loads carry half the tail with the CMFB balanced. The
    # pbias sink sits at a higher VDS than the bias diode and carries about 13 % more, which the whole-finger
    # ratios cannot take out.
    typical = next(point for point in points if point.corner == "tt")
    fixed = devices["load"]
    scale = (typical.tail_a / 2 - typical.trim_a) / typical.fixed_a
    devices = {**devices, "load": fixed._replace(finger_um=snap(fixed.finger_um * scale))}
    points = predict(corners, vcm, ibias_a, devices, load, settings, miller_f)
    slow = [point for point in points if point.corner in HEADROOM_CORNERS]
    if not holds(points) or not all(point.tail_margin_v >= headroom_min_v + HEADROOM_MARGIN_V for point in slow):
        raise SizingError(f"{name}: the OTA no longer meets its phase margins, gain or headroom once its fixed loads are trimmed")
    typical = next(point for point in points if point.corner == "tt")
    return Sized(name, devices, points, required_hz, settings.nulling_factor / typical.gm6, pair_gm_id, miller_f)


def size_each(requests):
    """size() for each tuple of its arguments, one process each, in the order of the requests."""
    return parallel.processes(partial(size, *arguments) for arguments in requests)


def nulling_length(rz_ohm, short, long):
    """Length in um of an rppd with rz_ohm, on the straight line through two measured (length um, ohm) points."""
    rise, run = long[1] - short[1], long[0] - short[0]
    if not (rise > 0 and run > 0):
        raise SizingError(f"no rppd length: the points {short} and {long} do not rise with length")
    length = short[0] + (rz_ohm - short[1]) * run / rise
    if not length > 0:
        raise SizingError(f"no rppd length gives {rz_ohm:.0f} ohm from {short} and {long}")
    return snap(length)


def tables(sized, ibias_ua, nulling_l_um, settings):
    """The [otaN] tables of the design file. Widths are the total of all fingers."""
    found = {"ibias_ua": ibias_ua}
    for key, device in sized.devices.items():
        found[key] = {"w": round(device.w, 2), "l": device.l, "ng": device.fingers}
    found["pair"]["units"] = 2

    # gate capacitance of one side at tt, for the replica that the ota bench puts on each virtual ground
    typical = next(point for point in sized.points if point.corner == "tt")
    found["pair"]["gate_ff"] = round(typical.gate_f * 1e15, 1)
    side = integrators.square_side(sized.miller_f)
    found["miller"] = {"w": side, "l": side}
    found["nulling"] = {"w": settings.nulling_w_um, "l": nulling_l_um}
    return found


# instances of each design entry in the cell: the pair is two units a side, the CMFB has two pairs
INSTANCES = {
    "bias": 1, "tail": 1, "pbias_sink": 1, "pbias": 1, "pair": 4, "load": 2, "load_trim": 2,
    "second": 2, "sink": 2, "cmfb_pair": 4, "cmfb_tail": 2, "cmfb_load": 2,
}
DUMMIES = 2


def transistors(table):
    """Transistors that Magic extracts from one OTA drawn from its design table: one per finger, and the quad's dummies."""
    total = DUMMIES
    for key, count in INSTANCES.items():
        fingers = table[key]["ng"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{key}: ng = {fingers!r} is not a whole number of fingers")
        total += count * fingers
    return total
