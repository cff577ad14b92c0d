import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.monitor import farthest, logic_level, narrow, pulse_width  # noqa: E402
from model.ngspice import Session, SimulationError  # noqa: E402
from model.waves import WaveformError  # noqa: E402

FIRST_EDGE = 1e-9
READ = 2.4e-9  # well after the PFD reset at every corner
SECOND_CLEAR = 2.5e-9
STOP = 3.6e-9
# A search run ends once its flags are read. Only the bracket run goes on through the second clear,
# since its flagged pairs are the ones that show clear emptying the latch.
SEARCH_STOP = READ + 50e-12
QUIET = 20e-12  # offsets that bracket the threshold
FLAGGED = 300e-12
HALVINGS = 7
BAND = (70e-12, 140e-12)  # the monitor_threshold row
PUMP_LOAD = "5f"  # estimate, input of the pump's switch drivers
SYNCHRONISER_LOAD = "5f"  # estimate


def driver(name, source, node, sizes):
    pmos, nmos = sizes
    middle = f"{node}_mid"
    return [
        f"xp1_{name} {middle} {source} vdd vdd sg13_lv_pmos w={pmos}u l=0.13u as={pmos * 0.34:.3g}p ad={pmos * 0.34:.3g}p "
        f"ps={2 * pmos + 0.68:.3g}u pd={2 * pmos + 0.68:.3g}u",
        f"xn1_{name} {middle} {source} 0 0 sg13_lv_nmos w={nmos}u l=0.13u as={nmos * 0.34:.3g}p ad={nmos * 0.34:.3g}p "
        f"ps={2 * nmos + 0.68:.3g}u pd={2 * nmos + 0.68:.3g}u",
        f"xp2_{name} {node} {middle} vdd vdd sg13_lv_pmos w={pmos}u l=0.13u as={pmos * 0.34:.3g}p ad={pmos * 0.34:.3g}p "
        f"ps={2 * pmos + 0.68:.3g}u pd={2 * pmos + 0.68:.3g}u",
        f"xn2_{name} {node} {middle} 0 0 sg13_lv_nmos w={nmos}u l=0.13u as={nmos * 0.34:.3g}p ad={nmos * 0.34:.3g}p "
        f"ps={2 * nmos + 0.68:.3g}u pd={2 * nmos + 0.68:.3g}u",
    ]


def pair(name, offset, period):
    """PFD and monitor fed from their own reference and feedback drivers; a positive offset is ref leading."""
    high = period / 2 - 40e-12
    ref_delay, fb_delay = FIRST_EDGE + max(-offset, 0.0), FIRST_EDGE + max(offset, 0.0)
    return [
        f"vref_{name} ref_source_{name} 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {high:.6e} {period:.6e})",
        f"vfb_{name} fb_source_{name} 0 pulse(0 {{vdd}} {fb_delay:.6e} 40p 40p {high:.6e} {period:.6e})",
        *driver(f"ref_{name}", f"ref_source_{name}", f"ref_{name}", (4, 2)),
        *driver(f"fb_{name}", f"fb_source_{name}", f"fb_{name}", (4, 2)),
        f"xbias_{name} vdd 0 vdd ibn_vco_{name} ibn_cml_{name} 0 ipfd_{name} imon_{name} bias",
        f"xpfd_{name} vdd 0 ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} ipfd_{name} pfd",
        *(f"cpump_{node}_{name} {node}_{name} 0 {PUMP_LOAD}" for node in ("up", "upb", "dn", "dnb")),
        f"xmonitor_{name} vdd 0 up_{name} dn_{name} clear wide_{name} imon_{name} phase_monitor",
        f"csync_{name} wide_{name} 0 {SYNCHRONISER_LOAD}",
    ]


def run(session, name, offsets, stop=STOP):
    """One transient with a PFD and monitor for each offset; returns the waveforms."""
    period = 1.0 / session.fref
    body = [
        "vsupply vdd 0 {vdd}",
        # CLEAR, as the logic drives it
        f"vclear clear_source 0 pwl(0 0 0.2n 0 0.24n {{vdd}} 0.6n {{vdd}} 0.64n 0 {SECOND_CLEAR:.6e} 0 "
        f"{SECOND_CLEAR + 40e-12:.6e} {{vdd}} {SECOND_CLEAR + 0.4e-9:.6e} {{vdd}} {SECOND_CLEAR + 0.44e-9:.6e} 0)",
        *driver("clear", "clear_source", "clear", (1, 0.5)),
    ]
    for index, offset in enumerate(offsets):
        body += pair(f"p{index}", offset, period)
    body += [".option method=trap", f".tran 1p {stop:.6e} 0 5p"]
    vectors = [f"v({node}_p{index})" for index in range(len(offsets)) for node in ("up", "dn", "wide")]
    return session.simulate(name, session.deck(f"phase monitor, offsets {offsets}", "\n".join(body)), vectors)


def flags(session, time, traces, count, cleared=True):
    """Whether each monitor was set after the offset cycles; with cleared, also that clear empties it again."""
    result = []
    for index in range(count):
        wide = traces[f"v(wide_p{index})"]
        result.append(logic_level(time, wide, READ, session.vdd))
        if cleared and logic_level(time, wide, STOP - 0.2e-9, session.vdd):
            raise WaveformError(f"monitor {index} stays set after clear")
    return result


def main():
    session = Session()
    vdd = session.vdd
    period = 1.0 / session.fref

    # BRACKET AND RESET WIDTH
    time, traces = run(session, "bracket", [QUIET, FLAGGED, -QUIET, -FLAGGED])
    bracket_seconds = session.cpu_seconds
    if flags(session, time, traces, 4) != [False, True, False, True]:
        raise WaveformError("the monitor does not stay quiet at 20 ps and set at 300 ps for both signs")
    after = FIRST_EDGE - 0.5e-9
    widths = [pulse_width(time, traces["v(dn_p1)"], vdd / 2, after), pulse_width(time, traces["v(up_p3)"], vdd / 2, after)]

    # THRESHOLD SEARCH, both signs at once
    brackets = [(QUIET, FLAGGED), (QUIET, FLAGGED)]
    for step in range(HALVINGS):
        trials = [(quiet + flagged) / 2 for quiet, flagged in brackets]
        time, traces = run(session, f"search{step}", [trials[0], -trials[1]], stop=SEARCH_STOP)
        found = flags(session, time, traces, 2, cleared=False)
        brackets = [narrow(*brackets[side], trials[side], found[side]) for side in range(2)]

    ref_leads, fb_leads = brackets[0][1], brackets[1][1]
    print(f"threshold_ref_leads_ps = {ref_leads * 1e12:.1f}")
    print(f"threshold_fb_leads_ps = {fb_leads * 1e12:.1f}")
    print(f"threshold_ps = {farthest([ref_leads, fb_leads], *BAND) * 1e12:.1f}")
    print(f"resolution_ps = {(brackets[0][1] - brackets[0][0]) * 1e12:.1f}")
    print(f"reset_width_ps = {max(widths) * 1e12:.1f}")
    print(f"cpu_bracket_minutes = {bracket_seconds / 60:.2f}")
    print(f"cpu_search_minutes = {(session.cpu_seconds - bracket_seconds) / 60:.2f}")
    print(f"cpu_minutes = {session.cpu_seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveformError, ValueError, KeyError) as error:
        print(f"phase_monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
