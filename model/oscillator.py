import numpy as np

from .acquisition import PRESET_LEVEL
from .band_table import fill_bands, deciding_bands, lock_band
from .measure import cycle_means, local_value, lock_point
from .waves import WaveformError, crossings

WINDOW = 0.3  # control window margin to each rail, V
BEYOND = 0.05  # the whole-window sweep runs this far past the points it reads, V
LEAD_IN = 0.08  # the landing sweep runs this far past its points, so the gates' lag has settled, V
TAU = 6.5e-9  # R3 x (C3 + varactor) measured with fourteen varactors a side; twelve give about 6 ns
EDGE = 20e-12
START = 6e-9
RAMP = 16e-9  # whole window
SHORT = 11.5e-9  # landing range, the ramp rate that 10 ns gave over +-0.18 V
SPAN = 0.22  # half the landing range read, V
RATE = 2 * (SPAN + LEAD_IN) / SHORT  # landing and drift ramps, V/s
HOLD = 3e-9  # window-edge runs
READ = 2e-9  # the swing has built up by then
# Preset reads still drift by about 0.1 % a ns as the bias settles, but the ratio between two bands read
# over the same span held within 1e-5 from 1 to 3 ns at typical, so they stop early.
PRESET = 1.6e-9
PRESET_READ = 1.0e-9
SETTLED = 23e-9  # settled window-edge runs, read over their last three LATE windows
LATE = 4e-9
QUIET = 5e-6  # a settled read moving less than this a ns is taken as it is
SLOWEST = 16e-9  # longest time constant that a settled read carries on
TOP = 0.5e-9
STEP = 0.05  # tuning-curve point spacing, V
TMAX = 3e-12  # transient step cap, 50 steps a cycle at 6.4 GHz

# HELD READS
# After a step of vctrl the frequency makes about 93 % of its move at once and the rest with the varactor gates'
# tail of about 9 ns, and from the start of a run the gate bias takes about 40 ns to settle. A ramp waits for
# neither and reads Ko about 5 % low near the bottom of the window, so the loop's Ko is read off a staircase of
# vctrl held on a source, each level read just before the next step.
HELD_START = 40e-9
HELD_STEP = 15e-9  # leaves about 1 % of the gates' tail
HELD_READ = 2e-9
HELD_SPACING = 0.1  # widest chord, V, as the ramped curves' Ko is taken over +-0.05 V


def window(vdd):
    return WINDOW, vdd - WINDOW


# VCP STIMULI
# vctrl is reached only through R3 and C3, so vcp leads each ramp by TAU times its slope.
# The varactor gates lag a moving vctrl, which then reads low by up to 300 MHz per V/ns.
# Each point is read on a rise and a fall, and its frequency is taken at zero rate.

def segment(vdd, start, duration, begin, end):
    lead = TAU * (end - begin) / duration
    clip = lambda volts: min(max(volts, 0.0), vdd)  # noqa: E731
    return [(start + EDGE, clip(begin + lead)), (start + duration, clip(end + lead)), (start + duration + EDGE, end)]


def clipped_ramp(vdd, start, begin, end):
    """vcp corner points of a vctrl ramp from begin to end at RATE, and the time it ends.

    Where the vcp offset ahead of vctrl would cross a rail, vcp rests on the rail until vctrl, now settling towards
    the rail through R3, reaches end."""
    rising = end > begin
    lead = TAU * RATE if rising else -TAU * RATE
    rail = vdd if rising else 0.0
    if not 0.0 <= begin + lead <= vdd:
        raise ValueError(f"a ramp from {begin:.3f} V starts with vcp past a rail")
    room = abs(rail - end)
    if room >= abs(lead):
        stop = start + abs(end - begin) / RATE
        return [(start + EDGE, begin + lead), (stop, end + lead), (stop + EDGE, end)], stop
    clip = start + abs(rail - begin - lead) / RATE
    stop = clip + TAU * np.log(abs(lead) / room)
    return [(start + EDGE, begin + lead), (clip, rail), (stop, rail), (stop + EDGE, end)], float(stop)


def stimulus(vdd, kind, centre=None):
    """vcp corner points, the parts of the run (start, stop, direction) that are read, and the stop time.

    hold: vcp held at centre. preset: held for a shorter run. settle: held for longer, read early as hold
    is and again at the end.
    window: vctrl up and down over the whole window. landing: up and down over centre +- SPAN.
    up: the rising half of landing. drift: up and down over the whole window at the landing rate.
    drift_up: the rising half of drift."""
    if kind == "hold":
        return [(0.0, centre), (HOLD, centre)], [(READ, HOLD, 0)], HOLD
    if kind == "preset":
        return [(0.0, centre), (PRESET, centre)], [(PRESET_READ, PRESET, 0)], PRESET
    if kind == "settle":
        return [(0.0, centre), (SETTLED, centre)], [(READ, HOLD, 0), (SETTLED - 3 * LATE, SETTLED, 0)], SETTLED
    if kind in ("drift", "drift_up"):
        low, high = window(vdd)
        bottom, top = low - LEAD_IN, high + LEAD_IN
        rise, peak = clipped_ramp(vdd, START, bottom, top)
        peak += TOP
        points = [(0.0, bottom), (START, bottom), *rise, (peak, top)]
        if kind == "drift_up":
            return points, [(START, peak, 1)], peak
        fall, stop = clipped_ramp(vdd, peak, top, bottom)
        stop += TOP
        return [*points, *fall, (stop, bottom)], [(START, peak, 1), (peak, stop, -1)], stop
    if kind == "window":
        low, high = window(vdd)
        bottom, top, duration = low - BEYOND, high + BEYOND, RAMP
    else:
        bottom, top, duration = centre - SPAN - LEAD_IN, centre + SPAN + LEAD_IN, SHORT
    points = [(0.0, bottom), (START, bottom), *segment(vdd, START, duration, bottom, top)]
    peak = START + duration + TOP
    points.append((peak, top))
    if kind == "up":
        return points, [(START, peak, 1)], peak
    points += segment(vdd, peak, duration, top, bottom)
    stop = peak + duration + TOP
    points.append((stop, bottom))
    return points, [(START, peak, 1), (peak, stop, -1)], stop


def band_inputs(band):
    """(bit, 0 or 1) of each band input, most significant first."""
    return [(bit, (band >> bit) & 1) for bit in (3, 2, 1, 0)]


def bench_body(vdd, band, common=None, kind="window", temp=None, centre=None, levels=None):
    """The oscillator with its divider and the divider's four buffers, vcp swept and vctrl behind R3 and C3, or
    with levels, vctrl held on a staircase over them and no filter."""
    if levels is None:
        points, _, stop = stimulus(vdd, kind, PRESET_LEVEL * vdd if centre is None else centre)
    else:
        points, _, stop = staircase(levels)
    wave = " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points)
    drive = [f"vtune vctrl 0 pwl({wave})"] if levels is not None else [
        f"vtune vcp 0 pwl({wave})",
        "vpreset preset 0 0",
        "xfilter vdd 0 vcp vctrl preset loop_filter",
    ]
    lines = [
        f"vsupply vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *(f"vband{bit} band{bit} 0 {value * vdd:g}" for bit, value in band_inputs(band)),
        *drive,
        "xbias vdd 0 en ibn_vco ibn_cml icp_ref 0 0 bias",
        "xpumpref icp_ref icp_ref 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "xvco vdd 0 vctrl band3 band2 band1 band0 en ibn_vco outp outn vco",
        "xcoil outp outn 0 coil",
        "xdiv2 vdd 0 outp outn ibn_cml ip in qp qn cml_div2",
        "xclk0 vdd 0 ip in clk0 clk180 cml2cmos",
        "xclk90 vdd 0 qp qn clk90 clk270 cml2cmos",
        "xclkfb vdd 0 ip in clk_fb cml2cmos_feedback",
        "xdummy vdd 0 qp qn cml2cmos_dummy",
        *(f"cload_{name} {name} 0 50f" for name in ("clk0", "clk180", "clk90", "clk270")),
        "cload_clk_fb clk_fb 0 12f",
    ]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if common is not None:
        lines += [
            # The oscillator and the divider are exactly symmetric, so ngspice would hold them balanced.
            # The kicks keep the operating point's common mode, so the AC-coupled nodes start settled.
            start_state("", common),
            ".option method=trap",
            f".tran 1p {stop:.5e} 0 {TMAX * 1e12:g}p",
        ]
    return "\n".join(lines), stop


def start_state(prefix, common):
    tank, divider = common["tank"], common["divider"]
    names = {"outp": tank + 0.02, "outn": tank - 0.02, "ip": divider + 0.15, "in": divider - 0.15,
             "qp": divider + 0.15, "qn": divider - 0.15}
    return ".ic " + " ".join(f"v({prefix}{node})={value:.4f}" for node, value in names.items())


def common_modes(session, body, prefix="", top=False):
    """Tank and divider-output common modes of the balanced operating point."""
    text = session.deck(f"operating point at {session.corner}", body, top=top)
    found = session.operating_point("op_" + (prefix.strip(".") or "oscillator"), text, [f"v({prefix}outp)", f"v({prefix}ip)"])
    return {"tank": found[f"v({prefix}outp)"], "divider": found[f"v({prefix}ip)"]}


BIAS_NODES = ("gatep", "gaten", "vgate", "vref", "vlow", "vmirror", "vdiode")


def bias_nodes(session, band, prefix):
    """The varactor bias nodes of the oscillator bench's balanced operating point, named as inside prefix."""
    text = session.deck(f"oscillator operating point, band {band}, at {session.corner}", bench_body(session.vdd, band)[0])
    found = session.operating_point("op_bias", text, [f"v(xvco.{node})" for node in BIAS_NODES])
    return {f"v({prefix}xvco.{node})": found[f"v(xvco.{node})"] for node in BIAS_NODES}


# CURVES

def cycle_steps(time, edges):
    """Effective time step of each cycle between edges, the root of its time-weighted mean square step."""
    time = np.asarray(time, dtype=float)
    cubes = np.concatenate([[0.0], np.cumsum(np.diff(time) ** 3)])
    return np.sqrt(np.diff(np.interp(edges, time, cubes)) / np.diff(edges))


def trap_frequency(freqs, steps):
    """Frequency of the LC that the trapezoidal rule at the given steps shows at freqs.

    The rule maps a resonance at w to one at w_sim with tan(w_sim h / 2) = w h / 2."""
    freqs, steps = np.asarray(freqs, dtype=float), np.asarray(steps, dtype=float)
    phase = np.pi * freqs * steps
    if not (np.all(np.isfinite(phase)) and np.all(phase > 0) and np.all(phase < 0.25 * np.pi)):
        raise WaveformError("a cycle has fewer than four time steps, or a step or frequency that is not positive")
    return np.tan(phase) / (np.pi * steps)


def cycles(time, outp, outn, vctrl, trap=False):
    """Rising edges of the tank, and each cycle's mean vctrl, frequency and vctrl rate (one fewer than the edges).
    With trap, each frequency is taken back through the trapezoidal rule at its cycle's own step."""
    edges = crossings(time, np.asarray(outp) - np.asarray(outn), 0.0, "rise")
    if len(edges) < 15:
        raise WaveformError(f"the oscillator gave only {len(edges)} edges")
    volts = cycle_means(time, vctrl, edges)
    freqs = 1.0 / np.diff(edges)
    if trap:
        freqs = trap_frequency(freqs, cycle_steps(time, edges))
    return edges, volts, freqs, np.gradient(volts, 0.5 * (edges[1:] + edges[:-1]))


def points_of(vdd, step=STEP):
    low, high = window(vdd)
    points = np.round(np.arange(low, high + 1e-9, step), 6)
    points[-1] = high
    return points


def read_part(edges, volts, freqs, rates, part, points):
    """Frequency and vctrl rate at each point from the cycles that end inside one part of the run."""
    start, stop, _ = part
    inside = (edges[1:] > start) & (edges[1:] <= stop)
    pairs = [(local_value(volts[inside], freqs[inside], point, STEP), local_value(volts[inside], rates[inside], point, STEP))
             for point in points]
    return np.array(pairs).T


def settled(edges, volts, freqs, part, level, gain):
    """Frequency at vctrl = level once settled, from the cycles inside part; the part of it that was
    carried on past the run, as a fraction; and the vctrl slope over the last LATE (V/s).

    Each cycle is moved along gain to level first, since vctrl settles to vcp through R3 on its own
    time. A read still moving after that is carried on as a single exponential, which must fit it
    and settle within SLOWEST."""
    start, stop, _ = part
    centres = 0.5 * (edges[1:] + edges[:-1])
    inside = (centres > start) & (centres <= stop)
    late = inside & (centres > stop - LATE)
    if late.sum() < 10 or inside.sum() < 30:
        raise WaveformError(f"only {inside.sum()} cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    times, reads = centres[inside] - stop, freqs[inside] + gain * (level - volts[inside])
    slope = float(np.polyfit(centres[late], volts[late], 1)[0])
    last = float(np.mean(reads[times > -LATE]))
    move = float(np.polyfit(times[times > -LATE], reads[times > -LATE], 1)[0])
    if abs(move) < QUIET * 1e9 * last:
        return last, 0.0, slope

    best = None
    for tau in np.linspace(1e-9, 2 * SLOWEST, 121):
        basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
        coefficients, residual, *_ = np.linalg.lstsq(basis, reads, rcond=None)
        error = float(residual[0]) if residual.size else 0.0
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    error, tau, (final, _) = best
    explained = 1 - error / float(np.sum((reads - reads.mean()) ** 2))
    if tau > SLOWEST or explained < 0.5:
        raise WaveformError(f"not settled by {stop * 1e9:.1f} ns: the frequency still moves {move / last * 1e-3:+.1f} ppm a ns, "
                            f"and the best exponential ({tau * 1e9:.1f} ns) explains {explained:.0%} of it")
    return float(final), float(final) / last - 1, slope


def static(rising, falling):
    """Frequency at zero vctrl rate, and the frequency offset per unit rate, from a rise and a fall."""
    (up, up_rate), (down, down_rate) = rising, falling
    if np.any(up_rate <= 0) or np.any(down_rate >= 0):
        raise WaveformError("vctrl does not rise and then fall over every point read")
    lag = (up - down) / (up_rate - down_rate)
    return up - lag * up_rate, lag


def curve(time, traces, vdd, parts, points=None, trap=False):
    """Frequency at points: static where the run rises and falls, else as read. Also each part's
    (frequency, rate) arrays and the offset per unit rate (None for a single part)."""
    points = points_of(vdd) if points is None else points
    edges, volts, freqs, rates = cycles(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"], trap)
    each = [read_part(edges, volts, freqs, rates, part, points) for part in parts]
    if len(each) == 2:
        freqs, lag = static(*each)
        return points, freqs, each, lag
    return points, each[0][0], each, None


def run(session, name, band, kind="window", vdd=None, temp=None, centre=None, common=None):
    """One oscillator run; returns (time, traces, parts, common modes)."""
    vdd = session.vdd if vdd is None else vdd
    if common is None:
        common = common_modes(session, bench_body(vdd, band, temp=temp, centre=centre)[0])
    body, _ = bench_body(vdd, band, common, kind, temp, centre)
    where = session.corner if temp is None else f"{session.corner}, {vdd:g} V, {temp:g} C"
    text = session.deck(f"oscillator band {band}, {kind}, at {where}", body)
    time, traces = session.simulate(name, text, ["v(outp)", "v(outn)", "v(vctrl)", "v(vcp)", "i(vsupply)"])
    return time, traces, stimulus(vdd, kind, PRESET_LEVEL * vdd if centre is None else centre)[1], common


def staircase(levels):
    """vctrl corner points of a held staircase over levels, the read window of each level and the stop time."""
    points, parts, time = [(0.0, float(levels[0]))], [], HELD_START
    for index, level in enumerate(levels):
        if index:
            points += [(time, float(levels[index - 1])), (time + EDGE, float(level))]
            time += HELD_STEP
        parts.append((time - HELD_READ, time, 0))
    points.append((time + EDGE, float(levels[-1])))
    return points, parts, time + EDGE


def held_levels(low, high):
    """Staircase levels whose chord middles run from low to high, no more than HELD_SPACING apart."""
    if not (np.isfinite(low) and np.isfinite(high) and high >= low):
        raise ValueError(f"no held span from {low} to {high} V")
    if high - low < 1e-6:
        return np.round([low - HELD_SPACING / 2, high + HELD_SPACING / 2], 6)
    count = int(np.ceil((high - low) / HELD_SPACING - 1e-9)) + 1
    spacing = (high - low) / (count - 1)
    return np.round(np.linspace(low - spacing / 2, high + spacing / 2, count + 1), 6)


def held_frequencies(time, traces, parts):
    """Mean frequency over each read window of a staircase, each cycle taken back through the trapezoidal rule."""
    edges, _, freqs, _ = cycles(time, traces["v(outp)"], traces["v(outn)"], traces["v(vctrl)"], trap=True)
    found = []
    for start, stop, _ in parts:
        inside = (edges[:-1] >= start) & (edges[1:] <= stop)
        if inside.sum() < 5:
            raise WaveformError(f"only {inside.sum()} cycles in the held read from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
        found.append(float(np.mean(freqs[inside])))
    return np.array(found)


def chords(levels, freqs):
    """Middles and slopes of the chords between neighbouring levels."""
    levels, freqs = np.asarray(levels, dtype=float), np.asarray(freqs, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise WaveformError("the held levels do not rise")
    slopes = np.diff(freqs) / np.diff(levels)
    if np.any(slopes <= 0):
        raise WaveformError(f"the held frequency does not rise with vctrl ({freqs / 1e9})")
    return 0.5 * (levels[1:] + levels[:-1]), slopes


class HeldSlopes:
    """Ko of one band from a held staircase: chord slopes at their middles, taken between them."""

    def __init__(self, middles, slopes):
        self.middles, self.slopes = np.asarray(middles, dtype=float), np.asarray(slopes, dtype=float)

    def covers(self, level):
        return self.middles[0] - 1e-6 <= level <= self.middles[-1] + 1e-6

    def at(self, level):
        if not self.covers(level):
            raise WaveformError(f"{level:.4f} V lies outside the held chords, {self.middles[0]:.4f} to {self.middles[-1]:.4f} V")
        return float(np.interp(level, self.middles, self.slopes))


def held_slopes(session, band, low, high, vdd=None, temp=None):
    """Ko of a band from low to high vctrl, read off one held staircase at the session's corner (at vdd and temp
    if given)."""
    vdd = session.vdd if vdd is None else vdd
    levels = held_levels(low, high)
    common = common_modes(session, bench_body(vdd, band, temp=temp, centre=float(levels[0]))[0])
    body, _ = bench_body(vdd, band, common, temp=temp, levels=levels)
    where = session.corner if temp is None else f"{session.corner}, {vdd:g} V, {temp:g} C"
    name = f"held_band{band:02d}_{levels[0]:.3f}_{levels[-1]:.3f}" + ("" if temp is None else f"_{vdd:g}v_{temp:g}c")
    text = session.deck(f"oscillator band {band}, vctrl held at {len(levels)} levels, at {where}", body)
    time, traces = session.simulate(name, text, ["v(outp)", "v(outn)", "v(vctrl)"])
    return HeldSlopes(*chords(levels, held_frequencies(time, traces, staircase(levels)[1])))


def landing_grid(vdd, step=0.025):
    return np.round(np.arange(-SPAN, SPAN + 1e-9, step) + PRESET_LEVEL * vdd, 6)


def tuning_curve(session, band, kind="window"):
    """The band's static curve from a rise and fall of vctrl, over the whole window or (landing) over
    the preset level +- SPAN, with the run's traces and its common modes."""
    time, traces, parts, common = run(session, f"band{band:02d}", band, kind, centre=PRESET_LEVEL * session.vdd)
    points, freqs, *_ = curve(time, traces, session.vdd, parts, landing_grid(session.vdd) if kind == "landing" else None)
    return points, freqs, time, traces, common


# Lock bands that the benches found at 6.4 and 6.2 GHz. Each tuning curve costs about a CPU minute,
# so the search starts from these and needs a second curve only when the oscillator has moved.
LOCK_BANDS = {"typical": (6, 2), "slow": (5, 2), "fast": (8, 4)}
BAND_GUESS = 0.011  # band step assumed where no band has been read yet
ROUNDED = (0.5,)
EVERY_PHASE = (0.0, 0.5, 1 - 1e-9)  # the floor, rounding and ceiling of each window count


def first_band(corner, target):
    bands = LOCK_BANDS.get(corner, (6, 2))
    return bands[0] if target > 6.3e9 else bands[1]


def preset_reads(session, bands, common):
    """Each band's mean frequency over a short run with vcp held at the preset level. The bank is AC coupled, so the
    common modes of one operating point serve every band. The bands run in one session, the band inputs
    altered between runs."""
    centre = PRESET_LEVEL * session.vdd
    body, _ = bench_body(session.vdd, bands[0], common, "preset", centre=centre)
    parts = stimulus(session.vdd, "preset", centre)[1]
    steps = [(f"preset_band{band:02d}", [f"alter vband{bit} dc = {value * session.vdd:g}" for bit, value in band_inputs(band)])
             for band in bands]
    name = "preset_band" + "_".join(f"{band:02d}" for band in bands)
    text = session.deck(f"oscillator bands {', '.join(map(str, bands))}, preset, at {session.corner}", body)
    runs = session.simulate_each(name, text, ["v(outp)", "v(outn)"], steps)
    reads = {}
    for band, (label, _) in zip(bands, steps):
        time, traces = runs[label]
        edges = crossings(time, np.asarray(traces["v(outp)"]) - np.asarray(traces["v(outn)"]), 0.0, "rise")
        start, stop, _ = parts[0]
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 3:
            raise WaveformError(f"band {band}: only {len(inside)} edges in the preset read")
        reads[band] = (len(inside) - 1) / float(inside[-1] - inside[0])
    # An alter that ngspice did not take would repeat the band before it without an error.
    if len(set(reads.values())) < len(reads):
        raise WaveformError(f"two bands gave the same preset read {reads}; the band inputs were not altered")
    return reads


class Lock:
    """Where the band search leaves the loop: the band chosen with each count rounded, its lock vctrl and
    curve, every curve measured (band: (points, freqs)), and each band's frequency at the preset level."""

    def __init__(self, band, vctrl, curves, presets):
        self.band, self.vctrl, self.curves, self.presets = band, vctrl, curves, presets

    @property
    def curve(self):
        return self.curves[self.band]

    def triple(self):
        return self.band, self.vctrl, self.curve


def search_lock(session, target, first=None, phases=ROUNDED, visited=False, step=BAND_GUESS, kind="window", tries=8):
    """The band search at the corner, from measured bands only. Every band whose count can decide the
    choice at the given sampling phases is read at the preset level (with visited, every band that a window counts),
    the band chosen with rounded counts gets a curve of the given kind, and short reads are scaled to a
    curve through the read of a band that has both."""
    centre = PRESET_LEVEL * session.vdd
    band = first_band(session.corner, target) if first is None else first
    points, freqs, _, _, common = tuning_curve(session, band, kind)
    curves = {band: (points, freqs)}
    anchor, reads = band, {}
    for _ in range(tries):
        presets = {code: float(np.interp(centre, *curve_of)) for code, curve_of in curves.items()}
        if anchor in reads:
            presets.update({code: presets[anchor] * read / reads[anchor] for code, read in reads.items() if code not in curves})
        filled = fill_bands(presets, step)
        needed = set()
        for phase in phases:
            needed |= deciding_bands(filled, target, phase, visited)
        missing = needed - set(presets)
        if missing:
            if anchor not in reads:
                missing.add(anchor)
            reads.update(preset_reads(session, sorted(missing), common))
            continue
        chosen = lock_band(filled, target)
        if chosen in curves:
            volts = lock_point(*curves[chosen], target)
            if volts is None:
                raise WaveformError(f"band {chosen}, chosen by the search, does not reach {target / 1e9:.4f} GHz on its curve")
            return Lock(chosen, volts, curves, presets)
        curves[chosen] = tuning_curve(session, chosen, kind)[:2]
    raise WaveformError(f"the search for {target / 1e9:.4f} GHz did not settle on measured bands within {tries} rounds")


def find_lock(session, target, first=None, step=BAND_GUESS):
    """The band that the search lands on for target with its counts rounded, its lock vctrl, and its curve."""
    return search_lock(session, target, first, step=step).triple()
