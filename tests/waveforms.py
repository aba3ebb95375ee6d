"""Synthetic converter waveforms with known answers."""

BITS = [f"data{bit}" for bit in range(7, -1, -1)]
PLATES = [f"xadc.xfront.b{bit}" for bit in "76543210t"]


def conversion_table(codes, vdd=1.8, period=1e-6, first_done=5e-6, step=10e-9, top=None):
    """A wrdata-like table in which done pulses for one clock at first_done
    and every ten clocks after, and data shows codes[k] from the k-th done on."""
    length = first_done + 10 * period * len(codes) + 2 * period
    count = int(round(length / step)) + 1
    time = [index * step for index in range(count)]
    table = {"time": time, "done": []}
    for name in BITS:
        table[name] = []
    for t in time:
        conversion = int((t - first_done) // (10 * period)) if t >= first_done else -1
        in_pulse = conversion >= 0 and (t - first_done - conversion * 10 * period) < period
        table["done"].append(vdd if in_pulse and conversion < len(codes) else 0.0)
        code = codes[min(conversion, len(codes) - 1)] if conversion >= 0 else 0
        for position, name in enumerate(BITS):
            table[name].append(vdd if (code >> (7 - position)) & 1 else 0.0)
    table["vdd"] = [vdd] * count
    table["top"] = top if top is not None else [vdd / 2] * count
    table["hold"] = [vdd / 2] * count
    for plate in PLATES:
        table[plate] = [0.0] * count
    return table


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def step_table(direction=1, codes=(0, 254), error_lsb=0.3, vdd=1.8, end=6.5e-6, top=(), hold=(), vss=(),
               stepped=1.5e-6, plates=None, first_done_pulse=True):
    """A wrdata-like table of the step bench on a short timeline.

    The first conversion's F1 is at 0.5 us and its done at 1 us, the input
    steps at stepped (1.5 us), the next F1 is at 3 us and its done at 5 us.
    Over the 20 ns before that F1, b7 - top exceeds input - common by
    error_lsb; before that it exceeds it by 3 LSB (2 LSB at the first F1), and
    after it lags by 4. top, hold and vss list (start, stop, volts) spans over
    a flat 0.9 V, 0.9 V and 0 V, and plates maps the other bottom plates (b6
    to bt) to such spans over a flat vdd / 2. vdd dips by 10 mV wherever top or
    hold is above vdd. first_done_pulse = False leaves out the first done, as
    a reset within the first conversion would.
    """
    lsb = vdd / 256
    old = vdd / 2 - direction * (vdd / 2 + 0.05)
    new = (128 + direction * 126.5) * vdd / 256
    first_f1, first_done, f1, done = 0.5e-6, 1e-6, 3e-6, 5e-6
    plates = plates or {}
    others = [f"b{bit}" for bit in "6543210t"]

    # Sample every 10 ns, and every 0.5 ns near each edge
    points = {round(index * 10e-9, 12) for index in range(int(round(end / 10e-9)) + 1)}
    for edge in (first_f1, first_done, stepped, f1, done):
        points |= {round(edge + index * 0.5e-9, 12) for index in range(-60, 61)}
    time = sorted(point for point in points if 0 <= point <= end)

    def span_value(spans, t, base):
        for start, stop, volts in spans:
            if start <= t <= stop:
                return volts
        return base

    table = {name: [] for name in ["time", "done", *BITS, "vdd", "vss", "input", "vin", "common",
                                   "tp_on", "top", "hold", "b7", *others]}
    for t in time:
        conversion = 0 if t < done else 1
        pulse = (first_done_pulse and first_done <= t < first_done + 1e-6) or done <= t < done + 1e-6
        source = old if t < stepped else new if t >= stepped + 2e-9 else old + (new - old) * (t - stepped) / 2e-9
        if t < first_f1 - 0.5e-9 or first_done <= t < f1 - 0.5e-9:
            tp_on = vdd
        elif first_f1 + 0.5e-9 <= t < first_done or t >= f1 + 0.5e-9:
            tp_on = 0.0
        else:
            edge = first_f1 if t < first_done else f1
            tp_on = vdd * (edge + 0.5e-9 - t) / 1e-9
        if t < first_done:
            offset = 2 * lsb
        elif t < f1 - 20e-9:
            offset = 3 * lsb
        elif t < f1:
            offset = error_lsb * lsb
        else:
            offset = -4 * lsb
        top_volts = span_value(top, t, 0.9)
        hold_volts = span_value(hold, t, 0.9)
        table["time"].append(t)
        table["done"].append(vdd if pulse else 0.0)
        for position, name in enumerate(BITS):
            table[name].append(vdd if (codes[conversion] >> (7 - position)) & 1 else 0.0)
        table["vdd"].append(vdd - 0.01 if max(top_volts, hold_volts) > vdd else vdd)
        table["vss"].append(span_value(vss, t, 0.0))
        table["input"].append(source)
        table["vin"].append(source)
        table["common"].append(vdd / 2)
        table["tp_on"].append(tp_on)
        table["top"].append(top_volts)
        table["hold"].append(hold_volts)
        table["b7"].append(source - vdd / 2 + top_volts + offset)
        for name in others:
            table[name].append(span_value(plates.get(name, ()), t, vdd / 2))
    return table
