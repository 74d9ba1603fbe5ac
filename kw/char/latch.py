import math
import os

from kw.char.sessions import model_lines, ngspice, read_table
from kw.char.timing import (COMMAND, LOADS_PF, SLEW_HIGH_PCT, SLEW_LOW_PCT, CharError, latch_state,
                            other_input, worst)

# THE PULSE
# As signoff's arcs check drives a pulse-width constraint (read from its decks): both edges straight
# ramps whose 20 to 80 % time is the input transition, the width between the 50 % crossings and each
# output loaded with the grid's least load. The latch must flip at the stated width and stay put
# 30 % short of it (design review DR-29). The hand figure is taken at PULSE_SLEW_NS.
PULSE_SLEW_NS = 0.05
PULSE_LOAD_PF = LOADS_PF[0]
MARGIN = 1.2             # the stated width over the found boundary
DISTURB = 0.7            # signoff's disturbed pulse, a share of the stated width
ROUND_NS = 0.005         # the stated width is rounded up to this step

# THE SEARCH, BY COUNT
SEARCH_MAX_NS = 5.0      # a pulse this wide must flip the latch
SEARCH_STEPS = 14        # bisections after the two ends: 5 ns over 2^14, 0.3 ps
HOLD_NS = 4.0            # time after the pulse for the latch to settle ...
HOLD_PER_NS = 2.0        # ... plus this many times the pulse's width
FLIPPED_PCT = 10         # both outputs within this share of the supply of their new rails


def ramp_ns(slew_ns=PULSE_SLEW_NS):
    """The straight ramp from rail to rail whose 20 to 80 % time is slew_ns."""
    return slew_ns * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)


def pulse_wave(vdd, width_ns, slew_ns=PULSE_SLEW_NS, t0=0.1):
    """The PWL points of a low pulse whose 50 % crossings lie width_ns apart, each edge a ramp of
    ramp_ns(slew_ns); a pulse shorter than the ramp is a triangle that turns before reaching 0 V.
    Returns (points, the time the pulse ends) in ns."""
    r = ramp_ns(slew_ns)
    if width_ns < 0:
        raise CharError(f"pulse width {width_ns:g} ns is negative")
    if width_ns >= r:
        times = [(0, vdd), (t0, vdd), (t0 + r, 0.0), (t0 + width_ns, 0.0), (t0 + width_ns + r, vdd)]
    else:
        turn = t0 + (r + width_ns) / 2
        times = [(0, vdd), (t0, vdd), (turn, vdd * (r - width_ns) / (2 * r)), (t0 + r + width_ns, vdd)]
    points = " ".join(f"{t:.9g}n {v:.9g}" for t, v in times)
    return points, times[-1][0]


def pulse_deck(corner, cell, netlist, ports, latch, pin, width_ns, slew_ns=PULSE_SLEW_NS):
    """A low pulse of width_ns (50 % to 50 %), edges of slew_ns, on pin from the state that its fall
    flips, the other input high, each output loaded with PULSE_LOAD_PF."""
    vdd = corner["vdd"]
    wave, end = pulse_wave(vdd, width_ns, slew_ns)
    stop = end + HOLD_NS + HOLD_PER_NS * width_ns
    start = latch_state(latch, other_input(latch, pin))
    nodes = ["in" if p == pin else p.lower() for p in ports]
    q, qn = latch["q"].lower(), latch["qn"].lower()
    other = other_input(latch, pin).lower()
    return latch_deck(
        f"{cell} at {corner['name']}, low pulse of {width_ns:.6g} ns on {pin}, edges of {slew_ns:g} ns",
        corner, cell, netlist,
        nodes, latch, [f"v{other} {other} 0 {vdd:g}", f"vin in 0 pwl({wave})"], PULSE_LOAD_PF, start,
        stop, 4000, f"wrdata pulse.txt v({q}) v({qn})")


def latch_deck(title, corner, cell, netlist, nodes, latch, sources, load_pf, start, stop_ns, steps,
               wrdata):
    """A transient deck of the latch alone: its supplies, the given input sources, both outputs
    loaded with load_pf and set to start, steps time steps to stop_ns, and the wrdata line."""
    vdd = corner["vdd"]
    q, qn = latch["q"].lower(), latch["qn"].lower()
    return "\n".join([
        f"* {COMMAND}: {title}",
        *model_lines(corner), f".temp {corner['temp']:g}", f".param vdd={vdd:g}",
        f'.include "{netlist}"', f"xdut {' '.join(nodes)} {cell}",
        f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvpw vpw 0 0", *sources,
        f"cq {q} 0 {load_pf * 1e-12:.6g}", f"cqn {qn} 0 {load_pf * 1e-12:.6g}",
        ".ic " + " ".join(f"v({p.lower()})={vdd if level else 0:g}" for p, level in start.items()),
        ".option klu method=gear reltol=1e-4 abstol=1e-12",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {stop_ns / steps:.4g}n {stop_ns:.6g}n 0 {stop_ns * 10 / steps:.4g}n",
        wrdata, "quit", ".endc", ".end", ""])


def flipped(cols, vdd, latch, pin):
    """True where both outputs end within FLIPPED_PCT of the state that pin's fall gives; False where
    both end in the old state or between (a pulse too short)."""
    new = latch_state(latch, pin)
    tol = vdd * FLIPPED_PCT / 100
    for out, level in new.items():
        end = cols[f"v({out.lower()})"][-1]
        if abs(end - (vdd if level else 0.0)) > tol:
            return False
    return True


def run_pulse(corner, cell, netlist, ports, latch, pin, width_ns, folder, slew_ns=PULSE_SLEW_NS):
    deck = pulse_deck(corner, cell, netlist, ports, latch, pin, width_ns, slew_ns)
    ngspice(folder, deck, "pulse")
    cols = read_table(os.path.join(folder, "pulse.txt"),
                      [f"v({latch['q'].lower()})", f"v({latch['qn'].lower()})"])
    return flipped(cols, corner["vdd"], latch, pin)


def search(flips, what, top=SEARCH_MAX_NS, steps=SEARCH_STEPS):
    """The shortest width (ns) at which flips(width) holds, by bisection with a fixed count: flips(top)
    must hold and a pulse of no width must not; a bench that never flips is refused."""
    if not flips(top):
        raise CharError(f"{what}: a low pulse of {top:g} ns does not flip the latch (the output never "
                        f"reaches its new state)")
    if flips(0.0):
        raise CharError(f"{what}: the latch flips without a pulse")
    lo, hi = 0.0, top
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return hi


def boundary(corner, cell, netlist, ports, latch, pin, workdir, slew_ns=PULSE_SLEW_NS):
    """The found flip boundary (ns) of a low pulse on pin at corner, its edges of slew_ns."""
    count = [0]

    def flips(width):
        count[0] += 1
        folder = os.path.join(workdir, corner["name"], cell, f"{pin}-{slew_ns:g}-pulse-{count[0]}")
        return run_pulse(corner, cell, netlist, ports, latch, pin, width, folder, slew_ns)

    return search(flips, f"{cell} at {corner['name']}, pulse on {pin} with edges of {slew_ns:g} ns")


def stated_width(found_ns):
    """MARGIN times the found boundary, rounded up to ROUND_NS; it must stay under the boundary over
    DISTURB, or signoff's disturbed pulse would flip the latch."""
    if not (isinstance(found_ns, (int, float)) and math.isfinite(found_ns) and found_ns > 0):
        raise CharError(f"pulse boundary {found_ns!r} is not a positive width")
    steps = math.ceil(round(MARGIN * found_ns / ROUND_NS, 6))
    width = round(steps * ROUND_NS, 6)
    if round(width * DISTURB, 9) >= round(found_ns, 9):
        raise CharError(f"stated pulse width {width:g} ns is {DISTURB:g} times {width * DISTURB:.4g} ns, not "
                        f"under the found boundary {found_ns:.4g} ns")
    return width


def latch_width(boundaries):
    """The width that every input of the latch states: stated_width of the worse (longer) found
    boundary, which must also keep the disturbed pulse under the shorter one."""
    pin, worse = worse_width(boundaries)
    width = stated_width(worse)
    least_pin = min(boundaries, key=boundaries.get)
    if round(width * DISTURB, 9) >= round(boundaries[least_pin], 9):
        raise CharError(f"stated pulse width {width:g} ns (from {pin}) is {DISTURB:g} times "
                        f"{width * DISTURB:.4g} ns, not under {least_pin}'s boundary "
                        f"{boundaries[least_pin]:.4g} ns")
    return width


def worse_width(widths):
    """The worse (longer) of the inputs' pulse widths: (pin, width)."""
    if not widths:
        raise CharError("no input's pulse width to pick the worse from")
    value = worst(widths.values(), "pulse width")
    return next((p, w) for p, w in widths.items() if w == value)


# HAND FIGURE
HAND_LIMIT = 0.35        # the found boundary within this share of the hand figure


def hand_boundary(nand, slew_ns=PULSE_SLEW_NS, load_pf=PULSE_LOAD_PF):
    """The flip boundary by hand (ns) from the two NAND delays that close the loop, read from
    kw_nand2_1's Liberty (a kw.report.Liberty): the first NAND's output rises from its input B (the
    gate at the output end of the stack, where the latch's S_N and R_N sit) into the second NAND's
    input A and the pulse load; the second NAND's output then falls from its input A, at that
    transition, into the first NAND's input A and the pulse load. Past that the loop holds the new
    state without the pulse. Returns (boundary, first delay, second delay)."""
    cin = nand.figures("kw_nand2_1")["inputs"]["A"]["capacitance"]
    first = nand.figures("kw_nand2_1", slew_ns, cin + load_pf)["arcs"]["B"]
    second = nand.figures("kw_nand2_1", first["rise_transition"], cin + load_pf)["arcs"]["A"]
    return first["cell_rise"] + second["cell_fall"], first["cell_rise"], second["cell_fall"]


def ratio_problem(value, reference, limit, names, unit, scale, digits):
    """None where value lies within limit of reference, else the reason; names and unit word it,
    scale and digits print it. A missing or garbled figure is a problem too."""
    for name, v in zip(names, (value, reference)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            return f"{name} {v!r} is not a positive {unit[1]}"
    err = value / reference - 1
    if abs(err) > limit:
        return (f"{names[0]} {value * scale:.{digits}f} {unit[0]} is {err:+.0%} from {names[1]} "
                f"{reference * scale:.{digits}f} {unit[0]} (limit {limit:.0%})")
    return None


def hand_problem(found_ns, hand_ns, limit=HAND_LIMIT):
    """None where the found boundary lies within limit of the hand figure, else the reason."""
    return ratio_problem(found_ns, hand_ns, limit, ("found boundary", "the hand figure"),
                         ("ps", "width"), 1000, 1)


# ENERGY, A SECOND SIMULATION
# signoff's arcs check cannot simulate the latch's energy (no legal sequence shows it alone), so a
# set and a reset in one bench, both outputs loaded, are held against the Liberty's tables.
CYCLE_PHASE_NS = 6.0     # each input low this long, then high as long
ENERGY_LIMIT = 0.25      # the bench's internal energy within this share of the Liberty's


def cycle_deck(corner, cell, netlist, ports, latch, slew_ns, load_pf):
    """From the state that the preset flips: the preset low for one phase, then the clear low for
    one phase, each edge a straight ramp of slew_ns (20 to 80 %), both outputs loaded with load_pf."""
    vdd = corner["vdd"]
    r = ramp_ns(slew_ns)
    p, c = latch["preset"].lower(), latch["clear"].lower()
    q, qn = latch["q"].lower(), latch["qn"].lower()
    ph = CYCLE_PHASE_NS

    def low(at):
        return f"pwl(0 {vdd:g} {at:.6g}n {vdd:g} {at + r:.6g}n 0 {at + ph:.6g}n 0 {at + ph + r:.6g}n {vdd:g})"

    nodes = [p_.lower() for p_ in ports]
    start = latch_state(latch, latch["clear"])
    stop = 4 * ph
    return latch_deck(
        f"{cell} at {corner['name']}, a set and a reset, energy from the supply", corner, cell, netlist,
        nodes, latch, [f"v{p} {p} 0 {low(0.5)}", f"v{c} {c} 0 {low(0.5 + 2 * ph)}"], load_pf, start,
        stop, 8000, f"wrdata cycle.txt v({q}) v({qn}) i(vvdd)")


def cycle_energy(cols, vdd, load_pf, latch):
    """The internal energy (pJ) of a set and a reset: the supply's, less the leakage at the start's
    power and the two loads' C V^2 (each output rises once). The outputs must have flipped and
    flipped back."""
    t = cols["time"]
    q, qn = f"v({latch['q'].lower()})", f"v({latch['qn'].lower()})"
    ph = CYCLE_PHASE_NS * 1e-9
    for name, level_at in ((q, ((2 * ph, 1), (4 * ph, 0))), (qn, ((2 * ph, 0), (4 * ph, 1)))):
        for at, level in level_at:
            k = min(range(len(t)), key=lambda i: abs(t[i] - at))
            if abs(cols[name][k] - (vdd if level else 0.0)) > vdd * FLIPPED_PCT / 100:
                raise CharError(f"energy bench: {name} is {cols[name][k]:.3g} V at {at * 1e9:.3g} ns, "
                                f"not {'high' if level else 'low'}: the latch did not set and reset")
    power = [-vdd * i for i in cols["i(vvdd)"]]
    total = sum(0.5 * (power[k] + power[k - 1]) * (t[k] - t[k - 1]) for k in range(1, len(t)))
    leak = power[0] * (t[-1] - t[0])
    return (total - leak - 2 * load_pf * 1e-12 * vdd * vdd) * 1e12


def energy_problem(bench_pj, liberty_pj, limit=ENERGY_LIMIT):
    """None where the Liberty's energy lies within limit of the bench's, else the reason."""
    return ratio_problem(liberty_pj, bench_pj, limit, ("Liberty energy", "the bench's"),
                         ("fJ", "energy"), 1000, 2)


def liberty_cycle_energy(lib, cell, latch, point):
    """The Liberty's internal energy (pJ) of a set and a reset at point (ns, pF): the preset's arc to
    q, the clear's to qn, and each input's release; lib is a liberty-parser library."""
    from kw.char.liberty import power_value, input_power
    return (power_value(lib, cell, latch["q"], latch["preset"], "rise_power", point)
            + power_value(lib, cell, latch["qn"], latch["clear"], "rise_power", point)
            + input_power(lib, cell, latch["preset"]) + input_power(lib, cell, latch["clear"]))
