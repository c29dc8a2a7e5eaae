"""Sizes bootsw and C_BB from the spec and the characterisation tables, and writes the sizing record."""

import dataclasses
import math

from . import equations as eq

FEMTO = 1e-15
CORNERS = ("tt", "ss_hot", "ff_cold")

# targets, as shares of the specification's limits
EDGE_TARGET = 0.85          # gate edges at ss_hot, the most the sizing aims at
# VGS_on's deviation over VBB +- 200 mV is held to 35 % of its limit. That sets C_B, and a larger C_B also lifts
# VGS_on, so M0 meets the bandwidth ratio at a smaller width.
VGS_ON_TARGET = 0.35
# M0 is sized by its own share of the bandwidth ratio f_3dB(ff_cold) / f_3dB(ss_hot), because C_BB's trim takes
# up the MIM's spread. Ron's spread over the corners, (R_S + Ron(ss_hot)) / (R_S + Ron(ff_cold)), is held to 1.05.
# With one trim step (1.04) that leaves 1.353 / (1.04 x 1.05) = 1.239 of the row's window for the conduction
# window and the duty, the top of the spread that the front-end review measured with one C_BB once the MIM's 1.221
# is taken out (1.39 to 1.51, so 1.14 to 1.24, design review E1).
RON_SHARE = 1.05
RATIO_TARGET = 1.29         # f_3dB(ff_cold) / f_3dB(ss_hot) that the untrimmed prediction is printed against
RON_LEAST = 1 / 25          # of R_S: M0 is never drawn wider than this on-resistance at tt needs
VBB_SWING = 0.2             # V, either side of VBB in the vgs_on row

# The gate edges are 2.2 times an Elmore time constant of the linear on-resistances from the tables: the driving
# inverter over CK's own load and the load that C_B passes on, then M2 (rise) or M1 (fall) over the gate node. The
# devices spend much of an edge in saturation, so the constants are scaled by these factors, fitted at ss_hot to
# each kit's extracted bootsw with the gate's levels read in the third quarter of each phase (design review H1):
# `signoff sim` of the edges testbench on the records of M0 at 235 um (SG13G2) and 550 um (SKY130).
RISE_FACTOR = {"ihp-sg13g2": 2.14, "sky130A": 1.69}
FALL_FACTOR = {"ihp-sg13g2": 2.94, "sky130A": 2.14}
# The NOR's pull-ups move CKA, whose timing design review B6 checked with the edge factor of the run at 899f187.
CKA_FACTOR = 1.72

# Charger rules at ss_hot, from the design review's B8 and E1. With ten M3 devices of 4 um (tau
# about T_off / 5.5 by this equation) the extracted cell reached cb_settle 1.998 % against 2 %, and the first sized
# record (T_off / 8 and A pumped to 0.82 VDD, 0.90 V measured) 1.91 %. The hand-sized cell, T_off / 9.6 with A at
# 0.93 V, reached 0.78 %. So M3 is sized for T_off / 10 and A is pumped to 0.85 VDD. After a long CLK-low hold,
# CKA's fall pulls A below VBBS before CK lifts BOOST, and M4 must bring A back while BOOST rises (B1), so its time
# constant is 0.3 of the edge limit. A quarter of the on phase (M4 of 23.5 um on SKY130) left 2.077 V on M3's
# gate-drain of the SKY130 schematic at ff_cold against 1.98 V (design review K1).
M3_TAU_SHARE = 1 / 10
M3_COUNT = 10
PUMP_SHARE = 0.85

# With A pumped to 0.85 VDD, the SKY130 schematic put 1.977 V on M3's gate-source at ff_cold against 1.98 V,
# because BB sagged 0.3 V in each off phase under a C_BB smaller than C_B (design review K2). The pump is held so
# that it and the sag stay within 0.9 of the stress limit there.
STRESS_SHARE = 0.9
M4_EDGE_SHARE = 0.3

# The first inverter drives the second at the kit's taper. On SG13G2 CKB's edge, not M1, M2 or the second
# inverter, set the extracted gate edges at ss_hot: 101.9 and 99.2 ps at a taper of 4.67, 95.5 and 92.4 ps at 3 and
# 92.0 and 88.6 ps at 2 (design review J2). The NOR's two series pull-ups move CKA within a twentieth of the off
# phase, and its pull-downs are a third of them, wide enough to hold CKA when CK's fall kicks it through C_A (4 um
# let CKA dip to -0.15 V and put 1.359 V on MA2P, design review B6).
TAPER = {"ihp-sg13g2": 2.0, "sky130A": 4.67}
NOR_PULL_DOWN = 1 / 3
CKA_SHARE = 0.05

# Wiring per um of M0, from the extracted bootsw of the signoff run at 899f187 (M0 of 250 um: 134 fF on G,
# 141 fF on BOOST, 246 fF on CK and 95 fF on BB). SKY130 takes the same figures until its layout is drawn.
WIRING_FF_PER_UM = {"G": 0.54, "BOOST": 0.57, "CK": 0.98, "BB": 0.38}

# The single-path benches lift the RF source's DC level so that BB sits at each level of the staircase. Counted as
# the charge that C_B refills from BB each cycle, the drop across the source comes out larger than the extracted
# cell's at tt, because M0's gate takes less than its on-capacitance over the whole swing, so the estimate is scaled
# per kit. The drop also grows with BB faster than the charge does, by a share per volt of BB that is the kit's own.
# Both are fitted to BB's level in vgs_on at tt on the extracted cell (design review H3).
LIFT_FACTOR = {"ihp-sg13g2": 0.92, "sky130A": 0.90}
LIFT_SLOPE = {"ihp-sg13g2": 1.32, "sky130A": 0.57}          # per V

# bench settings: two stress tones of 0.1 V peak each at the source, and the LO driver's ideal edge
TONE_PEAK = 0.1
CLOCK_EDGE = {"ihp-sg13g2": 15e-12, "sky130A": 30e-12}


class SizingError(ValueError):
    pass


@dataclasses.dataclass
class Limits:
    """The bootsw rows of the specification, as the architecture derives them from the spec file."""
    edge: float             # s, 10 % of the LO period
    stress: float           # V, the rail plus 10 %
    vgs_on: float = 0.10
    cb_settle: float = 0.02
    band: tuple = (0.85, 1.15)

    @classmethod
    def of(cls, chip, kit):
        return cls(edge=0.1 / chip.f_lo, stress=1.1 * min(kit.rail(chip.nmos), kit.rail(chip.pmos)))


@dataclasses.dataclass
class Design:
    """Widths in um and capacitances in F at tt."""
    m0: float
    edge_share: float = EDGE_TARGET
    c_b: float = 0.0
    m1: float = 1.0
    m2: float = 1.0
    mi2n: float = 1.0
    mi2p: float = 1.0
    m3: float = 10.0          # the ten devices together
    m4: float = 1.0
    c_a: float = 0.0
    nor_p: float = 1.0
    nor_n: float = 1.0
    mi1n: float = 1.0
    mi1p: float = 1.0
    c_bb: float = 0.0

    @classmethod
    def of(cls, record, mim):
        """The design that a sizing record holds; mim is the MIM capacitance per area at tt (fF/um2)."""
        width, area = {}, {}
        for _, device in record.flat("bootsw"):
            width[device.name] = width.get(device.name, 0.0) + device.w * device.count
            area[device.name] = area.get(device.name, 0.0) + device.w * device.l * device.count
        return cls(m0=width["M0"], c_b=area["CB"] * mim * FEMTO, m1=width["M1"], m2=width["M2"], mi2n=width["MI2N"],
                   mi2p=width["MI2P"], m3=width["M3"], m4=width["M4"], c_a=area["CA"] * mim * FEMTO,
                   nor_p=width["MA1P"], nor_n=width["MA1N"], mi1n=width["MI1N"], mi1p=width["MI1P"],
                   c_bb=record.bias["c_bb"])


def farad(value_ff_per_um, width):
    return value_ff_per_um * width * FEMTO


@dataclasses.dataclass
class Nodes:
    """Capacitances (F) at one corner: M0's gate, the rest of the gate node, BOOST, A and CK."""
    gate: float
    g_side: float
    boost: float
    a: float
    ck: float
    c_b: float
    c_a: float

    @property
    def c_g(self):
        return self.gate + self.g_side

    @property
    def shared(self):
        """What C_B passes on to CK: C_B in series with the gate node and BOOST."""
        return 1 / (1 / self.c_b + 1 / (self.c_g + self.boost))


def nodes(design, tables, mim):
    n, p = "nmos", "pmos"
    return Nodes(
        gate=farad(tables.cap(n, "cgg_on_ff_per_um"), design.m0),
        g_side=(farad(tables.cap(n, "cj_half_ff_per_um"), design.m1) + farad(tables.cap(p, "cj_half_ff_per_um"), design.m2)
                + farad(WIRING_FF_PER_UM["G"], design.m0)),
        boost=(2 * farad(tables.cap(p, "cj0_ff_per_um"), design.m2) + farad(tables.cap(n, "cj0_ff_per_um"), design.m3)
               + farad(tables.cap(n, "cgg_off_ff_per_um"), design.m4) + farad(WIRING_FF_PER_UM["BOOST"], design.m0)),
        a=farad(tables.cap(n, "cgg_on_ff_per_um"), design.m3) + farad(tables.cap(n, "cj0_ff_per_um"), design.m4),
        ck=(farad(tables.cap(n, "cj_half_ff_per_um"), design.mi2n) + farad(tables.cap(p, "cj_half_ff_per_um"), design.mi2p)
            + farad(tables.cap(n, "cj0_ff_per_um"), design.m1)
            + farad(tables.cap(n, "cgg_on_ff_per_um"), design.nor_n) + farad(tables.cap(p, "cgg_on_ff_per_um"), design.nor_p)
            + farad(WIRING_FF_PER_UM["CK"], design.m0)),
        c_b=design.c_b * mim,
        c_a=design.c_a * mim,
    )


@dataclasses.dataclass
class Prediction:
    """What the equations give for one corner."""
    corner: str
    vdd: float
    k: float
    vgs_on: float
    ron: float
    rise: float
    fall: float
    tau: float
    pump: float
    window: float
    conductance: float
    c_par: float
    c_fixed: float
    mim: float
    bandwidth: float = 0.0


def edges(design, tables, node, on, kit):
    """10-90 % rise and fall of M0's gate."""
    vdd = tables.vdd
    drive = node.ck + node.shared
    rise = RISE_FACTOR[kit] * (eq.ron(tables, "pmos", design.mi2p, vdd, 0.0) * drive
                               + eq.ron(tables, "pmos", design.m2, on, 0.0) * node.c_g)
    fall = FALL_FACTOR[kit] * (eq.ron(tables, "nmos", design.mi2n, vdd, 0.0) * drive
                               + eq.ron(tables, "nmos", design.m1, vdd, 0.0) * node.c_g)
    return eq.edge_time(rise, 1.0), eq.edge_time(fall, 1.0)


def predict(design, tables, typical, chip, vbb):
    vdd = tables.vdd
    mim = tables.mim() / typical.mim()
    node = nodes(design, tables, mim)
    k = eq.sharing_ratio(node.c_b, node.gate, node.g_side + node.boost)
    on = eq.vgs_on(k, vdd, vbb)
    r0 = eq.ron(tables, "nmos", design.m0, on, -vbb)
    rise, fall = edges(design, tables, node, on, chip.kit)

    # charger
    pump = node.c_a / (node.c_a + node.a) * vdd
    tau = eq.m3_tau(eq.ron(tables, "nmos", design.m3, pump, -vbb), node.c_b, node.boost)

    # Baseband load, with the switch conducting for its whole share of the period. The edges shorten that share
    # more at ss_hot than at ff_cold, which the window estimate shows but the sizing leaves to the bw testbench.
    window = eq.conduction_window(chip.duty, 1 / chip.f_lo, rise, fall)
    conductance = chip.duty / (chip.source_impedance + r0) + chip.f_lo * node.c_g
    c_fixed = node.c_b + node.c_a + farad(WIRING_FF_PER_UM["BB"], design.m0)
    return Prediction(corner=tables.corner, vdd=vdd, k=k, vgs_on=on, ron=r0, rise=rise, fall=fall, tau=tau, pump=pump,
                      window=window, conductance=conductance, c_par=node.c_g, c_fixed=c_fixed, mim=mim)


def split(coefficients, total):
    """Widths whose resistances c_i / W_i add to total, with the least total width."""
    roots = [math.sqrt(value) for value in coefficients]
    return [root * sum(roots) / total for root in roots]


def size_drivers(design, slow, typical, chip, limits, vbb, pump_share=PUMP_SHARE):
    """M1, M2 and the second inverter for the gate edges at ss_hot, then M3, M4, C_A and the NOR for the charger."""
    vdd = slow.vdd
    mim = slow.mim() / typical.mim()
    node = nodes(design, slow, mim)
    k = eq.sharing_ratio(node.c_b, node.gate, node.g_side + node.boost)
    on = eq.vgs_on(k, vdd, vbb)
    drive = node.ck + node.shared
    target = design.edge_share * limits.edge / math.log(9)
    design.mi2p, design.m2 = split([slow.ron_w("pmos", vdd, 0.0) * drive, slow.ron_w("pmos", on, 0.0) * node.c_g],
                                   target / RISE_FACTOR[chip.kit])
    design.mi2n, design.m1 = split([slow.ron_w("nmos", vdd, 0.0) * drive, slow.ron_w("nmos", vdd, 0.0) * node.c_g],
                                   target / FALL_FACTOR[chip.kit])

    # charger
    period = 1 / chip.f_lo
    t_off, t_on = (1 - chip.duty) * period, chip.duty * period
    design.c_a = pump_share / (1 - pump_share) * node.a / mim
    pump = pump_share * vdd
    design.m3 = slow.ron_w("nmos", pump, -vbb) * (node.c_b + node.boost) / (M3_TAU_SHARE * t_off)
    design.m4 = slow.ron_w("nmos", on, -vbb) * (node.c_a + node.a) / (M4_EDGE_SHARE * limits.edge)
    # the two equal pull-ups in series move CKA, loaded by C_A in series with A
    cka = 1 / (1 / node.c_a + 1 / node.a) if node.c_a > 0 else node.a
    design.nor_p = 2 * slow.ron_w("pmos", vdd, 0.0) * cka * CKA_FACTOR * math.log(9) / (CKA_SHARE * t_off)
    design.nor_n = design.nor_p * NOR_PULL_DOWN
    design.mi1n, design.mi1p = design.mi2n / TAPER[chip.kit], design.mi2p / TAPER[chip.kit]


def size_switch(m0, edge_share, tables, chip, limits, vbb, iterations=6):
    """Every device for an M0 of m0 um, iterated because the drivers load the nodes that size them."""
    typical, slow = tables["tt"], tables["ss_hot"]
    design = Design(m0=m0, edge_share=edge_share)
    swing = limits.vgs_on * VGS_ON_TARGET
    need = (VBB_SWING + swing * vbb) / (VBB_SWING + swing * (typical.vdd + vbb))
    for _ in range(iterations):
        node = nodes(design, typical, 1.0)
        design.c_b = need / (1 - need) * (node.c_g + node.boost)
        size_drivers(design, slow, typical, chip, limits, vbb, pump_share(design, node, need, tables, limits, vbb))
        evaluate(design, tables, chip, limits, vbb)
    return design


def pump_share(design, node, k, tables, limits, vbb):
    """A's pump as a share of VDD: PUMP_SHARE, or less where M3's VGS would pass STRESS_SHARE of the stress limit
    at ff_cold. A is clamped to VBBS while the switch is on, and BB then sags in the off phase by the charge that
    C_B refills, C_G k (VBB + VDD) / C_BB, which M3's VGS takes on top of the pump."""
    if design.c_bb <= 0:
        return PUMP_SHARE
    vdd = tables["ff_cold"].vdd
    sag = node.c_g * k * (vbb + vdd) / design.c_bb
    return min(PUMP_SHARE, (STRESS_SHARE * limits.stress - sag) / vdd)


def centre(predictions, chip, limits):
    """C_BB (F at tt) that centres f_3dB(ss_hot) f_3dB(ff_cold) in the window; sets each corner's bandwidth."""
    low, high = (share * chip.bb_bandwidth for share in limits.band)
    slow, fast = predictions["ss_hot"], predictions["ff_cold"]
    c_bb = eq.centred_c_bb((slow.conductance, slow.mim, slow.c_fixed), (fast.conductance, fast.mim, fast.c_fixed),
                           low * high)
    for prediction in predictions.values():
        prediction.bandwidth = (prediction.conductance / (2 * math.pi * (c_bb * prediction.mim + prediction.c_fixed)))
    return c_bb


def evaluate(design, tables, chip, limits, vbb, centred=True):
    """Each corner's predictions; C_BB is centred first unless the design's own is to be kept."""
    predictions = {name: predict(design, tables[name], tables["tt"], chip, vbb) for name in CORNERS}
    if centred:
        design.c_bb = centre(predictions, chip, limits)
    for prediction in predictions.values():
        prediction.bandwidth = prediction.conductance / (2 * math.pi * (design.c_bb * prediction.mim + prediction.c_fixed))
    return predictions


def ratio(predictions):
    return predictions["ff_cold"].bandwidth / predictions["ss_hot"].bandwidth


def ron_share(predictions, chip):
    """Ron's own share of the bandwidth ratio: (R_S + Ron(ss_hot)) / (R_S + Ron(ff_cold))."""
    return ((chip.source_impedance + predictions["ss_hot"].ron)
            / (chip.source_impedance + predictions["ff_cold"].ron))


def choose_m0(tables, chip, limits, vbb, finger, say):
    """The narrowest M0, in whole fingers, whose Ron share is at most RON_SHARE. The search stops where M0's
    on-resistance at tt falls to RON_LEAST of R_S, and says the miss."""
    fingers = 2
    while True:
        try:
            design = size_switch(fingers * finger, EDGE_TARGET, tables, chip, limits, vbb)
            predictions = evaluate(design, tables, chip, limits, vbb)
        except ValueError as error:
            raise SizingError(f"{chip.name}: M0 of {fingers * finger:g} um: {error}") from None
        if ron_share(predictions, chip) <= RON_SHARE:
            return design, predictions
        if predictions["tt"].ron <= RON_LEAST * chip.source_impedance:
            say(f"no M0 up to {design.m0:g} um (Ron {predictions['tt'].ron:.2f} ohm at tt) brings Ron's share of the "
                f"ratio to {RON_SHARE}; it is {ron_share(predictions, chip):.3f} there")
            return design, predictions
        fingers += 1


# record

STEP = 0.1          # um, finger widths and MIM sides are snapped to this


def snapped(value, step=STEP):
    return round(round(value / step) * step, 6)


def transistor(name, kind, pins, width, kit, count=1):
    """A device entry in whole fingers of at most the kit's finger width, each snapped to STEP; one of several equal
    devices is no narrower than ten times the kit's smallest width, so that the planted M3 cut still simulates."""
    each = width / count
    least = kit.min_width_um * (10 if count > 1 else 1)
    fingers = max(1, math.ceil(each / kit.finger_um - 1e-9))
    finger = max(snapped(each / fingers), snapped(math.ceil(least / fingers / STEP) * STEP))
    entry = {"name": name, "type": kind, "pins": pins, "w": snapped(finger * fingers), "l": kit.min_length_um,
             "ng": fingers}
    if count > 1:
        entry["count"] = count
    return entry


def devices(design, kit, mim, exact=False):
    """bootsw's devices with their nets; mim is the MIM capacitance per area at tt (fF/um2). C_B is drawn in units of
    the kit's side, or with exact, in as many units of a smaller side as give C_B itself."""
    n, p = "nmos", "pmos"
    unit = kit.mim_unit_um
    units = max(1, math.ceil(design.c_b / (unit * unit * mim * FEMTO) - 1e-9))
    if exact:
        unit = snapped(math.sqrt(design.c_b / (units * mim * FEMTO)))
    side = max(snapped(math.sqrt(design.c_a / (mim * FEMTO))), kit.mim_min_side_um or STEP)
    return [
        transistor("M0", n, {"d": "RF", "g": "G", "s": "BB", "b": "VSS"}, design.m0, kit),
        transistor("M1", n, {"d": "G", "g": "VDD", "s": "CK", "b": "VSS"}, design.m1, kit),
        transistor("M2", p, {"d": "G", "g": "VBBS", "s": "BOOST", "b": "BOOST"}, design.m2, kit),
        transistor("M3", n, {"d": "BOOST", "g": "A", "s": "VBBS", "b": "VSS"}, design.m3, kit, M3_COUNT),
        transistor("M4", n, {"d": "A", "g": "BOOST", "s": "VBBS", "b": "VSS"}, design.m4, kit),
        {"name": "CB", "type": "mim", "pins": {"plus": "BOOST", "minus": "CK"}, "w": unit, "l": unit, "count": units},
        {"name": "CA", "type": "mim", "pins": {"plus": "A", "minus": "CKA"}, "w": side, "l": side},
        transistor("MI1N", n, {"d": "CKB", "g": "CLK", "s": "VSS", "b": "VSS"}, design.mi1n, kit),
        transistor("MI1P", p, {"d": "CKB", "g": "CLK", "s": "VDD", "b": "VDD"}, design.mi1p, kit),
        transistor("MI2N", n, {"d": "CK", "g": "CKB", "s": "VSS", "b": "VSS"}, design.mi2n, kit),
        transistor("MI2P", p, {"d": "CK", "g": "CKB", "s": "VDD", "b": "VDD"}, design.mi2p, kit),
        transistor("MA1N", n, {"d": "CKA", "g": "CLK", "s": "VSS", "b": "VSS"}, design.nor_n, kit),
        transistor("MA2N", n, {"d": "CKA", "g": "CK", "s": "VSS", "b": "VSS"}, design.nor_n, kit),
        transistor("MA1P", p, {"d": "PA", "g": "CLK", "s": "VDD", "b": "VDD"}, design.nor_p, kit),
        transistor("MA2P", p, {"d": "CKA", "g": "CK", "s": "PA", "b": "VDD"}, design.nor_p, kit),
    ]


# divider4

# Only SG13G2 has a divider so far. SKY130's waits for an output stage of its own (benches/sky130/clock.spice).
DIVIDER_KITS = ("ihp-sg13g2",)
DIVIDER_PORTS = ["CK2X", "RSTN", "P0", "P1", "P2", "P3", "VDD", "VSS"]

# logic sizes, as nmos widths in um
UNIT = 2.0              # the synchroniser's latches
CLOCK_IN = 2.0          # the clock splitter's first stages, on CK2X
P_RATIO = 2.5           # pmos over nmos, the LO driver's own ratio
PASS = 1.0              # the synchroniser's transmission gates
KEEP = 0.5              # every latch's keeper, small because it loads CK, CKB and X
GATE = 2.0              # the phase NORs and the clock NANDs that feed them
DIVIDE = 3.0            # the divide-by-2's latches, whose outputs each drive a phase NOR
SPLIT = 6.0             # CK, CKB, RST and RSB, which carry eight latches each

# The phase NORs' series pull-ups are widened by 1.5 rather than by 2 for their stack. That evens the rising and
# falling paths of NOR and first driver stage over the corners: on the R/C-extracted layout the phases came out
# 23.2 to 25.5 % wide with 1.5 (commit e968934), 21.9 to 24.7 % with 1.4 and 19.9 to 24.0 % with 1.25 (commit
# 7b96f7c), each from `signoff sim` of the divider testbench. With 2 the schematic's phases were 26 to 30 % wide, in
# one release of the testbench's deck run with ngspice at each corner.
NOR_STACK = 1.5

# The output stage of each phase is the LO driver of the bootsw testbenches (benches/sg13g2/clock.spice), finger for
# finger, because bootsw's stress margin at ff_cold was measured with CLK's edge from that driver.
LO_DRIVER = {"N1": (4.0, 1), "P1": (10.0, 2), "N2": (24.0, 6), "P2": (60.0, 12)}

# Each latch passes D to the next through two gates, its pass gate and the inverter, NOR or NAND that makes
# Y = not X. Its keeper is a small inverter from Y, K = not Y, and a pass gate from K to X on the other clock.
# Both ends of that pass gate are always driven, K by its inverter and X by one of the two pass gates, so no node
# of the keeper floats where a CK or CKB edge could lift it past a rail.
# The synchroniser alternates latches reset to Y low (NOR with RST) and to Y high (NAND with RSB), so that the
# release passes down it as a change at every stage.
# latches in the synchroniser's order: name, D, transparent while CK is high, reset kind, sizes
SYNC_LATCHES = [
    ("S1", "VSS", False, "nor", {}),
    ("S2", "S1Y", True, "nand", {}),
    ("S3", "S2Y", False, "nor", {}),
    ("S4", "S3Y", True, "nand", {}),
    # REY drives GE's NAND, so RE's NOR is the largest of the chain
    ("RE", "S4Y", False, "nor", {"passes": 1.5, "forward": 3.0, "out": UNIT}),
    ("RO", "REW", True, "nor", {"passes": 1.5}),
]
# The divide-by-2 has no reset of its own, so that its loop of five gates (DA's pass gate and inverter, the NAND
# DG, DB's pass gate and inverter) fits in a CK period at ss_hot. While ROY is low, DG holds DB's D high and so
# DBY low, and DA follows DB within a CK period: P0 is then the only phase that GE can let through, and GO is
# still held. DG lets DAY through from the CK high in which RO rises, after P0's first pulse.
# latches of the divide-by-2: name, D, transparent while CK is high, sizes
DIVIDER_LATCHES = [
    ("DA", "DBY", True, {"passes": 1.5, "forward": DIVIDE, "out": UNIT, "again": 2 * UNIT}),
    ("DB", "DBD", False, {"passes": 1.5, "forward": DIVIDE, "out": UNIT, "again": 2 * UNIT}),
]

# phase: the NAND that times it, and the divider output that selects it
# The selects come from the latches' output inverters, W and V = not W, which drive the wires to the far NORs.
PHASES = [("P0", "GE", "DBV"), ("P1", "GO", "DAW"), ("P2", "GE", "DBW"), ("P3", "GO", "DAV")]


def inverter(name, source, drain, width, kit):
    return [transistor(f"{name}N", "nmos", {"d": drain, "g": source, "s": "VSS", "b": "VSS"}, width, kit),
            transistor(f"{name}P", "pmos", {"d": drain, "g": source, "s": "VDD", "b": "VDD"}, width * P_RATIO, kit)]


# the net that resets each kind of latch
RESETS = {"nor": "RST", "nand": "RSB", None: None}


def latch(name, data, high, kit, kind="nor", passes=PASS, forward=UNIT, out=None, again=None):
    """A latch whose node X follows D while open, with Y = not X, and K = not Y passed back to X while closed.
    Y is NOR(X, RST) or NAND(X, RSB): the reset forces Y low (kind "nor") or high (kind "nand") whatever X is,
    and never fights the pass gate or the keeper. With no kind, Y is an inverter and the latch has no
    reset. With out, an inverter gives W = not Y for outside loads, and with again, a second
    one V = not W, so that far loads of either sense leave Y and the keeper's loop alone."""
    if kind not in RESETS:
        raise ValueError(f"latch {name}: no latch of kind {kind!r}")
    reset = RESETS[kind]
    on, off = ("CK", "CKB") if high else ("CKB", "CK")
    x, y, w, v, mid, keep = (f"{name}{suffix}" for suffix in ("X", "Y", "W", "V", "M", "K"))
    name = f"M{name}"
    devices = [
        transistor(f"{name}TN", "nmos", {"d": x, "g": on, "s": data, "b": "VSS"}, passes, kit),
        transistor(f"{name}TP", "pmos", {"d": x, "g": off, "s": data, "b": "VDD"}, passes * P_RATIO, kit),
    ]
    if kind == "nor":
        devices += [
            transistor(f"{name}NX", "nmos", {"d": y, "g": x, "s": "VSS", "b": "VSS"}, forward, kit),
            transistor(f"{name}NR", "nmos", {"d": y, "g": reset, "s": "VSS", "b": "VSS"}, forward, kit),
            transistor(f"{name}PR", "pmos", {"d": mid, "g": reset, "s": "VDD", "b": "VDD"}, 2 * forward * P_RATIO, kit),
            transistor(f"{name}PX", "pmos", {"d": y, "g": x, "s": mid, "b": "VDD"}, 2 * forward * P_RATIO, kit),
        ]
    elif kind is None:
        devices += [
            transistor(f"{name}NX", "nmos", {"d": y, "g": x, "s": "VSS", "b": "VSS"}, forward, kit),
            transistor(f"{name}PX", "pmos", {"d": y, "g": x, "s": "VDD", "b": "VDD"}, forward * P_RATIO, kit),
        ]
    elif kind == "nand":
        devices += [
            transistor(f"{name}NX", "nmos", {"d": y, "g": x, "s": mid, "b": "VSS"}, 2 * forward, kit),
            transistor(f"{name}NR", "nmos", {"d": mid, "g": reset, "s": "VSS", "b": "VSS"}, 2 * forward, kit),
            transistor(f"{name}PR", "pmos", {"d": y, "g": reset, "s": "VDD", "b": "VDD"}, forward * P_RATIO, kit),
            transistor(f"{name}PX", "pmos", {"d": y, "g": x, "s": "VDD", "b": "VDD"}, forward * P_RATIO, kit),
        ]
    # keeper: the inverter K = not Y, and its pass gate, on while the latch is closed
    devices += [
        transistor(f"{name}KN", "nmos", {"d": keep, "g": y, "s": "VSS", "b": "VSS"}, KEEP, kit),
        transistor(f"{name}FN", "nmos", {"d": x, "g": off, "s": keep, "b": "VSS"}, KEEP, kit),
        transistor(f"{name}KP", "pmos", {"d": keep, "g": y, "s": "VDD", "b": "VDD"}, KEEP * P_RATIO, kit),
        transistor(f"{name}FP", "pmos", {"d": x, "g": on, "s": keep, "b": "VDD"}, KEEP * P_RATIO, kit),
    ]
    if out:
        devices += inverter(f"{name}I", y, w, out, kit)
    if again:
        devices += inverter(f"{name}J", w, v, again, kit)
    return devices


def nand(name, first, second, drain, width, kit):
    mid = f"{drain}M"
    return [
        transistor(f"{name}NA", "nmos", {"d": drain, "g": first, "s": mid, "b": "VSS"}, 2 * width, kit),
        transistor(f"{name}NB", "nmos", {"d": mid, "g": second, "s": "VSS", "b": "VSS"}, 2 * width, kit),
        transistor(f"{name}PA", "pmos", {"d": drain, "g": first, "s": "VDD", "b": "VDD"}, width * P_RATIO, kit),
        transistor(f"{name}PB", "pmos", {"d": drain, "g": second, "s": "VDD", "b": "VDD"}, width * P_RATIO, kit),
    ]


def nor(name, first, second, drain, width, kit, stack=2):
    mid = f"{drain}M"
    return [
        transistor(f"{name}NA", "nmos", {"d": drain, "g": first, "s": "VSS", "b": "VSS"}, width, kit),
        transistor(f"{name}NB", "nmos", {"d": drain, "g": second, "s": "VSS", "b": "VSS"}, width, kit),
        transistor(f"{name}PA", "pmos", {"d": mid, "g": first, "s": "VDD", "b": "VDD"}, stack * width * P_RATIO, kit),
        transistor(f"{name}PB", "pmos", {"d": drain, "g": second, "s": mid, "b": "VDD"}, stack * width * P_RATIO, kit),
    ]


def drawn(name, kind, pins, width, fingers, kit):
    return {"name": name, "type": kind, "pins": pins, "w": width, "l": kit.min_length_um, "ng": fingers}


def lo_driver(phase, source, kit):
    middle = f"{phase}B"
    rails = {"nmos": "VSS", "pmos": "VDD"}
    stages = [("1", source, middle), ("2", middle, phase)]
    entries = []
    for stage, gate, drain in stages:
        for kind in ("nmos", "pmos"):
            width, fingers = LO_DRIVER[f"{kind[0].upper()}{stage}"]
            pins = {"d": drain, "g": gate, "s": rails[kind], "b": rails[kind]}
            entries.append(drawn(f"MO{phase[1]}{kind[0].upper()}{stage}", kind, pins, width, fingers, kit))
    return entries


def divider_devices(kit):
    """divider4's devices: a two-latch divide-by-2 on CK2X whose phases are picked out by NANDs of CK and CKB with
    the run enables, and a reset that passes two flops and two enable latches."""
    devices = [*inverter("MR", "RSTN", "RST", SPLIT, kit), *inverter("MS", "RST", "RSB", SPLIT, kit)]

    # clock splitter
    # CKB's path passes an always-on transmission gate in place of CK's first inverter, so that CK and CKB cross
    # close together and the even and odd phases start a quarter period apart.
    devices += inverter("MC1", "CK2X", "CKI", CLOCK_IN, kit)
    devices += inverter("MC2", "CKI", "CK", SPLIT, kit)
    devices += [transistor("MC3N", "nmos", {"d": "CKT", "g": "VDD", "s": "CK2X", "b": "VSS"}, CLOCK_IN, kit),
                transistor("MC3P", "pmos", {"d": "CKT", "g": "VSS", "s": "CK2X", "b": "VDD"}, CLOCK_IN * P_RATIO, kit)]
    devices += inverter("MC4", "CKT", "CKB", SPLIT, kit)

    # synchroniser, run enables and divide-by-2
    for name, data, high, kind, sizes in SYNC_LATCHES:
        devices += latch(name, data, high, kit, kind=kind, **sizes)
    for name, data, high, sizes in DIVIDER_LATCHES:
        devices += latch(name, data, high, kit, kind=None, **sizes)
    devices += nand("MDG", "DAY", "ROY", "DBD", GATE, kit)

    # phase gates
    devices += nand("MGE", "CK", "REY", "GE", GATE, kit)
    devices += nand("MGO", "CKB", "ROY", "GO", GATE, kit)
    for phase, gate, select in PHASES:
        devices += nor(f"MN{phase[1]}", gate, select, f"{phase}A", GATE, kit, stack=NOR_STACK)
        devices += lo_driver(phase, f"{phase}A", kit)
    return devices


# frontend

# The front end places each path as two halves, point-symmetric about its centre. A half is bootsw with half of
# every device but the NOR's pull-downs, drawn by bootsw's generator, and each half has a gate, bootstrap capacitor
# and charger of its own.
FRONTEND_KITS = DIVIDER_KITS
BOOTSW_PORTS = ["RF", "BB", "VBBS", "CLK", "VDD", "VSS"]
HALVES = "AB"
BASEBAND = ["BBI_P", "BBQ_P", "BBI_N", "BBQ_N"]         # path 0 to 3, on phases P0 to P3

# C_BB is a fixed part and a binary-weighted trim bank, set once per die at test. The step is 2 % of C_BB, half the
# 4 % of the bandwidth that a step may move, and 15 steps give 30 % against the MIM's corner spread (20.1 % of its
# area on SG13G2) with a step to spare at each end. Each bit's unit is switched to VSS by an nmos whose on-resistance
# is a twentieth of the unit's reactance at the bandwidth.
TRIM_BITS = 4
TRIM_STEP = 0.02
SWITCH_SHARE = 1 / 20
SWITCH_LEAST = 0.5          # um, so that the Metal1 over each strip meets the kit's least area


# The NOR's pull-downs keep bootsw's width in each half. Halved, they let CKA dip further when CK falls, and a half
# beside its twin put 1.326 V on MA2P's VDS at ff_cold in the hold bench, over the 1.32 V stress limit; at bootsw's
# width 1.309 V (design review L4, half_stress at ff_cold).
def halved(design, kit, mim):
    """The design of one half: every width but the NOR's pull-downs and C_A halved, and half of the C_B that the whole
    cell draws in units."""
    half = dataclasses.replace(design)
    for name in ("m0", "m1", "m2", "mi2n", "mi2p", "m3", "m4", "nor_p", "mi1n", "mi1p", "c_a"):
        setattr(half, name, getattr(design, name) / 2)
    unit = kit.mim_unit_um ** 2 * mim * FEMTO
    half.c_b = max(1, math.ceil(design.c_b / unit - 1e-9)) * unit / 2
    return half


def mim_units(name, pins, capacitance, kit, mim):
    """A MIM capacitor in the fewest equal square units of at most the kit's unit side."""
    area = capacitance / (mim * FEMTO)
    units = max(1, math.ceil(area / kit.mim_unit_um ** 2 - 1e-9))
    side = max(snapped(math.sqrt(area / units)), kit.mim_min_side_um or STEP)
    entry = {"name": name, "type": "mim", "pins": pins, "w": side, "l": side}
    if units > 1:
        entry["count"] = units
    return entry


def frontend(c_bb, chip, kit, mim, ron_w):
    """divider4, the eight halves and each half's share of its baseband node's C_BB: the fixed part and the trim
    bank with its switches, TRIM0 the least bit."""
    trim = [f"TRIM{bit}" for bit in range(TRIM_BITS)]
    cell = {"ports": ["RF"] + BASEBAND + ["CK2X", "RSTN"] + trim + ["VDD", "VSS"], "devices": [], "instances": []}
    cell["instances"].append({"name": "XDIV", "cell": "divider4", "pins": {port: port for port in DIVIDER_PORTS}})
    step = TRIM_STEP * c_bb / 2
    fixed = c_bb / 2 - 2 ** (TRIM_BITS - 1) * step
    for path, node in enumerate(BASEBAND):
        for half in HALVES:
            name = f"{path}{half}"
            pins = {"RF": "RF", "BB": node, "VBBS": node, "CLK": f"P{path}", "VDD": "VDD", "VSS": "VSS"}
            cell["instances"].append({"name": f"X{name}", "cell": "bootsw_half", "pins": pins})
            cell["devices"].append(mim_units(f"CBB{name}", {"plus": node, "minus": "VSS"}, fixed, kit, mim))
            for bit in range(TRIM_BITS):
                capacitance = 2 ** bit * step
                tap = f"T{name}{bit}"
                cell["devices"].append(mim_units(f"CT{name}{bit}", {"plus": node, "minus": tap}, capacitance, kit, mim))
                reactance = 1 / (2 * math.pi * chip.bb_bandwidth * capacitance)
                cell["devices"].append(transistor(f"MT{name}{bit}", "nmos", {"d": tap, "g": trim[bit], "s": "VSS", "b": "VSS"},
                                                  max(ron_w / (SWITCH_SHARE * reactance), SWITCH_LEAST), kit))
    return cell


def lift(prediction, chip, kit, vbb):
    """Volts by which the single-path benches lift the RF source's DC level above VBB so that BB sits at VBB: every
    cycle C_B refills from BB the charge k C_G (VBB + VDD) that it gave to the gate node, through R_S + Ron in the
    conduction window."""
    current = chip.f_lo * prediction.c_par * prediction.k * (vbb + prediction.vdd)
    return LIFT_FACTOR[kit.name] * current * (chip.source_impedance + prediction.ron) / chip.duty


def record(chip, kit, design, predictions, vbb, mim, ron_w, tables_named):
    """The sizing record; mim is the MIM capacitance per area at tt (fF/um2) and ron_w the nmos's Ron x W at tt with
    its gate at VDD (ohm um)."""
    tone = 10 * math.log10(TONE_PEAK ** 2 / (8 * chip.source_impedance) / 1e-3)
    cells = {"bootsw": {"ports": BOOTSW_PORTS, "devices": devices(design, kit, mim)}}
    if chip.kit in FRONTEND_KITS:
        cells["bootsw_half"] = {"ports": BOOTSW_PORTS, "devices": devices(halved(design, kit, mim), kit, mim, exact=True)}
    if chip.kit in DIVIDER_KITS:
        cells["divider4"] = {"ports": DIVIDER_PORTS, "devices": divider_devices(kit)}
    if chip.kit in FRONTEND_KITS:
        cells["frontend"] = frontend(design.c_bb, chip, kit, mim, ron_w)
    return {
        "comment": f"Generated by `anapathsizer size specs/{chip.name}.toml` from the spec and the characterisation "
                   f"tables ({tables_named}) with anapathsizer/sizing.py and anapathsizer/equations.py. Do not edit.",
        "chip": chip.name,
        "kit": chip.kit,
        "nmos": chip.nmos,
        "pmos": chip.pmos,
        "vdd": chip.vdd,
        "f_lo": chip.f_lo,
        "bias": {
            "vbb": round(vbb, 3),
            "bb_lift": round(lift(predictions["tt"], chip, kit, vbb), 4),
            "bb_lift_slope": LIFT_SLOPE[kit.name],
            "c_bb": float(f"{design.c_bb:.3g}"),
            "tone_dbm": round(tone, 1),
            "clock_edge": CLOCK_EDGE[chip.kit],
            **({"trim_bits": TRIM_BITS, "trim_step": float(f"{TRIM_STEP * design.c_bb:.3g}")}
               if chip.kit in FRONTEND_KITS else {}),
        },
        "cells": cells,
    }


def report(design, predictions, chip, limits):
    """Each corner's predictions, the bandwidth ratio against the row and the centring error."""
    low, high = (share * chip.bb_bandwidth for share in limits.band)
    centring = math.sqrt(predictions["ss_hot"].bandwidth * predictions["ff_cold"].bandwidth / (low * high)) - 1
    lines = [f"M0 {design.m0:g} um, C_B {design.c_b * 1e12:.3g} pF, C_BB {design.c_bb * 1e12:.3g} pF"]
    for name, item in predictions.items():
        lines.append(f"{name}: k {item.k:.3f}, VGS_on {item.vgs_on:.3f} V, Ron {item.ron:.2f} ohm, "
                     f"rise {item.rise * 1e12:.1f} ps, fall {item.fall * 1e12:.1f} ps, tau {item.tau * 1e12:.0f} ps, "
                     f"A pump {item.pump:.3f} V, f_3dB {item.bandwidth / 1e6:.2f} MHz")
    slow, fast = predictions["ss_hot"], predictions["ff_cold"]
    lines.append(f"Ron's share of the ratio (R_S + Ron(ss_hot)) / (R_S + Ron(ff_cold)) = {ron_share(predictions, chip):.3f} "
                 f"(M0 sized for {RON_SHARE})")
    lines.append(f"predicted f_3dB(ff_cold) / f_3dB(ss_hot) = {ratio(predictions):.3f} before C_BB's trim, against the "
                 f"row's {high / low:.3f} and {RATIO_TARGET}; centring error {centring * 100:+.2f} %")
    lines.append(f"the gate edges shorten the conduction window to {slow.window / chip.duty * 100:.1f} % at ss_hot and "
                 f"{fast.window / chip.duty * 100:.1f} % at ff_cold, which would take the ratio to "
                 f"{ratio(predictions) * fast.window / slow.window:.3f}; the bw testbench will measure it")
    return lines
