BAND = "min(max((v(vdd, vss) - {}) / 0.02 + 0.5, 0), 1)"


def hysteretic(level, release):
    """Lines of an ideal detector on VDD: its gate rises across a 20 mV band at release and falls
    across one at level. The state changes only at the far side of a band, where both branches
    give the same output, so the output never jumps."""
    return [
        f"blevel level vss v = {level}",
        f"bup up vss v = {BAND.format(release)}",
        f"bdown down vss v = {BAND.format('v(level, vss)')}",
        "bstate state vss v = v(up, vss) > 0.999 ? 1 : v(down, vss) < 0.001 ? 0 : v(held, vss)",
        "rheld state held 100",
        "cheld held vss 1n",
        "bgate gate vss v = v(held, vss) > 0.5 ? v(down, vss) : v(up, vss)",
    ]


def windows(spans, node):
    """PWL of time that takes each (start, stop, value) span in us, with 0.1 us edges, and is 0 elsewhere."""
    points = ["0 0"]
    for start, stop, value in sorted(spans):
        points += [f"{start - 0.05}u 0", f"{start + 0.05}u {value}", f"{stop - 0.05}u {value}", f"{stop + 0.05}u 0"]
    return f"v{node} {node} vss pwl({' '.join(points)})"
