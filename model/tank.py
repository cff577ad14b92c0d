# Tank swing (V peak differential) and common mode at 6.4 GHz, read from the vco bench's runs of bands
# 5 to 7 at each process corner. The divider is AC-coupled, so the common mode only sets the source.
SWING = {"tt": (0.85, 0.77), "ss": (0.88, 0.68), "ff": (0.85, 0.85)}

# Parallel resistance of the tank at resonance over two: the coil's 322 ohm (Q = 10) against its
# 5.2 kohm of substrate shunts is 303 ohm differential.
RESISTANCE = 150


def source(process, frequency, outp="outp", outn="outn"):
    """SPICE lines of the tank as seen by the divider, a sine on each side behind half its resistance."""
    if process not in SWING:
        raise ValueError(f"no tank swing for process {process}")
    swing, common = SWING[process]
    return [
        f"vtankp tank_sourcep 0 sin({common:g} {swing / 2:g} {frequency:g})",
        f"vtankn tank_sourcen 0 sin({common:g} {-swing / 2:g} {frequency:g})",
        f"rtankp tank_sourcep {outp} {RESISTANCE}",
        f"rtankn tank_sourcen {outn} {RESISTANCE}",
    ]
