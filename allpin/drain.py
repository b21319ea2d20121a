import math

BISECTIONS = 40
FLOOR = 1e-9   # A, below the tables' least current
KNEE_STEP = 0.05  # A


class DrainError(Exception):
    pass


def highest_balanced(balance, low, high):
    """The X between low and high where balance(x)[0] changes from positive to not, by bisection."""
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if balance(middle)[0] > 0:
            low = middle
        else:
            high = middle
    return low


def drain_current(nmos, v_b, x, m1, drain_ohm):
    """M1's current and its VDS with a resistor between its drain and X, by bisection on the drain's
    height above PAD. m1 is (width, length) in um."""
    if drain_ohm == 0:
        return nmos.current(m1[1], m1[0], x + v_b, v_b), x + v_b
    low, high = 0.1, max(x + v_b, 0.1)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if nmos.current(m1[1], m1[0], middle, v_b) > (x + v_b - middle) / drain_ohm:
            high = middle
        else:
            low = middle
    return (x + v_b - low) / drain_ohm, low


def operating_point(nmos, pmos, v_b, vddio, m1, load, drain_ohm=0.0):
    """X, M1's current, M1's VDS and whether X was clamped, where M1 (gate at VSS, source at PAD) meets
    the two-PMOS stack.

    m1 and load are (width, length) in um. M1's drain may fall to 0.1 V above PAD, the table's least
    VDS, and the point is then returned as clamped.
    """
    def balance(x):
        current, vds = drain_current(nmos, v_b, x, m1, drain_ohm)
        # below the table's least current the stack drops less than any tabled VSG, so X lies higher
        if current < FLOOR:
            return vddio - x, current, vds
        return vddio - 2 * pmos.vgs_for(current, load[1], load[0]) - x, current, vds

    low, high = 0.1 - v_b, vddio
    if balance(low)[0] < 0:
        _, current, vds = balance(low)
        return low, current, vds, True
    low = highest_balanced(balance, low, high)
    _, current, vds = balance(low)
    return low, current, vds, False


def in_triode(nmos, m1, v_b, vds):
    """Whether M1 (gate at VSS, source at PAD) works below its saturation voltage."""
    return vds < v_b - nmos.lookup("vth", m1[1], vds, v_b)


def knee(nmos, pmos, v_b_of, vddio, m1, load, drain_ohm, top):
    """The least pad current at which the drain resistor limits M1, so that M1 leaves saturation.

    v_b_of maps a pad current to diode B's drop with its series resistance. Returns None where M1 stays
    saturated up to top.
    """
    steps = int(round(top / KNEE_STEP))
    # diode B's sweep starts at 0.1 A
    for step in range(2, steps + 1):
        current = step * KNEE_STEP
        v_b = v_b_of(current)
        _, _, vds, _ = operating_point(nmos, pmos, v_b, vddio, m1, load, drain_ohm)
        if in_triode(nmos, m1, v_b, vds):
            return current
    return None


def size_drain(poly, kit, corners, v_b_of, vddio_min, vddio, m1, load, target, segment_max, width=0.35,
               low_a=1.0, top_a=5.0, headroom_only=()):
    """Segments and segment length of the drain resistor.

    corners maps each table corner to its process and temperature. At each, with the resistor at the low
    setting, that process's poly width and that temperature, X at top_a, the band's top and the lowest
    VDDIO must stay at or above target, and M1 must already be limited by the resistor (below its
    saturation voltage) at low_a, the band's low end and vddio, the highest VDDIO, so that the knee lies
    below low_a. A larger
    resistor raises X and lowers the knee, so the least length that holds both is found by bisection.
    v_b_of(corner, point, current) gives diode B's drop at the band's point. Corners in headroom_only are
    held to the headroom alone, as a crossing where M1 sits near its threshold at low_a.
    """
    def holds(total_length):
        for corner, (process, temperature) in corners.items():
            least = poly.resistance(total_length, width, process, "low", temperature)
            nmos, pmos = kit("nfet_g5v0d10v5", corner), kit("pfet_g5v0d10v5", corner)
            x, _, _, _ = operating_point(nmos, pmos, v_b_of(corner, "top", top_a), vddio_min, m1, load, least)
            if x < target:
                return False
            if corner in headroom_only:
                continue
            v_b = v_b_of(corner, "low", low_a)
            _, _, vds, _ = operating_point(nmos, pmos, v_b, vddio, m1, load, least)
            if not in_triode(nmos, m1, v_b, vds):
                return False
        return True

    low, high = 1.0, 400.0
    if not holds(high):
        raise DrainError(f"no drain resistor up to {high:g} um of {width:g} um poly holds the headroom "
                         f"and the knee")
    while high - low > 0.01:
        middle = 0.5 * (low + high)
        if holds(middle):
            high = middle
        else:
            low = middle
    segments = math.ceil(high / segment_max - 1e-9)
    # each segment on the 0.01 um grid, rounded up so the whole stays at or above the bound
    length = math.ceil(100 * high / segments - 1e-9) / 100
    return segments, length
